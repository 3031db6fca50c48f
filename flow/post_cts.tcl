# Timing repair after the tree

# Read the SDC again, so that the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
