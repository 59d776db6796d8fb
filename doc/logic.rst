.. ----------------------------------------------------------------------------
.. logic.rst  Calibration logic pll_ctrl, its bench and its flow
.. ----------------------------------------------------------------------------

=========================================
Kisora calibration logic
=========================================

1 Design
========

pll_ctrl is the synthesised logic of Kisora. It runs on clk_logic alone (the
reference divided by 2, 61.44 or 62.5 MHz) and is timed at 80 MHz. After reset
it presets vctrl, trims the VCO tail current, searches the band bank at the
trimmed tail code, sets the pump code for the chosen band and closes the loop.
A lock detector then watches the loop, and the logic also handles a lost
reference. The RTL is plain SystemVerilog in ``rtl/pll_ctrl.sv`` with a two-flop
synchroniser in ``rtl/pll_sync.sv`` and the pump code table in
``rtl/pump_codes.svh``. Yosys (read_slang, proc, synth) finds no latch in it and
maps it to 99 flip-flops.

rst_n is asserted asynchronously and released through a two-flop synchroniser.
amp_low, slip and ref_lost are asynchronous and pass through their own
synchronisers. The count input is not synchronised, because it is read two
cycles after cnt_en falls, when band_counter holds it as static data.

1.1 Ports
---------

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - clk_logic
   * - rst_n
     - in
     - 1
     - Asynchronous reset, synchronous release
   * - reg_wr, reg_addr, reg_wdata
     - in
     - 1, 3, 8
     - Register write, synchronous to clk
   * - reg_rdata
     - out
     - 8
     - Register read data, a decode of reg_addr
   * - count
     - in
     - 9
     - band_counter value
   * - amp_low, slip, ref_lost
     - in
     - 1
     - Asynchronous, synchronised inside
   * - strap
     - in
     - 1
     - Value of ref_sel in reset
   * - cnt_en, cnt_clr
     - out
     - 1
     - Counter gate and clear, both from flip-flops
   * - lost_clr
     - out
     - 1
     - Watchdog clear, a one-cycle pulse, low in reset
   * - tail_fast
     - out
     - 1
     - Bypasses the tail filter from the preset until the search starts
   * - band, tail, icp
     - out
     - 4, 4, 3
     - VCO band, tail code and pump code
   * - preset
     - out
     - 1
     - Holds vctrl at vdd/2 and turns the pump off
   * - ref_sel
     - out
     - 1
     - Reference select, strap XOR a flip-flop
   * - lock
     - out
     - 1
     - Lock, forced low at once by ref_lost
   * - cal_error
     - out
     - 1
     - Calibration failed, loop left open

The reset values keep the VCO and the dividers running so that the watchdog
can move refmux off a dead strapped input while the logic is still in reset.
They are band 8, tail code 15, tail_fast high, preset high, cnt_clr high,
lost_clr low and ref_sel equal to strap.

1.2 Registers
-------------

The registers are listed below. Bits not named read 0. An override takes
effect at the next calibration, except PUMP, which drives icp at once, and
TAIL_OVR written during the preset, which takes effect at once.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 66

   * - Address
     - Name
     - Access
     - Content
   * - 0
     - CTRL
     - R/W
     - bit 0 restart (write 1, reads 0), bit 1 ref_sel, bit 2 loop open
   * - 1
     - BAND_OVR
     - R/W
     - bit 4 enable, bits 3-0 band, used in place of the search result
   * - 2
     - TAIL_OVR
     - R/W
     - bit 4 enable, bits 3-0 tail code, applied from the start of the preset
       in place of the preset code and the trim
   * - 3
     - TAIL_PRESET
     - R/W
     - bits 3-0 preset tail code, reset value 15
   * - 4
     - PUMP
     - R/W
     - bit 3 override enable, bits 2-0 pump code
   * - 5
     - STATUS
     - R, W1C
     - bit 0 lock, bit 1 loss of lock (sticky), bit 2 cal_error, bit 3
       ref_lost (sticky), bit 4 trim flag, bits 7-5 state
   * - 6
     - RESULT
     - R
     - bits 7-4 band, bits 3-0 tail code
   * - 7
     - COUNT
     - R
     - bits 8-1 of the last window's count

The state field reads 0 for preset, 1 for trim, 2 for search, 3 for the settle
after closing, 4 for lock detection, 5 for the preset before a retried band, 6
for a loop held open and 7 for cal_error. Writing a 1 to bit 1 or bit 3 of
STATUS clears that sticky bit. A CTRL write with the restart bit set, or with a
ref_sel different from the present one, restarts calibration.

