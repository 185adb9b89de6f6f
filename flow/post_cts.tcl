# sar_ctrl: timing repair after the clock tree
# The SDC again with the tree built (propagated clock), then setup and hold repair at both corners.
set ::clock_tree_built 1
source $::env(BREVE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
