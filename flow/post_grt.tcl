# Hold repair after global routing
# The stock repair before this step removes buffers for setup, hold padding
# among them, and leaves hold out while any setup path is short, so the
# input registers' padding is repaired again on global-route parasitics.
estimate_parasitics -global_routing
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations
global_route -start_incremental
detailed_placement
global_route -end_incremental
estimate_parasitics -global_routing
write_guides $::env(RESULTS_DIR)/route.guide
