# ------------------------------------------------------------------------------
# post_cts.tcl: timing repair on the built clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is unset in this stage, so the constraints come in under their own name.
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
