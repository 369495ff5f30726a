# The port budgets refer to the built tree, so the constraints are read again
# and timing is repaired here instead of inside the CTS step.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
