# Timing repair once the tree is built, with port budgets against the propagated clock
set ::clock_tree_built 1
source $::env(ALMOND_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
