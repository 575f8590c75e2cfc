# ------------------------------------------------------------
# post_cts.tcl  port delays on the built tree, then repair
# ------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
