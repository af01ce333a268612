#==============================================================================
# report.tcl  slack of the routed logic at one corner
#==============================================================================
# One corner a session, as sign-off times it. From flow/run.py, with
# LANE_LIB, LANE_ODB, LANE_SDC and LANE_SPEF (empty before routing).
read_liberty $::env(LANE_LIB)
read_db $::env(LANE_ODB)
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC)
if {$::env(LANE_SPEF) ne ""} {
  read_spef $::env(LANE_SPEF)
}

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -format end -digits 4
report_checks -path_delay max -digits 4 -fields {slew capacitance fanout}
report_checks -path_delay min -digits 4 -fields {slew capacitance fanout}
puts "endpoints = [llength [sta::endpoints]]"
check_setup -verbose
