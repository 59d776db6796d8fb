.. ----------------------------------------------------------------------------
.. trim_edge_3.rst  Trim against the regime edge, attempt 3
.. ----------------------------------------------------------------------------

=====================================
trim_edge, attempt 3
=====================================

1 Change
========

Two cells were changed.

* bias: 35 uA of ib_tail now comes from the constant-gm mirror (MO_tailg,
  four 7/2 um PMOS on pb) and 16 uA from the V/R leg (MO_tail, two 10/2 um).
  RVR1 and RVR2 are 166 um long, so the leg runs 8 uA instead of 12.5 uA.
  ib_tail is 51.2 uA at tt.
* peakdet: MUR is 1.5 um wide instead of 1 um, and RT1 and RT3 are 14.1 um
  and 32.5 um long instead of 10 um and 23 um (g1 - g2 from 0.953 vdd to
  0.935 vdd).

2 Reason
========

Attempt 2 showed that the DAC scale at slow must rise until the amplitude
at code 12 is clearly above 85 % of V_lim, and that V_lim at slow then
rises with it. A 70 % constant-gm share puts the amplitude at codes 10, 11
and 12 at nearly the same shares of V_lim at every corner (table below).
The detector then needs a trip share that rises about 1.2 % more from tt to
slow than before. A wider MUR lowers the replica's extra drop, which takes
away less of the rectifier's drop when hot. The divider was lengthened to
bring tt back to 85.6 %. Single changes were run first on the sine deck
of the peakdet bench (ngspice with signoff's start-up file, not
``signoff sim``): MUR at 2 um raised the trip by 6.2 %, 4.2 % and 3.4 % at
slow, tt and fast, MLR at 2 um by 3.2 %, 2.5 % and 2.3 %, and the longer
divider alone lowered it by 3.3 %, 3.4 % and 2.9 %.

The amplitude at codes 10, 11 and 12 as a share of V_lim is listed below
(trim bench and peakdet bench at each corner).

=========  ===================  ===================
Corner     Before (%)           After (%)
=========  ===================  ===================
tt         80.6, 83.0, 85.2     81.4, 83.9, 86.1
slow       75.0, 77.7, 80.2     81.3, 83.9, 86.3
fast       84.4, 86.7, 88.8     81.8, 84.1, 86.2
=========  ===================  ===================

3 Runs
======

Each figure below was printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER`` on the changed schematics.

======================  ======  ======  ======  ==========
Figure                  tt      slow    fast    Row
======================  ======  ======  ======  ==========
trim edge_code          11.62   11.64   11.60
trim trip_code          11      11      11
trim trimmed_code       12      12      12
trim edge_distance      +0.38   +0.36   +0.40   -1 to +1
trim trimmed_ma         5.449   5.315   5.877
peakdet vlim_v          1.899   1.743   2.038
peakdet trip_v          1.626   1.492   1.754
peakdet trip_pct        85.58   85.60   86.07   85-90
peakdet power_mw        0.0676  0.0638  0.0766  <= 0.07 tt
bias ib_tail_ua         51.16   48.88   56.38   45-55 tt
bias power_mw           0.753   0.698   0.850   <= 0.73 tt
startup loop_gain       6.88    5.17    8.83    >= 3 slow
startup preset_tail_ma  5.86    5.64    6.55
vco tail_code           12      12      12
vco f_low_ghz           3.522   3.411   3.609   <= 3.90
vco f_high_ghz          4.317   4.269   4.330   >= 4.05
vco overlap_pct         55.9    49.9    60.7    >= 20
vco band_step_min_pct   1.01    1.11    0.91    >= 1.0
vco band_step_max_pct   1.38    1.57    1.21    <= 1.4
vco span_steps_min      2.25    1.99    2.52    >= 2.5 tt, 2.1
vco kvco_max_mhz_v      143.0   141.5   138.9   <= 160
======================  ======  ======  ======  ==========

Before the change the vco bench printed tail_code 12, 15 and 11, f_high_ghz
4.327, 4.275 and 4.317, and span_steps_min 2.29, 2.04 and 2.48, and the
startup bench a loop gain of 6.80, 4.72 and 9.26 (tt, slow, fast).

Both common-mode offsets gave the same trip_pct as the nominal run at
every corner.

4 Result
========

trim_edge is met at every corner. Every detector row holds, and bias_power
fell from 0.758 mW to 0.753 mW but still misses. At tt the trimmed code
stays 12 and its current rises from 5.327 mA to 5.449 mA, which adds about
0.22 mW to the core's power. The VCO's range rows still hold at every
corner, and its budget rows on coverage, band step and span move by
0.01-0.05 (``signoff/pending``).

The planted fault vco_quarter_nmos_pair no longer fails startup_gain. The
startup bench on a patched netlist copy at slow (ngspice with signoff's
start-up file, not a ``signoff sim`` run) gave 3.04 against the limit of 3,
because the slow tail reference rose from 39.4 uA to 49.0 uA.
