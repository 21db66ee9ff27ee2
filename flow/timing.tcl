# Sign-off timing of the routed logic at one corner, with the extracted parasitics
set results $::env(FLOW_RESULTS)

foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Figures
puts "setup_slack_ns = [format %.4f [expr [sta::worst_slack_cmd max] / 1e-9]]"
puts "hold_slack_ns = [format %.4f [expr [sta::worst_slack_cmd min] / 1e-9]]"
puts "setup_tns_ns = [format %.4f [expr [sta::total_negative_slack_cmd max] / 1e-9]]"
puts "hold_tns_ns = [format %.4f [expr [sta::total_negative_slack_cmd min] / 1e-9]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas]"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
