# Port budgets and hold follow the built tree, so the constraints are read again, and the
# parasitics estimated again for the loads they set.
set ::clock_tree_built 1
source $::env(SNORAMP_CONSTRAINTS)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
