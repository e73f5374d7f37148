# ORFS POST_CTS_TCL: with the tree built, re-read the SDC so that the port budgets count from the
# tree's mean arrival (see constraint.sdc), then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(VESCEL_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
