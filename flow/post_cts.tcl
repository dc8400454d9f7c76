# After the tree: the SDC again, its clocks propagated, then the repair that the flow's CTS
# step skips (SKIP_CTS_REPAIR_TIMING); SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(LE_CTRL_SDC)
repair_timing_helper
detailed_placement
