read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
if {[file exists $::env(SPEF)]} {
  read_spef $::env(SPEF)
  puts "parasitics: extracted"
} else {
  error "no SPEF from the final stage"
}
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(CORNER) setup [sta::worst_slack_cmd max] hold [sta::worst_slack_cmd min]"
