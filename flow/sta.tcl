# Final slack at one Liberty corner

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load one corner's cells and the routed block
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Annotate the extracted wires
read_spef $results/6_final.spef
report_parasitic_annotation

# Recovery and removal count as setup and hold
set ::sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "# $corner corner: $electrical slew, capacitance or fanout violations"

# Find the worst setup slack past the trim latches
# A latch's D pin reports zero slack while the path borrows time inside its open phase, and
# the borrowed time is carried into the paths from its Q pin, so a latch D pin counts only
# when it borrows past its window and reports a negative slack.
proc worst_setup {} {
  set worst ""
  set borrowing 0
  foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
                    -unique_paths_to_endpoint] {
    set pin [get_property $path endpoint]
    set slack [get_property $path slack]
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    set latch [expr { [llength [get_lib_pins -quiet */$cell/GATE]] + [llength [get_lib_pins -quiet */$cell/GATE_N]] }]
    if { $latch > 0 && [get_property $pin lib_pin_name] eq "D" && $slack >= 0 } {
      incr borrowing
      continue
    }
    if { $worst eq "" || $slack < $worst } { set worst $slack }
  }
  puts "# $borrowing latch inputs borrow inside their open phase"
  return $worst
}

# Stop on a figure with no path behind it
foreach {check figure} {max setup min hold} {
  set slack [expr { $check eq "max" ? [worst_setup] : [worst_slack -min] }]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "no $figure path at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
}
