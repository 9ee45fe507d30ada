# Antenna check of a routed design
if { ![info exists ::env(FLOW_RESULTS)] } {
  puts stderr "antenna.tcl: FLOW_RESULTS is not set"
  exit 1
}

# Check the final layout's wires against the gates they reach
read_db $::env(FLOW_RESULTS)/6_final.odb
set violations [check_antennas -verbose]
puts "antenna violations $violations"
