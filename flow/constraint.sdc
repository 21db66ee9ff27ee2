# Logic of the fabric clock generator (times in ps, loads in fF)
current_design pll_logic

# Clocks
create_clock -name ref_clk -period 3200 [get_ports ref_clk]
create_clock -name div_clk -period 1600 [get_ports div_clk]
set_clock_uncertainty 30 [all_clocks]
set_clock_transition 20 [all_clocks]

# Derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and analog controls on ref_clk
set reg_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay 640 -clock ref_clk $reg_inputs
set analog_controls [get_ports {en en_vco en_pump preset_vc1 preset_vctrl hold_up hold_dn track code[*] band[*] trim[*]}]
set_output_delay 640 -clock ref_clk [get_ports {reg_rdata[*] lock cal_fail}]
set_output_delay 640 -clock ref_clk $analog_controls
set_output_delay 320 -clock div_clk [get_ports {modulus[*]}]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# The reset, standby, comparator flags and the sampled up and down pulses are asynchronous, and each enters
# through a two-flop synchroniser, so only the path to the first flop is cut.
set async_inputs [get_ports {rst_n standby near_low near_high above up dn}]
set_input_delay 0 -clock ref_clk $async_inputs
set_false_path -from $async_inputs

# Crossings between ref_clk and div_clk. The control words wait for a synchronised request and the edge count
# crosses in Gray code, so each path only has to arrive within one period of the faster clock, which bounds the
# skew between the bits of the count. Hold between the two clocks means nothing at a synchroniser.
set_max_delay 1600 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
