.. ----------------------------------------------------------------------------
.. loop.rst  Closed loop: lock runs, model agreement and power
.. ----------------------------------------------------------------------------

=====================
Kisora closed loop
=====================

1 Design
========

Kisora is a type-II charge-pump loop with N = 32. The top level is the SPICE
subcircuit ``kisora`` in ``spice/kisora.spice``. It ties the supply pins of
``kisora_core`` together, and ``kisora_core`` gives each block group its own
supply pin, so a bench can read every group's current through its own
source. ``kisora_osc`` holds the VCO with the loads that hang on the tank
(the first cml_div2, cml_buf and peakdet). rst resets the TSPC dividers,
refmux and ref_watchdog. The logic clock divider (static_div2) has its reset
tied low, because the logic needs clk_logic while rst is high.

The supply pins of ``kisora_core`` are listed below.

===========  =====================================================
Pin          Blocks
===========  =====================================================
vdd_bias     bias, including the currents it sends to other blocks
vdd_vco      vco_core and vco_caps
vdd_div      divider (both cml_div2, cml2cmos, four tspc_div2)
vdd_buf      cml_buf
vdd_pk       peakdet
vdd_pfd      pfd
vdd_cp       cp, with its unity-gain buffer
vdd_ref      refmux, static_div2, ref_watchdog, band_counter
===========  =====================================================

The closed loop is checked in two runs, because a whole settling run on
transistors would take several CPU hours a corner (see the CPU time note).
Both runs are in the ``loop`` bench (``kisora/benches/loop.py``). It first
measures the blocks at its corner, then runs the settling run beside the
transistor run. Each run prints its own figures, and the bench exits
non-zero if either run fails.

2 Block measurements
====================

The bench measures the following at its corner, each from its own run:

* The VCO with its tank loads and the detector on fdiv, bias from the bias
  cell and vctrl from a source. Bands 0, 5, 10 and 15 at 0.9 V give a first
  guess, and that band and its two neighbours are run at 0.5, 0.8, 1.1 and
  1.4 V. The band whose 4.000 GHz point lies nearest 0.9 V is the lock band,
  and a quadratic fit of it gives a first lock voltage and Kvco.
* The lock point run. The VCO is started at the first lock voltage with
  vctrl floating on the idle pump and the filter, as in the transistor run,
  and the divider is held in reset for 64 ns. The tank's start pushes charge
  out of the varactor network onto vctrl, which jumps by about 45 mV and
  decays through R1 into C1 with about 18 ns, leaving vctrl about 6 mV
  above its initial value at tt. The frequency and vctrl over the 24 ns
  after the release shift the fitted curve, which gives the lock voltage,
  and the rise of vctrl gives the initial vctrl of the transistor run. The same run gives the count of 32, the divider delay
  and the 10-90 % rise time of fdiv into the detector.
* The pump code of the lock band from ``rtl/pump_codes.svh`` (code 3 where
  the table is missing), and the pump current into a held vctrl at the lock
  voltage with up and then dn asserted.
* R1, C1 and C2 from an AC sweep of the lpf cell, fitted as R1-C1 across C2.
* The VCO's control-input admittance, fitted as a series R-C from an AC
  sweep at the lock point between 100 kHz and 100 MHz. The varactor slices
  sit behind unequal bias resistors, so a single R-C misses the admittance by
  more than 10 % above about 150 MHz.
* The delay of refmux into its loads, from a deck that releases rst 1 ns
  before the first reference edge. The run fails unless every pulse of
  ref_a reaches ref, the first one included.
* The detector offset, the phase error at which the detector and pump give
  no net charge in a cycle. The pfd and cp cells are driven by the
  reference through refmux and static_div2, as in the core, and by a divider
  edge with the measured rise time, at three offsets into a held vctrl. The
  detector's inputs trip away from vdd/2, so the offset depends on the shape
  of both edges. refmux gives ref a 10-90 % rise of about 115 ps at tt
  against the 24 ps of the source alone, which moves the offset by about
  24 ps (see the failure notes).

