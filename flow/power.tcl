# Routed xo_logic at the typical corner, running or gated as FLOW_POWER_MODE says, for run_flow.py

set results $::env(FLOW_RESULTS)
set mode $::env(FLOW_POWER_MODE)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Activities
# OpenSTA would otherwise take the enable's duty from its own estimate of
# locked, which scales the gated clock, so we pin the gate's enable: open
# through the search and closed once locked. Once locked every input is
# static too.
set enable clock_gate/GATE
if {[llength [get_pins $enable]] != 1} {
  puts "no clock gate enable pin $enable"
  exit 1
}
switch $mode {
  running {
    set_power_activity -input -activity $::env(FLOW_INPUT_ACTIVITY)
    set_power_activity -pins $enable -activity 0 -duty 1
  }
  gated {
    set_power_activity -input -activity 0
    set_power_activity -pins $enable -activity 0 -duty 0
  }
  default {
    puts "unknown power mode $mode"
    exit 1
  }
}

# Total, leakage and clock network in W
set power [sta::design_power [sta::cmd_scene]]
puts "== $mode"
puts "total_w [lindex $power 3]"
puts "leakage_w [lindex $power 2]"
puts "clock_w [lindex $power 15]"
puts "== end"
report_power -digits 6
