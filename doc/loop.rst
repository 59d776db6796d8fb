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
* The pump's up and dn currents against vctrl at the loop's code, from the
  model bench's DC points (Kisora loop model, section 2), for the model's
  time-domain path. The bench prints the reach and the up and dn currents
  at the lock voltage.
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
50 ohm. The 125 MHz reference comes through 50 ohm with 30 ps edges into
refmux, loaded by static_div2 as in the core, so the detector sees the
core's reference edge and settles at the core's offset. The run's largest
time step is 19 ps. At 20 ps the tt run stopped at 164 ns on a time step
too small in the bias cell's start-up device.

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
runs. The model's pump follows the measured current against vctrl from the
lock voltage on (Kisora loop model, section 1), in both comparisons and in
correction_ratio. settle_model_error_pct compares it with the first 100 cycles of the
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
fabb443 (``signoff run signoff/kisora.toml``, the loop bench at each
corner), with the filter of R1 3.82 kohm, C1 99 pF and a drawn C2 of
0.31 pF.

The block figures are listed below for each corner.

======================  =========  =========  =========
Figure                  tt         slow       fast
======================  =========  =========  =========
Lock band               4          3          4
Pump code               3          3          3
Lock vctrl (V)          1.018      1.051      0.751
Lock point runs         2          3          2
Kvco (MHz/V)            107.3      111.4      114.9
Icp (uA)                1446       1207       1711
Icp mismatch (%)        -0.12      -0.10      -0.15
R1 (kohm)               3.82       4.57       3.20
C1 (pF)                 99.1       111.2      87.7
C2 (pF)                 0.306      0.347      0.268
VCO input C (pF)        2.90       3.23       2.83
VCO input R (ohm)       607        720        522
fdiv rise (ps)          175        205        156
refmux delay (ps)       195        249        157
Detector offset (ps)    -41.3      -50.7      -29.0
======================  =========  =========  =========

The loop figures are listed below with their limits.

=========================  =========  =========  =========  ============
Figure                     tt         slow       fast       Limit
=========================  =========  =========  =========  ============
settled_ps                 1.46       2.66       0.27       10
static_error_ps            -68.6      -97.1      -38.6      -100 to 100
drift_ps                   0.82       1.62       1.07       2
start_error_ps             4.7        4.2        5.2
count_error                0          0          0          0
correction_ratio           0.947      0.902      0.882      0.5 to 2.0
settle_model_error_pct     26.2       30.8       13.5
core_model_error_pct       5.1        4.9        11.6
model_error_pct            26.2       30.8       13.5       20
power_mw                   32.33      28.88      36.76      36 (tt)
=========================  =========  =========  =========  ============

The group currents at tt are listed below.

=========  ==========
Group      mA
=========  ==========
vco        6.084
buf        5.282
div        3.382
cp         2.583
bias       0.418
pfd        0.140
ref        0.038
pk         0.033
Total      17.96
=========  ==========

The core ran once at each corner (425, 420 and 455 s of CPU at tt, slow
and fast). The CPU time of the whole bench is given in the CPU-time note.

7.1 Changes since the CI run of commit 5c7585a
----------------------------------------------

Between the two CI runs refmux was made to hold its picked side set during
reset, so the core run sends no pulse during reset and runs once, and the
detector offset is measured with the reference through refmux. The pump
got 14 pF on its vbp line and 48 um code switches, the filter a drawn C2
of 0.31 pF, and the tail reference takes 35 of ib_tail's 51 uA from the
constant-gm mirror. The tail reference moved the bands, so the lock points
moved from 0.961, 0.741 and 0.942 V to 1.018, 1.051 and 0.751 V at tt,
slow and fast, with the same bands. The figures that moved most are listed
below.

=========================  =========  =========  =========
Figure, 5c7585a            tt         slow       fast
=========================  =========  =========  =========
Detector offset (ps)       -67.0      -80.1      -54.8
drift_ps                   2.17       2.38       0.38
static_error_ps            -65.5      -80.0      -49.8
correction_ratio           0.877      0.810      0.761
settle_model_error_pct     27.4       18.5       22.6
core_model_error_pct       2.9        3.1        6.1
=========================  =========  =========  =========

8 Findings
==========

The settling run's model error misses its limit at tt (26.2 %) and slow
(30.8 %) and meets it at fast (13.5 %). Its 1 ns start error drives vctrl
from the lock point to 1.71, 1.63 and 1.75 V at tt, slow and fast during
the first ten pulses, because each long pulse steps vctrl by Icp times R1
in parallel with the VCO's input (about 0.76 V) on top of the charge in
C1. There the pump's source units lose current, while the linear model
keeps the full Icp. The error follows the lock point. In the runs made
while designing with the pump and filter of this build and the old tail
reference (section 8.1), the lock points were 0.96, 0.74 and 0.94 V and
the errors 23.3, 13.2 and 20.04 %. In this run the lock point rose at tt
and slow and the error with it, and both fell at fast. The ten-cycle
transistor run's 250 ps step stays within the pump's range and agrees
within 4.9-11.6 %.

The settling deck of an earlier tt run was also run directly in ngspice,
with the bench's ngspice settings, with behavioural pumps in place of the
cp cell. An ideal pump gave a model error of 4.8 %, from the VCO's
curvature and the detector, and the same pump cut to zero over the last
150 mV below vdd gave 24.7 %. The pump alone therefore cannot bring the row
under 20 % at tt from this lock point. A drawn C2 above 0.31 pF would take
the phase margin at slow below 55 degrees (55.44 degrees in this run). The
three recorded attempts are in ``doc/attempts``, and the row stays pending.

The static phase error at slow is -97.1 ps against the bound of 100 ps.
The settling run's reference comes straight from the source without
refmux, and the detector's inputs trip well below vdd/2 while the divider's
edge is six times slower than the source's reference edge, so the divider
settles early. With the reference through refmux the detector offset is
29-51 ps, so the settling run's static error is 10-46 ps larger than the
transistor loop's would be. At slow the static error rose from -80.0 ps in
the CI run of commit 5c7585a to -97.1 ps, with the lock point from 0.74 V
to 1.05 V, and the cause was not isolated. The pump's up and dn currents
match within 0.15 %, so they add little.

The drift that remains follows the start error of 4-5 ps. Through R1 alone
a 5 ps error moves the phase by about 0.7 ps a cycle at tt. drift_ps is met
at every corner with the reference through refmux.

8.1 Runs while designing
------------------------

After the pump's vbp capacitors, the code switches and the drawn C2, and
before the tail reference change, the loop bench was run with
``signoff sim signoff/kisora.toml loop --corner CORNER`` while designing.
It gave the figures below.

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

That run measured the detector offset with the reference straight from
the source and gave drift_ps of 3.18 ps at slow. In the CI run, with the
offset deck through refmux, drift_ps is 1.62 ps at slow.

.. figure:: plots/lock_transient.png

   Phase error and vctrl in the settling run at tt, from the loop bench in
   the CI run of commit fabb443.