3 Settling run
==============

The settling run uses the transistor bias, pfd, cp and lpf cells. The VCO and
divider are behavioural. A phase node integrates the fitted f(vctrl) less 32
times the reference, so the node holds only the excess phase, and the time
step follows the pump edges rather than 4 GHz. The VCO follows the voltage on
the measured input capacitance, not vctrl itself. fdiv is a tanh of the
divided phase with the transistor divider's measured rise time, fed through
50 ohm. The 125 MHz reference comes through 50 ohm with 30 ps edges.

The run starts in lock at the lock voltage with the divider 1 ns late, which
is a phase step, and lasts 1.6 us (200 reference cycles). The figures of this
run are defined below.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
settled_ps         Peak deviation of the phase error (divider edge less
                   reference edge at the PFD pins, positive when the divider
                   is late) from its own mean over the last 32 cycles
static_error_ps    Mean phase error over the last 32 cycles, sign kept
=================  ==========================================================

4 Transistor run
================

The transistor run simulates the whole of ``kisora_core`` with 250 fF between
clk_outp and clk_outn. The codes are tied by the bench: band from the block
measurements, tail at the preset code, the pump code of the lock band, preset
low, ref_sel 0, cnt_en low and cnt_clr high. ref_a carries the reference and
ref_b is held low.

The run starts in lock. The tank is held 30 mV apart at the operating point
so it starts at once, and vctrl starts at the initial value from the lock
point run. rst is held high for 64 ns while the oscillator settles. The
divider is then in reset and ref_a stays low, so the loop is held and no
pump current flows. rst holds refmux's picked side enabled, so the first
reference edge passes to the detector. At 64 ns the run pauses, reads the phase
of the 1 GHz divider stage (div4), and places the fall of rst half a stage
period before one of its edges, so that the TSPC chain neither misses nor
catches an edge by chance. The reference edges are placed so that they meet
the divider's first edge at the detector offset. From the fifth reference
edge on, the reference is delayed by 250 ps.

The figures of this run are defined below.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
drift_ps           Largest phase drift per cycle over the four edges before
                   the step, each taken over a span of two cycles. The TSPC
                   chain's delay alternates by about 3 ps with the state of
                   its last stage, which a two-cycle span leaves out
start_error_ps     First phase error less the detector offset
count_error        Largest departure from 32 of the tank cycles counted
                   between consecutive fdiv edges after reset
correction_ratio   Least-squares scale from the predicted to the measured
                   change of vctrl after the step, sampled a quarter period
                   before each reference edge. The prediction is the loop
                   model's step response (``kisora/loop.py``) with the
                   measured Icp, R1, C1, C2, Kvco and control-input load
power_mw           vdd times the sum of the group currents, averaged over
                   nine whole reference cycles in lock
i_GROUP_ma         Each group's mean supply current over the same cycles
=================  ==========================================================

5 Model agreement
=================

The loop model's phase-error response to a reference phase step, with the
measured loop parameters and control-input load, is compared with both
runs. settle_model_error_pct compares it with the first 100 cycles of the
settling run, both taken about their final mean, and core_model_error_pct
with the transistor run from the step on, both taken from the last error
before the step. Each is the peak difference as a share of the step.
model_error_pct is the worse of the two and is printed only when both runs
succeed.

6 Reproducibility
=================

Two sign-off runs of identical cells and benches gave settled_ps of 1.44 ps
and 1.76 ps on two machines. Here the settling run's deck was run twice and
gave byte-equal waveforms, and ngspice's KLU solver in place of Sparse moved
settled_ps by 0.0003 ps. Shortening the largest time step from 20 ps to
19.9 ps moved it from 0.10 ps to 0.32 ps and the static error by 0.6 ps.

