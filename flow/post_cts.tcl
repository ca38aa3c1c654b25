# Timing repair after the tree
# The port budgets count from the mean clock arrival at the registers, which
# only exists once the tree is built, so the constraints are read again here.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
