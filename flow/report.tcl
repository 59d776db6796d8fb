# ----------------------------------------------------------------------------
# report.tcl  Violations and slack of the finished pll_ctrl
# ----------------------------------------------------------------------------

# ---- design and parasitics ---------------------------------------------------
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_spef $results/6_final.spef

# The SDC picks its reference register from the extracted tree, and the SPEF
# is read again after it because OpenSTA times a later set_load wrongly until
# then.
set ::clock_tree_built 1
source $::env(SDC_FILE)
read_spef $results/6_final.spef

set report [open $::env(KISORA_REPORT) w]

# ---- routing DRC ---------------------------------------------------------------
# detailed_route writes its report even when it is clean, so a missing file
# means the step did not finish.
set drc_file $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $drc_file]} {
    error "no detailed routing report $drc_file"
}
set stream [open $drc_file]
set drc_count [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
puts $report "== drc"
puts $report "violations $drc_count"

# ---- antennas ------------------------------------------------------------------
set antenna_count [check_antennas]
puts $report "== antenna"
puts $report "violations $antenna_count"

# ---- slack ---------------------------------------------------------------------
foreach corner {slow fast} {
    puts $report "== timing $corner"
    puts $report "setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
    puts $report "hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}

# ---- size ----------------------------------------------------------------------
# Fill, decap and tap cells are left out of the count.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} { incr cells }
}
puts $report "== design"
puts $report "cells $cells"
puts $report "cell_area_um2 [format %.1f [sta::format_area [rsz::design_area] 6]]"
puts $report "utilisation_pct [format %.1f [expr {100.0 * [rsz::utilization]}]]"
close $report