The cause is the behavioural divider's edge, which rose in 31 ps while the
time step could reach 20 ps. One or two time points fell on each edge, and
where they fell changed both the detector's response and the interpolated
crossing. Machines whose floating-point results differ in the last bits take
different time steps, so the figure moved between them. The divider edge now
takes the transistor divider's measured rise time (175 ps at tt), about nine
time points cover it, and the same change of time step moves settled_ps by
0.003 ps (0.086 ps against 0.083 ps). The static error still moves by 0.6 ps,
against its 100 ps bound.

7 Results
=========

All figures are from the schematic netlists, in the CI run of commit
5c7585a (``signoff run signoff/kisora.toml``, the loop bench at each
corner), with the filter of R1 3.82 kohm and C1 99 pF.

The block figures are listed below for each corner.

======================  =========  =========  =========
Figure                  tt         slow       fast
======================  =========  =========  =========
Lock band               4          3          4
Pump code               3          3          3
Lock vctrl (V)          0.961      0.741      0.942
Lock point runs         2          3          2
Kvco (MHz/V)            110.4      122.9      107.0
Icp (uA)                1446       1202       1725
R1 (kohm)               3.82       4.57       3.20
C1 (pF)                 99.1       111.2      87.7
VCO input C (pF)        2.94       3.42       2.65
VCO input R (ohm)       609        727        513
fdiv rise (ps)          175        205        158
refmux delay (ps)       195        249        157
Detector offset (ps)    -67.0      -80.1      -54.8
======================  =========  =========  =========

The loop figures are listed below with their limits.

=========================  =========  =========  =========  ============
Figure                     tt         slow       fast       Limit
=========================  =========  =========  =========  ============
settled_ps                 1.42       2.18       0.14       10
static_error_ps            -65.5      -80.0      -49.8      -100 to 100
drift_ps                   2.17       2.38       0.38       2
start_error_ps             5.0        4.0        4.3
count_error                0          0          0          0
correction_ratio           0.877      0.810      0.761      0.5 to 2.0
settle_model_error_pct     27.4       18.5       22.6
core_model_error_pct       2.9        3.1        6.1
model_error_pct            27.4       18.5       22.6       20
power_mw                   32.16      27.62      37.87      36 (tt)
=========================  =========  =========  =========  ============

The group currents at tt are listed below.

=========  ==========
Group      mA
=========  ==========
vco        5.972
buf        5.281
div        3.382
cp         2.601
bias       0.421
pfd        0.140
ref        0.038
pk         0.033
Total      17.87
=========  ==========

The CPU time of the loop bench is given in the CPU-time note. In that CI
run the core in the whole deck at tt passed the priming pulse that the
multiplexer's own deck spent, so the bench ran the core a second time without
it (634 s and 621 s of CPU).

7.1 Runs with the refmux set and the new offset deck
----------------------------------------------------

refmux now holds its picked side set during reset, so the core run sends no
pulse during reset and runs once. The detector offset is now measured with
the reference through refmux. The loop bench was run after both changes with
``signoff sim signoff/kisora.toml loop --corner CORNER`` while designing. The
figures that moved are listed below against the CI run. The other figures
of the tables above came out within their last digit, and every row met
there is still met.

=========================  =========  =========  =========
Figure                     tt         slow       fast
=========================  =========  =========  =========
Detector offset (ps)       -42.8      -48.0      -37.8
drift_ps                   1.27       1.48       0.78
start_error_ps             4.8        4.0        4.0
correction_ratio           0.952      0.889      0.821
core_model_error_pct       2.9        10.0       10.3
Core run CPU (s)           504        557        582
Bench CPU (CPU-minutes)    16.0       17.9       18.6
=========================  =========  =========  =========

A run at tt with the set but with the old offset deck gave a detector offset
of -67.0 ps and drift_ps 2.05 (core run 619 s, bench 17.7 CPU-minutes). The
offset deck took 39-53 s of CPU, against 12.9 s for the old deck at tt.

