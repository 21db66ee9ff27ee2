* Stand-in: fixed divide by 12, so that the loop closes before the chain and modulator are in
.subckt divider vdd vss clk p4 p3 p2 p1 p0 out
abridge_in [clk] [clk_d] divider_in
.model divider_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p
acount clk_d out_d divider_count
.model divider_count d_fdiv div_factor=12 high_cycles=6 i_count=0 rise_delay=10p fall_delay=10p
abridge_out [out_d] [out] divider_out
.model divider_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
Rp4 p4 vss 1meg
Rp3 p3 vss 1meg
Rp2 p2 vss 1meg
Rp1 p1 vss 1meg
Rp0 p0 vss 1meg
.ends
