.. ----------------------------------------------------------------------------
.. vco_tuning_3.rst  VCO tuning budget, attempt 3
.. ----------------------------------------------------------------------------

=====================================
VCO tuning budget, attempt 3
=====================================

1 Change
========

The span was widened by a smaller band step instead of a larger varactor,
because the larger varactor of attempt 2 loaded vctrl and cost the loop its
phase margin at slow. On commit 76919a8 the varactors and coupling
capacitors are back at their first sizes (72 um and 13 um slices, 23.1 um
and 9.6 um coupling capacitors), and every bank unit of attempt 1 is scaled
by about 0.94 in side, with the lower bits set again on the caps bench at
tt for equal steps.

======  ==================  ==================  ==================
Bit     Before (7b1a4fe)    Attempt 1           Attempt 3
======  ==================  ==================  ==================
0       5.45 um             5.62 um             5.27 um
1       5.45 um             5.54 um             5.19 um
2       5.45 um             5.47 um             5.13 um
3       5.45 um             5.45 um             5.11 um
======  ==================  ==================  ==================

The fixed capacitors stay removed, as in attempt 1. The caps bench at tt
gave steps of 22.1-23.2 fF (25.8-26.8 fF in attempt 1) and bit weights of
1 : 2.01 : 4.03 : 8.07.

2 Runs
======

The vco bench ran with ``signoff sim signoff/kisora.toml vco --corner C`` at
tt, slow and fast on commit 76919a8 on 2026-12-23. DRC and LVS passed
(``signoff run signoff/vco_caps.toml --only drc,lvs``). The figures before
the change are those of section 2 of attempt 1.

The vco bench's figures are listed below.

===================  =========  =====  ===========  =====  ===========  =====  ==============
Figure               tt before  tt     slow before  slow   fast before  fast   Limit
===================  =========  =====  ===========  =====  ===========  =====  ==============
f_low_ghz            3.423      3.570  3.323        3.472  3.497        3.640  <= 3.90
f_high_ghz           4.105      4.244  4.067        4.212  4.113        4.245  >= 4.05
overlap_pct          49.42      62.60  41.96        56.44  54.66        66.93  >= 20
band_step_min_pct    0.840      0.835  0.938        0.938  0.744        0.739  >= 1.0
band_step_max_pct    1.288      1.125  1.461        1.306  \-           0.969  <= 1.4
span_steps_min       1.97       2.65   1.73         2.29   2.20         3.00   >= 2.5 tt, 2.1
kvco_min_mhz_v       83.6       95.2   77.7         88.6   83.7         96.0   >= 80
kvco_max_mhz_v       \-         137.0  \-           136.1  \-           132.5  <= 160
kvco_spread_max_pct  17.8       18.3   27.2         26.2   16.5         17.7   <= 25
kvco_peak_v_min/max  \-         0.85   \-           0.85   \-           0.85   0.5-1.3
amp_min_v            \-         1.577  \-           1.449  \-           1.696  >= 1.1
device_v_max         2.098      2.103  1.967        1.973  2.226        2.231  <= 1.95
===================  =========  =====  ===========  =====  ===========  =====  ==============

3 Result
========

On the vco bench this bank meets vco_band_step_high (1.306 % at slow, its
worst corner), vco_band_span_typical (2.65 at tt), vco_band_span (2.29 at
slow) and vco_kvco_low (88.6 MHz/V at slow) at every corner, without the
larger varactor and its load on vctrl. vco_coverage_high reaches 4.244 GHz
at tt, the best of the attempts. The smallest step falls to 0.835 % at tt,
and vco_coverage_low, which is judged at tt only, reads 3.640 GHz at fast.
The Kvco spread at slow falls from 27.2 % to 26.2 %. The trim stops one
code lower at every corner (11, 12 and 10 at tt, slow and fast), because
the tank's smaller capacitance raises its impedance and amplitude.

4 Loop checks
=============

``signoff sim signoff/kisora.toml startup --corner C`` gave a loop gain of
7.32, 5.35 and 9.78 at tt, slow and fast, and a control-input load of 3.39
pF at tt and 3.70 pF at slow. ``signoff sim signoff/kisora.toml vco_noise
--corner tt`` gave -114.0 dBc/Hz (vco_phase_noise), a varactor margin of
14.1 dB and a tail-line margin of 1.79 dB.

The planted fault vco_quarter_nmos_pair was then checked outside signoff's
fault run: the fault's patch was applied to a copy of the project with this
bank, and the startup bench run there at slow (``signoff sim signoff/kisora.toml startup
--corner slow``). The faulted core gave a loop gain of 3.13 at 3.778 GHz,
which passes startup_gain (at least 3), so the fault is no longer caught.
The faulted core gave 2.944 on commit b6a953e. Band 15 at vctrl 0.4 V lies
4.5 % higher at slow on this bank, and the tank's parallel resistance grows
about as the square of the frequency.

The change therefore does not land, and the other checks (vco_noise at slow
and fast, the vco_caps configuration, ``make tables``, the logic bench and
the model bench) were stopped or not run. It is kept on the tag
``attempt-vco-3`` (commit 76919a8). A re-centred or smaller bank can land
only once the planted fault fails startup_gain by other means, since the
design may not be weakened to catch it.
