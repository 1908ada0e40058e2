# Routed sequencer timing at one corner

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
if {$::env(TIMING_SPEF) ne ""} {
  read_spef $::env(TIMING_SPEF)
} else {
  puts "no parasitics from the flow, estimating from the global route"
  estimate_parasitics -global_routing
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# slack at this corner
foreach {kind limit} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $limit]]
  puts "corner $::env(TIMING_CORNER) $kind slack [format %.4f $slack] ns"
}
