#==============================================================================
# post_cts.tcl  timing repair once the clock tree is built
#==============================================================================
# The SDC is read again with the tree built (propagated clocks); SDC_FILE is
# unset by this step, so its path comes as LANE_SDC.
set ::clock_tree_built 1
source $::env(LANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
