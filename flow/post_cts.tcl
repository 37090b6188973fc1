# wurx_ctrl after the clock tree (POST_CTS_TCL): the SDC again, for budgets from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(WURX_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
