* Core netlist without its divider instance, for a test of the settling parent
.subckt pll_core vdd vss ref en en_vco en_pump preset_vc1 preset_vctrl hold_up hold_dn track code5 code4 code3 code2 code1 code0
+ band3 band2 band1 band0 trim3 trim2 trim1 trim0 p4 p3 p2 p1 p0 clk_out div_clk up dn near_low near_high above

* bias and references
xbias vdd vss en iref_pump ibias_vco ibias_amp bias
xdac vdd vss en code5 code4 code3 code2 code1 code0 preset_vc1 preset_vctrl vctrl vc1 vref vlo vhi vdac
xcomparator vdd vss ref en vctrl vlo vhi vref near_low near_high above window_comparator

* detector, pump and filter
xpfd vdd vss ref div_clk hold_up hold_dn up upb dn dnb pfd
xpump vdd vss en_pump track up upb dn dnb trim3 trim2 trim1 trim0 iref_pump ibias_amp vctrl charge_pump
xfilter vctrl vc1 vss loop_filter

* oscillator with its loads, and the rest of the divider
xoscillator vdd vss en_vco vctrl ibias_vco band3 band2 band1 band0 p0 divided clk_out fin1 div_clk oscillator_core

Cw_iref iref_pump vss {cwire}
Cw_ivco ibias_vco vss {cwire}
Cw_iamp ibias_amp vss {cwire}
Cw_vref vref vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_divided divided vss {cwire}
.ends
