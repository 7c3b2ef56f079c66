read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design hoylift_sequencer
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

set area 0.0
set cells 0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
  incr cells
}

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
