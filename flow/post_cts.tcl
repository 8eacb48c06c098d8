# Read the constraints again now that the tree is built, so the port budgets
# move to the registers' mean clock arrival, then repair setup and hold.
set ::clock_tree_built 1
source $::env(CUPEL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
