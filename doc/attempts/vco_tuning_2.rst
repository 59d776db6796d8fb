.. ----------------------------------------------------------------------------
.. vco_tuning_2.rst  VCO tuning budget, attempt 2
.. ----------------------------------------------------------------------------

=====================================
VCO tuning budget, attempt 2
=====================================

1 Change
========

On the bank of attempt 1, the regular-threshold varactor slices (MVA1 and
MVB1) were lengthened along their fingers, with their coupling capacitors
(CCA1 and CCB1) scaled by the square root of the width, so that the span
grows against the fixed band step. The low-threshold slices are unchanged.
Two sizings were run.

==========  ==========================  ================  =========
Sizing      Slice 1 (pfet_01v8)         CCA1 and CCB1     Commit
==========  ==========================  ================  =========
before      72 um, 14 of 5.143 um       23.1 um square    7b1a4fe
2a          82.32 um, 14 of 5.88 um     24.7 um square    db0db1e
2b          86.8 um, 14 of 6.2 um       25.4 um square    9c951cc
==========  ==========================  ================  =========

Both finger widths lie in the same width bin of the kit's pfet_01v8 model as
5.143 um. The longer fingers keep the slice's footprint along x, and
CCA1 keeps its outer edge 1.34 um from the low-threshold coupling
capacitor (capm.11). The same commits draw the bank arrays on the kit
generator's pitch (side plus 3.06 um), which removed the metal3 slivers of
attempt 1. Commit b4707ed writes the finger width out in the layout script
and draws the same cell as 9c951cc (the extracted netlists are equal).

2 Runs
======

The vco bench ran with ``signoff sim signoff/kisora.toml vco --corner C`` on
2026-12-23, at tt and slow for sizing 2a (commit db0db1e) and at tt, slow
and fast for sizing 2b (commit 9c951cc). Each run took 279 to 309 s of wall
time. The caps bench ran at tt on both sizings, and
``signoff run signoff/vco_caps.toml --only drc,lvs`` passed DRC and LVS on
both. The figures before the change are those of section 2 of attempt 1.

The vco bench's figures are listed below.

===================  =========  =====  =====  ===========  =======  =======  ==============
Figure               tt before  2a tt  2b tt  slow before  2a slow  2b slow  Limit
===================  =========  =====  =====  ===========  =======  =======  ==============
f_low_ghz            3.423      3.462  3.454  3.323        3.367    3.359    <= 3.90
f_high_ghz           4.105      4.198  4.189  4.067        4.174    4.165    >= 4.05
overlap_pct          49.42      60.45  62.38  41.96        54.71    56.83    >= 20
band_step_min_pct    0.840      0.924  0.922  0.938        1.036    1.035    >= 1.0
band_step_max_pct    1.288      1.295  1.286  1.461        1.490    1.488    <= 1.4
span_steps_min       1.97       2.51   2.63   1.73         2.20     2.31     >= 2.5 tt, 2.1
kvco_min_mhz_v       83.6       97.4   101.5  77.7         91.2     95.2     >= 80
kvco_max_mhz_v       \-         147.0  153.1  \-           147.8    153.7    <= 160
kvco_spread_max_pct  17.8       18.4   18.9   27.2         27.4     27.9     <= 25
kvco_peak_v_min/max  \-         0.85   0.85   \-           0.85     0.85     0.5-1.3
amp_min_v            \-         1.584  1.582  \-           1.445    1.443    >= 1.1
device_v_max         2.098      2.100  2.099  1.967        1.969    1.968    <= 1.95
===================  =========  =====  =====  ===========  =======  =======  ==============

At fast, sizing 2b gave f_low_ghz 3.521 and f_high_ghz 4.183 (4.113 before),
overlap_pct 66.21 (54.66), band steps of 0.817-1.112 % (0.744 % least
before), span_steps_min 2.94 (2.20), Kvco of 100.9-145.8 MHz/V (83.7 least
before) with a spread of 18.6 % (16.5 %), amp_min_v 1.714 and device_v_max
2.229 V (2.226 V).

The caps bench at tt gave a span of 59.2 fF for 2a and 62.0 fF for 2b in
every band, against 52.9 fF on attempt 1, with c_min_ff at 224.7 and
228.6 fF (215.8 fF) and the same steps.

3 Result
========

Sizing 2b meets vco_band_span_typical (2.63 at tt), vco_band_span (2.31 at
slow, its worst corner) and vco_kvco_low (95.2 MHz/V at slow) at every
corner, and keeps vco_kvco_high under 160 MHz/V (153.7 at slow). Sizing 2a
met the span at tt by 0.4 % only. On the vco bench no row that was met
before is lost at any of the three corners. The Kvco spread at slow and the
device voltage are as before, since the slices keep their C-V shape and
their gate swing. The band steps stay outside 1.0-1.4 % at tt (low) and
slow (high), as section 12 of doc/vco.rst shows they must.
vco_coverage_high falls by 28 MHz against attempt 1, because the larger
slice adds its least capacitance to the tank.

4 Loop checks
=============

Sizing 2b was carried through the loop's checks on commit b4707ed on
2026-12-23. The VCO's own benches held every row that they held before:

* ``signoff sim signoff/kisora.toml startup --corner C`` gave a loop gain of
  6.83, 4.95 and 9.19 at tt, slow and fast (startup_gain, at least 3 at
  slow), with a control-input load (vctrl_cap_pf) of 3.98 pF at tt and
  4.33 pF at slow.
* ``signoff sim signoff/kisora.toml vco_noise --corner C`` gave -114.84,
  -115.18 and -114.70 dBc/Hz at 1 MHz (vco_phase_noise) and a varactor
  margin of 11.96, 11.18 and 15.07 dB (vco_varactor_bias_noise, at least
  10). The tail-line margin stayed at 2.92, 5.96 and 1.84 dB.
* ``signoff run signoff/vco_caps.toml`` passed DRC, LVS, pex, caps_overlap
  (131.4, 104.0 and 173.8 %) and the bank_msb_off_tank fault.

``make tables`` (793 s) then measured the tables at the three corners and
chose the pump codes 2 2 2 3 3 3 3 4 4 4 4 5 5 5 5 6 for bands 0 to 15,
one step below the committed codes in most bands, because Kvco rose by a
fifth to a quarter. With those codes the tables' own loop figures give a least phase
margin of 55.10, 51.52 and 58.05 degrees at tt, slow and fast, against
57.96, 55.23 and 60.42 for the committed tables and codes. The same
computation with the committed control-input load (3.51 pF at slow in
place of 4.10 pF) gives 54.06 degrees at slow, so about 2.5 of the 3.7
degrees lost at slow come from the larger varactor's load on vctrl and the
rest from the steeper Kvco. The logic bench on the new tables (``signoff sim
signoff/kisora.toml logic``) failed one check of 762: in
sweep_fast_1p75_8000ps the search chose band 8, 1.79 counts from the
target, where band 9 lay 0.61 counts away. The model bench at tt that
followed read the pump codes after they had been restored, so its figures
do not count for this sizing.

The planted fault vco_quarter_nmos_pair was not checked on this bank. Its
band 15 lies 1.1 % higher at slow than before (3.359 GHz), which by the
scaling of section 12.2 of doc/vco.rst puts the faulted core near 3.01.

The change therefore does not land: it would lose phase_margin at slow and
the logic bench. It is kept on the tag ``attempt-vco-2`` (commit b4707ed),
and its tables are not committed. A larger varactor needs a loop filter
sized for the larger control-input load.
