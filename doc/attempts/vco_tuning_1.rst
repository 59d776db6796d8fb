.. ----------------------------------------------------------------------------
.. vco_tuning_1.rst  VCO tuning budget, attempt 1
.. ----------------------------------------------------------------------------

=====================================
VCO tuning budget, attempt 1
=====================================

1 Change
========

The bank was re-centred and its steps equalised (commit 0ade7ba).

* The fixed capacitors CPA and CPB (cap_mim_m3_1, 6.8 um square, tank to
  vss) were removed from the schematic and the drawing, with the vss line
  that fed them.
* The unit of bit 0 went from 5.45 um to 5.62 um square, bit 1 to 5.54 um
  and bit 2 to 5.47 um. Bit 3 keeps 5.45 um.

The drawn cell's wiring raises the fixed capacitance, so every band was
about 4 % low. The off plates of the lower bits also carry more wiring
and junction capacitance per unit, so on the drawn cell the bit weights
were 1 : 2.08 : 4.28 : 8.64 of the LSB (caps bench at tt), and the code
steps at the bit-2 and MSB carries were 19 % and 27 % larger than the
LSB's own. The unit sides were chosen on the caps bench at tt (14 s a run)
to bring the weights to 1 : 2.02 : 4.02 : 8.04.

2 Runs
======

The vco bench ran with ``signoff sim signoff/kisora.toml vco --corner tt``
and ``--corner slow`` at commit 0ade7ba on 2026-12-23, 277 s and 283 s of
wall time. The fast corner was not run. The caps bench ran with ``signoff
sim signoff/vco_caps.toml caps --corner C`` at every corner on the same
drawing.

The figures before the change are those of the sign-off run of commit
61f616d (benches of the CI configuration), whose VCO sources are the same
as at the base of this work (commit 7b1a4fe). Locked rows come from the CI
run of commit d45ca9c, the source of the README table, on the same sources.
A dash marks a figure that those runs do not state.

The vco bench's figures are listed below.

======================  ========  ========  ========  ========  ==============
Figure                  tt        tt        slow      slow      Limit
                        before    after     before    after
======================  ========  ========  ========  ========  ==============
f_low_ghz               3.423     3.481     3.323     3.385     <= 3.90
f_high_ghz              4.105     4.217     4.067     4.194     >= 4.05
overlap_pct             49.42     55.42     41.96     49.10     >= 20
band_step_min_pct       0.840     0.935     0.938     1.047     >= 1.0
band_step_max_pct       1.288     1.308     1.461     1.510     <= 1.4
span_steps_min          1.97      2.24      1.73      1.96      >= 2.5 tt, 2.1
kvco_min_mhz_v          83.6      87.8      77.7      82.2      >= 80
kvco_max_mhz_v          \-        133.2     \-        134.1     <= 160
kvco_spread_max_pct     17.8      17.3      27.2      27.0      <= 25
kvco_peak_v_min/max     \-        0.85      \-        0.85      0.5-1.3
amp_min_v               \-        1.589     \-        1.449     >= 1.1
device_v_max            2.098     2.102     1.967     1.973     <= 1.95
======================  ========  ========  ========  ========  ==============

The caps bench's figures on the drawn cell alone are listed below.

===========  =========  =====  =====  =====
Figure       tt before  tt     slow   fast
===========  =========  =====  =====  =====
overlap_pct  68.6       97.2   73.6   132.0
c_min_ff     267.5      215.8  225.8  205.8
c_max_ff     710.1      663.1  736.5  596.5
step_min_ff  24.0       25.8   30.0   22.0
step_max_ff  31.3       26.8   31.0   23.1
===========  =========  =====  =====  =====

LVS of this drawing passed. Its DRC did not: the kit's generator spaces the
units of an array at their side plus 3.06 um, while the script still placed
the bottom-plate metal3 and the via4 cuts on the 5.45 um pitch, which left
metal3 slivers (m3.3cd, met3.2, met3.3d). The DRC and LVS run of
``signoff run signoff/vco_caps.toml --only drc,lvs`` on the first drawing of
attempt 2, which keeps this bank, found them, and attempt 2 draws the arrays
on the generator's pitch.

3 Result
========

vco_kvco_low is met at tt and slow. The step at tt now runs from 0.935 % to
1.308 %, and the ratio of the largest to the smallest step (1.40 at tt, 1.44
at slow) is that of an equal-capacitance bank alone, as doc/vco.rst section
12 derives. vco_band_step_low is met at slow and missed at tt, and
vco_band_step_high is met at tt and missed at slow by more than before
(1.510 %), because the re-centring raises every step. vco_coverage_high
rises by 112 MHz to 4.217 GHz. The span rises to 2.24 steps at tt, which
meets vco_band_span there but not at slow (1.96). The device voltage is
unchanged. Attempt 2 builds on this bank.

The loop's checks were not run on this bank alone, and it is kept on the
tag ``attempt-vco-1`` (commit 0ade7ba). Band 15 at vctrl 0.4 V lies 1.9 %
higher at slow than before (3.385 GHz against 3.323 GHz), so by the scaling
of section 12.2 of doc/vco.rst the planted fault vco_quarter_nmos_pair
would give a start-up loop gain near 3.06 and pass startup_gain. This was
not simulated.
