# ----------------------------------------------------------------------------
# config.mk  ORFS settings for pll_ctrl on sky130hd
# ----------------------------------------------------------------------------

# KISORA_ROOT is the project's root, set by kisora.benches.flow.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME          = pll_ctrl
export PLATFORM             = sky130hd
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(KISORA_ROOT)/rtl/pll_ctrl.sv $(KISORA_ROOT)/rtl/pll_sync.sv
export VERILOG_INCLUDE_DIRS = $(KISORA_ROOT)/rtl
export SDC_FILE             = $(KISORA_ROOT)/flow/constraint.sdc

# ---- corners -----------------------------------------------------------------
# The kit has no 125 C view, so the slow corner is ss at 100 C and 1.60 V,
# below the 1.71 V of the specification's slow corner. The fast view is ff at
# -40 C and 1.95 V, faster than the 1.89 V corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement -----------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---- timing repair -----------------------------------------------------------
# The stock CTS step repairs against the ideal-clock budgets. Repair runs
# instead after the constraint is read again on the built tree.
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KISORA_ROOT)/flow/post_cts.tcl
export KISORA_SDC             = $(SDC_FILE)
