# port delays against the built tree
set ::clock_tree_built 1
source $::env(FOSTILE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
