* Stand-in: controlled digital oscillator, 3.75 GHz at 0.35 V and 2.6 GHz/V
.subckt vco vdd vss en vctrl ibias band3 band2 band1 band0 ring
aosc vctrl ring_d vco_osc
.model vco_osc d_osc cntl_array=[0 0.7] freq_array=[2.84e9 4.66e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
abridge [ring_d] [ring] vco_out
.model vco_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
Rload ibias vdd 10k
.ends
