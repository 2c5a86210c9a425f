# timing repair against budgets from the built tree
set ::clock_tree_built 1
source $::env(ALSTHERM_SDC)
repair_timing_helper
detailed_placement
