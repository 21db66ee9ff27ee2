* Oscillator with every load on its ring: buffer, first divider cell, retimer and the clock pin
.subckt oscillator_core vdd vss en vctrl ibias band3 band2 band1 band0 p0 divided clk_out fin1 div_clk
xvco vdd vss en vctrl ibias band3 band2 band1 band0 ring vco
xbuffer vdd vss ring clk_out vco_clk vco_buffer
xprescaler vdd vss vco_clk en p0 divided swallow fin1 div23_tspc
xretimer vdd vss vco_clk en divided div_clk retimer

* clock pin
Cpin clk_out vss 20f

Cw_ring ring vss {cwire}
Cw_vcoclk vco_clk vss {cwire}
Cw_swallow swallow vss {cwire}
Cw_fin1 fin1 vss {cwire}
.ends
