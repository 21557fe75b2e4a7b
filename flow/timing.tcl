# The routed sequencer at one Liberty corner, with the flow's extracted parasitics
foreach lib $::env(FLOW_LIB) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner: $::env(FLOW_CORNER)"
puts "liberty: $::env(FLOW_LIB)"

# Parasitics
# An output pin on no net (the tree's dummy load) needs none; tools/flow_figures.py checks the rest.
report_parasitic_annotation -report_unannotated
set floating {}
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    lappend floating [get_full_name $pin]
  }
}
puts "floating_outputs: [lsort $floating]"

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures, in ns
puts "setup_slack_ns: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
