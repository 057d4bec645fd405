# ==============================================================================
# post_cts.tcl  timing repair against the built clock tree
# ==============================================================================

# The port delays count from the mean clock arrival, which exists only once
# the tree is built, so the SDC is read again before the repair.
set ::clock_tree_built 1
source $::env(MOBILITYSENSE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
