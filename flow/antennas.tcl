# Antenna check of the routed block

read_db $::env(FLOW_RESULTS)/6_final.odb

set nets [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]
if { ![string is integer -strict $nets] } {
  puts stderr "check_antennas gave no count"
  exit 1
}
puts "antenna nets: $nets"