2 Sequence
==========

2.1 Calibration
---------------

Calibration begins at reset release and again at every restart, always in the
same order.

1. Preset. vctrl is held at vdd/2 with the pump off, at band 8 and the preset
   tail code with tail_fast high, for 128 cycles (about 2 us), which the
   99 pF C1 needs to settle through the preset divider before the count.
   With TAIL_OVR enabled its code is set on the first cycle of the preset
   in place of the preset code. A TAIL_OVR write during the preset sets the
   new code and starts the 128 cycles again.
2. Tail trim. At band 8 with vctrl preset, the tail code steps down by one
   every 16 cycles. amp_low is sampled in the last two cycles of each step, and
   when both samples are high the code goes back up by one and the trim ends.
   A trip at the preset code keeps the preset and sets the trim flag. No trip
   down to code 0 holds code 0 and sets the same flag. With TAIL_OVR enabled
   the trim is skipped.
3. Hand-over. After the last code change tail_fast stays high for 32 more
   cycles (two trim steps), then falls on the edge that starts the search.
   With TAIL_OVR enabled it falls at the end of the preset.
4. Band search at the trimmed code. Each window clears the counter for 8
   cycles, counts fdiv2 for W cycles, waits 2 cycles and reads the count. The
   target count equals W. Four coarse windows of 128 cycles find, by
   successive approximation, the highest band that is still too fast (count
   above 128), starting with band 8. Frequency falls with the band code, so the
   target lies between that band and the next. Both are then counted over 256
   cycles and the one whose count is nearer 256 is chosen. On a tie the lower
   band code is kept. If the SAR ends on band 15, bands 14 and 15 are compared.
5. Error check. If the chosen band misses 256 by more than 3 counts (1.17 %),
   cal_error is set and the loop stays open.
6. Close. The pump code is taken from ``rtl/pump_codes.svh`` for the chosen
   band (PUMP can override it), preset falls and the pump runs. The loop
   settles for 64 cycles. The committed codes, written by ``make tables``
   from the tables, run from 3 in band 0 to 7 in bands 11-15.
7. Lock detection. Windows of 8 + 128 + 2 cycles run back to back. Lock is set
   after one window whose count is within one of 128 with no slip seen. Once
   locked, a slip or a count off by two or more clears lock, sets the sticky
   loss bit and restarts calibration.

The hand-over order matters because the tail mirror's gate sits behind a
filter with a time constant of 0.8-1.3 ms once tail_fast is low (tail bench).
A code that changes on the edge where tail_fast falls reaches the tail only
through that filter, so the search, the pump code and lock would run one code
away from the trimmed current for milliseconds. While tail_fast is high the
bypass carries a one-code step to within 1 % in 0.13-0.21 us, so two trim
steps (0.51 us at 62.5 MHz) leave the current settled when the filter takes
over. The tail bench follows this timing on transistors (``doc/vco.rst``,
section 5).

The 3-count limit keeps a target halfway between two bands inside it at the
widest band step of the committed tables (1.51 % at slow, 1.93 counts, plus one
count of quantisation). The least upward reach of an end band is 2.84 counts
(fast table), so a target just beyond band 0 can pass the limit. It then fails
the lock time-out below, which raises cal_error in an end band.

2.2 Lock time-out and retry
---------------------------

If four windows after closing pass without lock, the band steps once toward
the sign of the last count error (count above 128 steps to the next higher
code). vctrl is preset again for 128 cycles, the loop is closed and four more
windows are allowed. A second time-out, or a time-out in band 0 or band 15,
sets cal_error, and the loop is left open with preset high.

2.3 Reference loss
------------------

A lost reference stops clk_logic. ref_watchdog sets ref_lost from fdiv2 alone,
lock falls at once (lock is ANDed with the raw ref_lost) and refmux picks the
other input. Once clk_logic runs again and the synchronised ref_lost is seen,
the logic toggles ref_sel to the input refmux now runs on and pulses lost_clr
on the same edge, so the pick (ref_sel XOR ref_lost) never returns to the dead
input. It then sets the sticky ref_lost bit and restarts calibration. The
synchroniser still shows ref_lost for two cycles after the clear, so further
ref_lost events are ignored for three cycles. lost_clr is never driven in
reset, so ref_lost can move refmux to a live input before the logic leaves
reset. A host write of ref_sel to a dead input stops clk_logic in the same
way, and the logic moves ref_sel back to the live input once ref_lost is set.

