# the generated clock and propagated latencies, now that the tree is built
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper

source $::env(CTRL_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
