# The flow's own repair after the tree runs on the constraints as written
# before it. Port budgets follow the built tree, so the constraints are read
# again first.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
