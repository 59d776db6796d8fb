# ----------------------------------------------------------------------------
# post_cts.tcl  Timing repair on the built clock tree
# ----------------------------------------------------------------------------

# SDC_FILE is erased by this stage, so the constraint comes in as KISORA_SDC.
set ::clock_tree_built 1
source $::env(KISORA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
