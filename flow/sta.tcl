# Routed xo_search at the corner of FLOW_LIB, for run_flow.py

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Recovery and removal of the reset
set sta_recovery_removal_checks_enabled 1

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

puts "== setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
puts "== hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
puts "== end"
