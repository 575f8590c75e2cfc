# ------------------------------------------------------------
# corner_timing.tcl  routed encoder timed at one corner
# ------------------------------------------------------------

# Set by run_flow.py: ENCODER_ODB, ENCODER_SDC, CORNER_LIB, CORNER_RULES, CORNER_NAME
read_db $::env(ENCODER_ODB)
read_liberty $::env(CORNER_LIB)

# Parasitics
# Extracted before the SDC is read, so that the mean clock arrival that
# the port delays count from includes the wires.
define_process_corner -ext_model_index 0 $::env(CORNER_NAME)
extract_parasitics -ext_model_file $::env(CORNER_RULES)

# Constraints
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Checks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Figures
puts [format "corner %s setup_ns %.4f" $::env(CORNER_NAME) [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "corner %s hold_ns %.4f" $::env(CORNER_NAME) [sta::time_sta_ui [sta::worst_slack_cmd min]]]
