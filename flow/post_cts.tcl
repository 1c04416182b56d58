# port budgets against the built tree, then the repair that cts.tcl skipped
set ::clock_tree_built 1
source $::env(PLL_CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
