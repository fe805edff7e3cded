# one corner alone: its liberty, the routed netlist, its parasitics and the 5 % derate
read_liberty $::env(TRIM_LIB)
read_verilog $::env(TRIM_NETLIST)
link_design trim_sar
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(TRIM_LIMITS)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
