read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

check_setup -verbose
report_checks -path_delay max
report_checks -path_delay min

puts "setup_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_ns [format %.4f [sta::worst_slack -min]]"
