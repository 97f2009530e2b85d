# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock trees are built
# ---------------------------------------------------------------------------
# The port delays count from the mean clock arrival, which exists only now,
# so the constraints are read again before the repair.
set ::clock_tree_built 1
read_sdc $::env(LUMPA_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
