* Stand-in: XSPICE flop on the oscillator clock
.subckt retimer vdd vss clk d q
abridge_in [clk d] [clk_d d_d] retimer_in
.model retimer_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p
aflop d_d clk_d nul nul q_d qb_d retimer_flop
.model retimer_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
anul nul retimer_zero
.model retimer_zero d_pulldown
abridge_out [q_d] [q] retimer_out
.model retimer_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends
