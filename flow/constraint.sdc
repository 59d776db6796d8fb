# ----------------------------------------------------------------------------
# constraint.sdc  pll_ctrl timing at 80 MHz
# ----------------------------------------------------------------------------

source $::env(SIGNOFF_SDC_TCL)

current_design pll_ctrl

# ============================================================================
# Clock
# ============================================================================

# clk_logic runs at 61.44 or 62.5 MHz and is timed at 80 MHz for margin.
set period 12.5

create_clock -name clk_logic -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk_logic]
set_clock_uncertainty -hold  0.05 [get_clocks clk_logic]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_logic]
}

# ============================================================================
# Ports
# ============================================================================

set asynchronous [get_ports {rst_n amp_low slip ref_lost}]
set synchronous  [get_ports {reg_wr reg_addr[*] reg_wdata[*] count[*] strap}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the mean clock arrival at the registers, because the
# register port, band_counter and the analog blocks sit on the same tree.
set outside [at_mean_arrival clk_logic]
set_input_delay  {*}$outside -max [expr {0.3 * $period}] $synchronous
set_input_delay  {*}$outside -min 0.2                     $synchronous
set_input_delay  {*}$outside 0.0                          $asynchronous
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                     [all_outputs]

# rst_n, amp_low, slip and ref_lost are asynchronous and pass through two-flop
# synchronisers (ref_lost also gates lock directly), so they keep a one-cycle
# bound with no hold check.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ============================================================================
# Derate
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
