# One corner's worst setup and hold slack of the routed trim search, with its extracted parasitics
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SEARCH_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
