* Stand-in: tristate detector from XSPICE flops, for closing the loop before the transistor cell
.subckt pfd vdd vss ref fb up upb dn dnb
abridge_in [ref fb] [ref_d fb_d] pfd_in
.model pfd_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p
aup one ref_d nul reset_d up_d upb_d pfd_flop
adn one fb_d nul reset_d dn_d dnb_d pfd_flop
.model pfd_flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
aone one pfd_one
.model pfd_one d_pullup
anul nul pfd_zero
.model pfd_zero d_pulldown
aand [up_d dn_d] reset_d pfd_and
.model pfd_and d_and rise_delay=40p fall_delay=10p
abridge_out [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends
