# port budgets move to the mean clock arrival once the tree is built
set ::clock_tree_built 1
source $::env(BABRIX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