3 Timing
========

The table below gives each step in clk cycles and in microseconds with the
122.88 MHz and 125 MHz references. The trim row is for the tt table, where the
trim steps from code 15 down to the trip at code 12 (4 steps). Each further
step adds 16 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 16

   * - Step
     - Cycles
     - us at 61.44 MHz
     - us at 62.5 MHz
   * - Reset synchroniser
     - 2
     - 0.033
     - 0.032
   * - Preset
     - 128
     - 2.083
     - 2.048
   * - Tail trim, 4 steps of 16
     - 64
     - 1.042
     - 1.024
   * - Hand-over, tail_fast high
     - 32
     - 0.521
     - 0.512
   * - Band search, 4 x (8 + 128 + 2) + 2 x (8 + 256 + 2)
     - 1084
     - 17.643
     - 17.344
   * - Settle after closing
     - 64
     - 1.042
     - 1.024
   * - Lock window, 8 + 128 + 2
     - 138
     - 2.246
     - 2.208
   * - Reset release to lock
     - 1512
     - 24.609
     - 24.192
   * - Lock time-out, 4 windows
     - 552
     - 8.984
     - 8.832
   * - Retry, preset 128 and settle 64
     - 192
     - 3.125
     - 3.072

4 Verification
==============

4.1 Bench
---------

