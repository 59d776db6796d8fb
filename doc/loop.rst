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
core's reference edge and settles at the core's offset.

The edges and the pump's pulses fill less than a tenth of each cycle, so the
run takes a largest time step of 200 ps with ngspice's truncation-error
tolerance (trtol) tightened from 7 to 1, which holds the steps short through
every edge. Run directly in ngspice on the tt deck of the CI run of commit
5a6f87e, its phase errors lay within 1.5 ps of a run with a fixed 10 ps step
and its static error within 0.74 ps, at 239 s of CPU against 1166 s. The
fixed 19 ps step used before lay within 0.9 ps, and a fixed 50 ps step
moved the static error by 7 ps. The detector offset runs take the same
steps.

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

7.2 Pump curve in the model, reference through refmux
-----------------------------------------------------

The runs below are ``signoff sim signoff/kisora.toml loop --corner CORNER``
on 2026-12-23, at tt on commit 78480d2 and at slow on commit d803f31 (the
two differ only in how the pump table is read from ngspice). The fast corner
was not run. The model's pump follows the measured curve, and the settling
run's reference passes refmux.

=========================  =========  =========  ============
Figure                     tt         slow       Limit
=========================  =========  =========  ============
Lock band, pump code       1, 4       0, 3
Lock vctrl (V)             1.052      0.948
Pump up at the lock (uA)   1622       1207
Pump dn at the lock (uA)   1628       1207
Pump reach (V)             0-1.80     0-1.71
settled_ps                 1.91       2.44       10
static_error_ps            -45.8      -58.6      -100 to 100
Detector offset (ps)       -41.5      -50.4
drift_ps                   1.07       1.35       2
count_error                0          0          0
correction_ratio           0.945      0.921      0.5 to 2.0
settle_model_error_pct     5.40       5.44
core_model_error_pct       3.00       2.11
model_error_pct            5.40       5.44       20
power_mw                   32.40      28.58      36 (tt)
Settling run CPU (s)       524        460
Core run CPU (s)           652        489
Bench ngspice CPU (s)      1390       1218
=========================  =========  =========  ============

The settling run's phase error still moves by about 2 ps over its last 32
cycles at tt (R1 C1 is 47 reference cycles) and alternates by about 1.6 ps
with clk_logic, so the 1.6 us span is not longer than the run needs.

8 Findings
==========

The settling run's 1 ns start error drives vctrl from the lock point to
about 1.7 V in the first pulses, because each long pulse steps vctrl by Icp
times R1 in parallel with the VCO's input (about 0.8 V) on top of the
charge in C1. There the pump's source units run out of headroom. At tt the
up current of code 4 is 1622 uA at the 1.05 V lock point, 1262 uA at 1.6 V
and 731 uA at 1.7 V. The model with the full Icp at every vctrl missed by
26.2, 30.8 and 13.5 % at tt, slow and fast in the CI run of commit fabb443
(three recorded attempts in ``doc/attempts``). With the measured pump
curve in the model, the same comparison gives 5.40 % at tt and 5.44 % at
slow (section 7.2). The ten-cycle transistor run's 250 ps step stays within
the pump's range and agrees within 2.1-3.0 %.

Before the settling run's reference passed refmux, its detector saw the
source's 30 ps reference edge against the divider's 175 ps edge, and the
detector's inputs trip well below vdd/2, so the loop settled 29-51 ps
earlier than the transistor loop does (-97.1 ps at slow in the CI run of
commit fabb443). With the reference through refmux and static_div2 the
static error is -45.8 and -58.6 ps at tt and slow against the detector
offsets of -41.5 and -50.4 ps that the same bench measures through refmux. The old deck, run directly in ngspice on
the same build with the 19 ps step, gave -69.8 ps. The refmux path costs
CPU: the settling run took 524 s at tt against 156 s for the old deck.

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
