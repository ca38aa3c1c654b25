# Timing repair after the tree
# The port budgets count from the mean clock arrival at the registers, which
# only exists once the tree is built, so the constraints are read again here.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper

# Repair hold on its own
# The input registers need a little hold padding at the slow corner, which
# the combined repair leaves out while any setup path is still short.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations
detailed_placement
check_placement -verbose