``tb/pll_tb.sv`` closes the loop around pll_ctrl with real-number models in
``tb/models``, all run by Icarus Verilog 13 at 1 ps / 1 fs. Every model that
needs the loop's values reads them from a VCO table (``+table=``), in the shared
format of ``tests/cases/vco_table_<corner>.txt``, and a missing, repeated or
malformed key stops the run. The models are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Model
     - Behaviour
   * - vco_model
     - Frequency linear in vctrl between the table's points for the band,
       held at the ends, scaled by 1 + push_per_code x (gate - tail_trim).
       It follows the load capacitor's voltage and takes a new frequency every
       four periods. The gate, in tail codes, takes a new code at once while
       tail_fast is high and through a first-order line of 1.05 ms (the tail
       bench's filter at tt) while it is low, updated every 10 ns. Its tail
       current output is 3 + gate, in code units.
   * - divider_model
     - Divides by 32 to fdiv and by 64 to fdiv2, held by rst
   * - pfd_model
     - Tri-state detector with the table's reset delay, slip flop sampling up
       OR dn at the falling edge of ref
   * - pump_model
     - icp from the table by code, up minus dn, off in preset
   * - filter_model
     - R1 in series with C1, C2 across, load_r and load_c across, preset
       through 10 kohm to vdd/2. Exact transition matrices for a 200 ps
       step, with the pump's charge in each step taken exactly. vdd is the
       supply of the table's corner (``+vdd=``).
   * - peakdet_model
     - amp_low 60 ns after the tail code falls to tail_trip or below
   * - refmux_model
     - Picks ref_sel XOR ref_lost, enables change on each input's own
       falling edge, starvation timer of 4 edges, rst holds the side not
       picked disabled and the picked side enabled, so clk_logic stops while
       a dead input is picked
   * - logic_clock_model
     - Static divide-by-2 of ref
   * - watchdog_model
     - ref_lost after 4 fdiv2 edges without a clk_logic edge, cleared by
       lost_clr or rst, optionally powered up set
   * - counter_model
     - band_counter, counting while cnt_en is high, cleared by cnt_clr

Monitors run in every case and each gives one check. They require that the
bands visited by each search follow the SAR order and end on the nearer band
by the counts seen, that the tail code only steps down by one during the trim
(with one step back up at the end), that lock is never high with ref_lost,
preset or cal_error, and that every lost_clr pulse lasts one cycle, falls
outside reset and moves ref_sel on the same edge. Two more watch the
hand-over. tail_fast must fall no sooner than 32 cycles after a tail code
change and before the search's first window counts, and in every counting
cycle of the search the model's tail current must lie within 1 % of the
settled current of the code in force. Every output of pll_ctrl is
also sampled for x or z every 4 ns from 1 ns after power-up. The number of
outputs ever unknown is the bench's unknown_outputs figure.

The cases are listed below. The lock cases check the lock time against the
specification's 30 us, the trim result against the table's tail_trip, the band
against the nearest band at the preset vctrl (vdd/2 of the table's corner, as
``kisora.logic`` reads it from the corner list of the limits file) within one
count, and then hold lock for 3 us
with the mean VCO frequency within 0.1 % of 32 times the reference and vctrl
inside the control window (0.4-1.4 V), or the landing zone (0.5-1.3 V) in the
sweep.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Run
   * - lock_CORNER_125, lock_CORNER_122p88
     - Both inputs live, strap picks 125 MHz or 122.88 MHz, on each table
   * - sweep_CORNER_STEPS_PHASE
     - Target 0.25, 0.5, 1.0, 1.5 and 1.75 band steps below band 7, with the
       reference starting 0 or 8 ns later against the divider, on each table
   * - edge_top, edge_bottom
     - Target at 0.5, 1.0 and 1.5 of the reach of band 0 toward 1.4 V or
       band 15 toward 0.4 V. At 0.5 lock is required, at 1.5 cal_error with
       the loop open, and at 1.0 either one.
   * - out_of_range_high, low
     - 140 MHz and 104 MHz, cal_error with the loop open within 30 us
   * - lost_a_high, lost_b_low
     - The selected input stops high (ref_a) or low (ref_b) while locked. Lock
       must fall within 200 ns and the loop must lock on the other input,
       with ref_sel on it and no reference edge taken from the dead input
       after the clear
   * - power_up_other
     - strap picks ref_a, only ref_b is driven
   * - power_up_latched, power_up_latched_one
     - Watchdog latch and counter powered up set, with both inputs live or
       with ref_b undriven, lock on the strapped ref_a
   * - select_dead
     - ref_sel written to the undriven ref_b while locked on ref_a
   * - trim_at_preset, trim_no_trip
     - TAIL_PRESET written to the trip code, and a detector that never trips
   * - tail_override, tail_override_late
     - TAIL_OVR one code below the trimmed code, written before a restart or
       100 cycles into its preset. Lock with the override code and the
       nearest band at that code
   * - tail_lag
     - The model alone sees tail_fast fall one cycle before the trim returns
       its code, as a hand-over on one edge would give. The tail-current
       monitor must flag every counting cycle of the search, with a worst
       error within 20 % of one code
   * - ref_step
     - Reference steps down 2 % while locked (3.92 GHz, inside the
       specified range), loss of lock and a new calibration
   * - retry_lock, retry_error, retry_end_band
     - Target midway between bands 7 and 8, BAND_OVR at 9, 10 and 15. The
       first locks on band 8 after one retry, the others end in cal_error
   * - tie_lower, tie_upper
     - Counts forced to 258 and 254 (a tie), or 258 and 255, in the fine
       windows
   * - registers
     - Read-back, RESULT, COUNT, PUMP override, loop open and close, STATUS
       clear
   * - reset
     - Values held in reset and every register read after it

4.2 Results
-----------

The bench is run by ``signoff sim signoff/kisora.toml logic`` (``make
logic``) on the committed tables of tt, slow and fast. The run at commit
aee35ea (2026-12-23) gave the figures below, every check passing. The table
after it gives the lock time of each lock case, from reset release to the lock
output.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - logic.cases
     - 63
   * - logic.checks
     - 761
   * - logic.failures
     - 0
   * - logic.unknown_outputs
     - 0
   * - CPU time
     - 82.5 s

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Table
     - 125 MHz (us)
     - 122.88 MHz (us)
   * - tt
     - 24.19
     - 24.61
   * - slow
     - 23.93
     - 24.35
   * - fast
     - 24.45
     - 24.87

The sweep locked between 25.75 and 26.74 us at every point, phase and table,
always on the nearest band, with vctrl from 0.63 to 1.04 V. The other lock
times were 23.71 us (edge_top at 0.5) and 28.08 us (edge_bottom at 0.5), 24.75
us for power_up_other and 27.26 us for trim_no_trip. From their restart
write, trim_at_preset locked in 23.39 us, tail_override in 22.62 us and
tail_override_late in 24.26 us. After a removed reference the loop relocked
24.71 us (ref_a stopped high) and 24.29 us (ref_b stopped low) after the stop.
In tail_lag the monitor flagged all 1024 counting cycles, with a worst error
of -6.25 % against -6.25 % for one code.

The same bench with the earlier pll_ctrl, which returned the trimmed code
(or applied TAIL_OVR) on the edge where tail_fast fell, gave 127 failures in
the same run form (``python3 -m kisora.benches.logic`` on a copy of aee35ea
with that pll_ctrl). 56 cases failed the tail-current monitor through every
search, with one code of lag (-5.9 to -6.7 %) after a trim and three codes
(+20.0 %) after TAIL_OVR, and 61 failed the tail_fast hold.

4.3 Planted fault
-----------------

``tests/faults/band_search_sense.patch`` makes the search keep a trial bit
when the count is below the target. On a patched copy of aee35ea the bench
gave 160 failures, so the logic_bench row fails. Every patch under
``tests/faults/`` still applies to that commit (``git apply --check``).

4.4 Wrapper
-----------

``kisora/logic.py`` compiles the bench, runs each case as its own vvp process
and reads its output strictly. A line of any other form, a missing summary or
a summary that disagrees with the check lines fails the run, as do a missing
Icarus, a failed compile and a vvp exit other than 0. ``lock_time(table,
reference, folder)`` gives the seconds from reset release to lock for one
table and reference, in about 1 s of CPU. ``tests/test_logic.py`` tests the
readers and the wrapper.

5 Implementation
================

5.1 Flow
--------

pll_ctrl is placed and routed on sky130hd by the stock OpenROAD-flow-scripts
flow. ``kisora/benches/flow.py`` runs the flow's make targets from synthesis to
finish with ``flow/config.mk`` in a folder of its own (``$SIGNOFF_DIR``, or
``build/flow`` when it is run outside signoff, as ``make flow-plot`` does) with one OpenROAD thread. It then times
the final database in ``flow/report.tcl``. The settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Synthesis
     - Yosys with read_slang, tt library
   * - Clock
     - clk at 12.5 ns (80 MHz), uncertainty 0.20 ns for setup and 0.05 ns
       for hold
   * - Corners
     - CORNERS = slow fast, with sky130_fd_sc_hd__ss_100C_1v60 and
       sky130_fd_sc_hd__ff_n40C_1v95
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Synchronous inputs
     - 3.75 ns max and 0.2 ns min, driven by sky130_fd_sc_hd__buf_4
   * - Outputs
     - 3.75 ns max and 0 ns min, 10 fF load
   * - rst_n, amp_low, slip, ref_lost
     - set_max_delay 12.5 ns without clock latency, no hold check
   * - Floorplan
     - CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60
   * - Timing repair
     - SKIP_CTS_REPAIR_TIMING = 1, with the repair in POST_CTS_TCL
       (``flow/post_cts.tcl``), HOLD_SLACK_MARGIN 0.10 ns, TNS_END_PERCENT 100

Port budgets count from the mean clock arrival at the registers, through
``at_mean_arrival`` of the sign-off tool's SDC helper, because the register
port, band_counter and the analog blocks are clocked from the same tree. The
stock CTS step would repair against the ideal-clock budgets. Its repair is
therefore skipped, and ``flow/post_cts.tcl`` reads the SDC again with the tree
built before it repairs setup and hold and legalises the placement.

The kit has no view at the specification's slow and fast corners. The slow view
has a lower supply (1.60 V against 1.71 V) and a lower temperature (100 C
against 125 C). The fast view has a higher supply (1.95 V against 1.89 V) at
the same -40 C.

5.2 Results
-----------

The bench counts the routing DRC violations in detailed routing's final report
and the antenna violations of check_antennas on the final database. It reads
the final SPEF into one OpenSTA session with both libraries and the SDC, and
prints the worst slack of the two corners. A missing report, section or number
and a failed flow step stop the bench with an error.

The run ``signoff sim signoff/kisora.toml flow`` at commit fa15155
(2026-12-23) gave the figures below. The run took 276 CPU-seconds
(``/usr/bin/time -v``), under the bench's 10 minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Row limit
   * - flow.violations
     - 0
     - 0
   * - flow.setup_slack_ns
     - 1.358
     - 0
   * - flow.hold_slack_ns
     - 0.098
     - 0

The slack at each corner is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Corner
     - Setup (ns)
     - Hold (ns)
   * - slow
     - 1.358
     - 0.291
   * - fast
     - 3.633
     - 0.098

The worst setup path runs from reg_addr through the read multiplexer to
reg_rdata. The worst hold check is the removal check of the released reset
at the fast corner.

The block holds 841 cells (99 flip-flops, 612 combinational cells, 43
inverters, 77 repair buffers and 10 clock buffers) and 220 tap cells, 7978 um2
of cell area in a core of 16760 um2 (47.6 % utilisation). The die is 133.9 um
square.

.. figure:: plots/pll_ctrl_layout.png

   Routed pll_ctrl, metal 1 to metal 5 with cell outlines, from the GDS of
   ``make flow-plot`` (``flow/plot.py``).
