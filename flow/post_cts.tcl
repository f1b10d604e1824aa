# Timing repair after the tree

# read the constraints again with the tree in place, then repair and legalise
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
