# Worst slack of a routed design at one Liberty corner
foreach name {FLOW_RESULTS FLOW_LIBERTY} {
  if { ![info exists ::env($name)] } {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)

# Load the routed design, one corner's Liberty files and the final parasitics
read_db $results/6_final.odb
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the unconstrained endpoints, then the worst paths and slacks
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
