# one Liberty corner on the routed controller, with the flow's own extraction
set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# figures hold the 5% derate even if the SDC loses it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose

# a lost constraint must not pass as slack: every output and register input needs a timed path
# (asynchronous pins are left out here: the release flops' are cut by the pd exception, and
# the recovery and removal of the others are the asynchronous paths that report_checks prints)
proc untimed_endpoints { delay } {
  set timed {}
  foreach path [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
    dict set timed [get_full_name [get_property $path endpoint]] 1
  }
  set missing {}
  foreach object [concat [all_outputs] [all_registers -data_pins]] {
    set name [get_full_name $object]
    if { ![regexp {/(RESET_B|SET_B)$} $name] && ![dict exists $timed $name] } {
      lappend missing $name
    }
  }
  return $missing
}
foreach delay {max min} {
  set missing [untimed_endpoints $delay]
  if { [llength $missing] > 0 } {
    error "no $delay path to: $missing"
  }
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e6 } {
    error "no constrained path in the routed controller"
  }
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts [format "setup_ns = %.3f" $setup]
puts [format "hold_ns = %.3f" $hold]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"

check_antennas

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    incr cells
  }
}
lassign [ord::get_die_area] x0 y0 x1 y1
puts "cells = $cells"
puts [format "die_width_um = %.2f" [expr {$x1 - $x0}]]
puts [format "die_height_um = %.2f" [expr {$y1 - $y0}]]
