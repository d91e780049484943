# Power of the routed block at one Liberty corner

set results  $::env(FLOW_RESULTS)
set activity $::env(FLOW_ACTIVITY)
set report   $::env(FLOW_POWER_REPORT)
set liberty  [lindex $::env(FLOW_LIBS) 0]

# Read the Liberty's own supply and temperature
set handle [open $liberty]
set head [read $handle 20000]
close $handle
if { ![regexp {nom_voltage\s*:\s*([0-9.]+)} $head -> voltage]
     || ![regexp {nom_temperature\s*:\s*(-?[0-9.]+)} $head -> temperature] } {
  puts stderr "$liberty gives no nominal voltage or temperature"
  exit 1
}

# Load the corner's cells and the routed block
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb

# Clock the block only in operation
# In power-down the phase generator holds LCLK low, so no clock is created and LCLK is set static.
if { $activity eq "operation" } {
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  if { [llength [all_clocks]] != 1 || abs([get_property [all_clocks] period] - 5.0) > 1e-6 } {
    puts stderr "operation needs LCLK alone at 200 MHz"
    exit 1
  }
} elseif { $activity ne "powerdown" } {
  puts stderr "unknown activity '$activity'"
  exit 1
}
read_spef $results/6_final.spef

# Find the registers that the activities name
set registers [all_registers -output_pins]
set phase {}
set sync {}
foreach pin $registers {
  set name [get_full_name $pin]
  if { [string match phase_held* $name] } { lappend phase $pin }
  if { [string match sync_* $name] } { lappend sync $pin }
  if { [get_property $pin lib_pin_name] ni {Q Q_N} } {
    puts stderr "register output $name is neither Q nor Q_N"
    exit 1
  }
}
if { [llength $phase] != 1 || [llength $sync] != 2 } {
  puts stderr "expected one phase register and two synchronizer stages, found [llength $phase] and [llength $sync]"
  exit 1
}

# Hold the tie cells' outputs
# OpenSTA seeds them with its default input activity.
foreach {port duty} {L_HI 1 L_LO 0} {
  foreach pin [get_pins -quiet */$port] {
    set_power_activity -pins $pin -density 0 -duty $duty
  }
}

if { $activity eq "operation" } {

  # Set the inputs after calibration
  # EN and BIASOK stay high, PP changes at every LCLK cycle, and COMP holds its last decision
  # because the comparator is strobed only while CAL is high.
  set_power_activity -input_ports {en biasok} -activity 0 -duty 1
  set_power_activity -input_ports pp -activity 1 -duty 0.5
  set_power_activity -input_ports comp -activity 0 -duty 0.5

  # Hold every register but the phase register
  # In READY only the phase register follows PP. Propagating the inputs through the search
  # registers instead gives them nearly one change per cycle, which they do not have after
  # calibration. The synchronizer stays high, and the codes and decisions are unknown.
  foreach pin $registers {
    if { $pin in $phase } {
      set_power_activity -pins $pin -activity 1 -duty 0.5
    } elseif { $pin in $sync } {
      set_power_activity -pins $pin -activity 0 -duty 1
    } else {
      set_power_activity -pins $pin -activity 0 -duty 0.5
    }
  }
} else {

  # Set the inputs in power-down
  # EN and BIASOK are low, the phase generator holds LCLK and PP low, and COMP holds its last decision.
  set_power_activity -input_ports {en biasok lclk pp} -density 0 -duty 0
  set_power_activity -input_ports comp -density 0 -duty 0.5

  # Hold every register in reset
  # EN low clears the synchronizer, which clears every other flop. The trim latches stand open
  # with LCLK low and pass the mid-code (32), so only bit 5 of each code is high.
  foreach pin $registers {
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    set name [get_full_name $pin]
    if { [llength [get_lib_pins -quiet */$cell/GATE]] + [llength [get_lib_pins -quiet */$cell/GATE_N]] > 0 } {
      if { ![regexp {^trim[ab]\[([0-5])\]} $name -> bit] || [get_property $pin lib_pin_name] ne "Q" } {
        puts stderr "latch $name ($cell) is not a trim latch with a Q output"
        exit 1
      }
      set_power_activity -pins $pin -density 0 -duty [expr { $bit == 5 ? 1 : 0 }]
      continue
    }
    if { [llength [get_lib_pins -quiet */$cell/RESET_B]] != 1
         || [llength [get_lib_pins -quiet */$cell/SET_B]] != 0 } {
      puts stderr "register [get_full_name $pin] ($cell) does not clear to 0 on RESET_B alone"
      exit 1
    }
    set duty [expr { [get_property $pin lib_pin_name] eq "Q" ? 0 : 1 }]
    set_power_activity -pins $pin -density 0 -duty $duty
  }
}

# Write the report under the corner's header
# OpenSTA adds the unconditional internal power of a flop's input pins to its state-dependent
# groups, which the kit's Liberty gives for the same edges, so the flops' clock energy counts
# about twice and the operating figure errs high.
sta::redirect_string_begin
report_power -digits 6
set table [sta::redirect_string_end]
set handle [open $report w]
puts $handle "liberty = [file tail $liberty]"
puts $handle "voltage_v = $voltage"
puts $handle "temperature_c = $temperature"
puts $handle "activity = $activity"
puts -nonewline $handle $table
close $handle
puts "# $activity at [file tail $liberty]: $report"