8 Findings
==========

The settling run's model error misses its limit at tt and fast. Its 1 ns
start error drives vctrl from the 0.96 V lock point at tt to 1.70 V during
the first ten pulses, because each long pulse steps vctrl by Icp times R1 in
parallel with the VCO's input (about 0.76 V) on top of the charge in C1.
There the pump's source units lose current, and the linear model, which
keeps the full Icp, takes vctrl to 2.3 V. The transistor run's 250 ps step
stays within the pump's range and agrees within 3-6 % in the
CI run.

The settling deck of the tt run was also run directly in ngspice, with the
bench's ngspice settings, with behavioural pumps in place of the cp cell. An
ideal pump gave a model error of 4.8 %, from the VCO's curvature and the
detector, and the same pump cut to zero over the last 150 mV below vdd gave
24.7 %. The pump alone therefore cannot bring the row under 20 % at tt from
this lock point. After the CI run the pump got 14 pF on its vbp line and
48 um code switches, and the filter a 0.31 pF drawn C2, as much as the phase
margin at slow allows (see the pump and filter datasheets and
``doc/attempts``). The loop bench then gave the figures below, from
``signoff sim signoff/kisora.toml loop --corner CORNER`` on the schematics
while designing.

=========================  =========  =========  =========  ============
Figure                     tt         slow       fast       Limit
=========================  =========  =========  =========  ============
settled_ps                 1.37       2.07       0.37       10
static_error_ps            -66.8      -79.7      -49.7      -100 to 100
drift_ps                   1.49       3.18       0.13       2
count_error                0          0          0          0
correction_ratio           0.888      0.845      0.858      0.5 to 2.0
settle_model_error_pct     23.3       13.2       20.04
core_model_error_pct       2.4        1.6        4.7
model_error_pct            23.3       13.2       20.04      20
power_mw                   32.15      27.59      37.85      36 (tt)
=========================  =========  =========  =========  ============

The lock bands, pump codes and lock voltages were those of the CI run, within
3 mV. drift_ps rose at slow from 2.38 ps to 3.18 ps and fell at tt and fast.
The cause at slow was not investigated, and the lock point took three runs
there, as in CI.

The drift row was missed in the CI run at tt (2.17 ps a cycle) and slow
(2.38 ps). In the tt core run with the old offset deck, the tank's frequency
stayed within 50 ppm of the lock point run up to the release of rst, so the
oscillator's start was not the cause. After the release vctrl averaged
4-7 mV below its value before it and the tank ran about 270 ppm slow. The
pump gave net dn charge in each cycle, because the run started about 20 ps
away from the loop's balance. The offset deck had driven the detector's ref
pin from the 30 ps source (24 ps from 10 % to 90 %), while refmux's output
in the core rises in about 115 ps, and the detector's inputs trip well away
from vdd/2. With the reference through refmux the row is met at every
corner (section 7.1).

The drift that remains follows the start error of 4-5 ps. Through R1 alone
a 5 ps error moves the phase by about 0.7 ps a cycle at tt. In the tt core
run the first divider edge after the release came 5.3 ps later than the
alignment predicts from the mean div4-to-fdiv delay of the lock point run,
whose own first edge after the release was 1.9 ps above that mean. The
alignment was not changed.

The settling run settles with the divider 50-80 ps early, close to the
offset that the old deck gave (55-80 ps), because its reference also comes
straight from the source without refmux. The detector's inputs trip well
below vdd/2, and the divider's edge is six times slower than the source's
reference edge. With the reference through refmux the offset is 38-48 ps,
so the settling run's static error is about 24 ps larger than the
transistor loop's would be. The pump's up and dn currents match within
0.2 %, so they add little.

.. figure:: plots/lock_transient.png

   Phase error and vctrl in the settling run at tt, from the loop bench in
   the CI run of commit 5c7585a.
