# Worst slack of the routed sequencer at one corner, and its cells
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_spef $::env(SLACK_SPEF)

set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# set_load counts only once the parasitics are read again
read_spef $::env(SLACK_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no constrained path"
}
puts "setup_ns = [format %.4f $setup]"
puts "hold_ns = [format %.4f $hold]"
puts "slack_ns = [format %.4f [expr {min($setup, $hold)}]]"

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
