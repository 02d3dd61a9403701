# Timing repair after the clock tree

# Read the constraints again, so port budgets count from the built tree's mean arrival
set ::clock_tree_built 1
source $::env(FLOW_SDC_PATH)

repair_timing_helper
detailed_placement
check_placement -verbose
