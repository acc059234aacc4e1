# ============================================================================
# post_cts.tcl          timing repair against the built clock tree
# ============================================================================

# The stock repair after clock tree synthesis is skipped (SKIP_CTS_REPAIR_TIMING),
# because the port budgets move to the mean register clock arrival only once
# the SDC is read again with the tree in place.
set ::clock_tree_built 1
source $::env(DHP_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
