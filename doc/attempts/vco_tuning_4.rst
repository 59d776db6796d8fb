.. ----------------------------------------------------------------------------
.. vco_tuning_4.rst  VCO tuning budget, attempt 4
.. ----------------------------------------------------------------------------

=====================================
VCO tuning budget, attempt 4
=====================================

1 Change
========

The Kvco spread at slow comes from the 0.5-0.65 V segment, which lies 27 %
under the band's mean because the regular-threshold C-V step moves up at ss
and 125 C. On the bank and sizes of commit 7b1a4fe, each regular-threshold
slice (72 um, 14 fingers of 5.143 um) was split into two devices on the same
gate node, coupling capacitor and gate resistor (commit 32205a7):

* MVA3 and MVB3, pfet_01v8_hvt, 51.43 um in 10 fingers of 5.143 um;
* MVA1 and MVB1, pfet_01v8, 20.57 um in 4 fingers of 5.143 um.

The high-threshold part steps at a lower vctrl, so the slice's capacitance
swing spreads towards the low end of the landing zone. The total width, the
coupling capacitors and the bank are unchanged, so the tank's capacitance
and the load on vctrl stay as they were. The two devices stand side by side
with their n-wells joined by a drawn bridge (nwell.2a). A first split with
the shares reversed (10 regular and 4 high-threshold fingers) moved the
caps bench's slope at 0.525 V by 2 % only at slow and was not run on the
vco bench.

2 Runs
======

The vco bench ran with ``signoff sim signoff/kisora.toml vco --corner C`` at
tt, slow and fast on commit 32205a7 on 2026-12-23. DRC and LVS passed
(``signoff run signoff/vco_caps.toml --only drc,lvs``). The figures before
the change are those of section 2 of attempt 1.

The vco bench's figures are listed below.

===================  =========  =====  ===========  =====  ===========  =====  ==============
Figure               tt before  tt     slow before  slow   fast before  fast   Limit
===================  =========  =====  ===========  =====  ===========  =====  ==============
f_low_ghz            3.423      3.425  3.323        3.325  3.497        3.498  <= 3.90
f_high_ghz           4.105      4.103  4.067        4.067  4.113        4.111  >= 4.05
overlap_pct          49.42      47.71  41.96        40.46  54.66        53.31  >= 20
band_step_min_pct    0.840      0.839  0.938        0.939  0.744        0.744  >= 1.0
band_step_max_pct    1.288      1.291  1.461        1.467  \-           1.124  <= 1.4
span_steps_min       1.97       1.90   1.73         1.68   2.20         2.14   >= 2.5 tt, 2.1
kvco_min_mhz_v       83.6       81.5   77.7         76.9   83.7         81.7   >= 80
kvco_max_mhz_v       \-         120.1  \-           120.8  \-           115.5  <= 160
kvco_spread_max_pct  17.8       24.6   27.2         19.9   16.5         21.0   <= 25
kvco_peak_v_min/max  \-         0.85   \-           0.85   \-           0.85   0.5-1.3
amp_min_v            \-         1.580  \-           1.440  \-           1.714  >= 1.1
device_v_max         2.098      2.098  1.967        1.968  2.226        2.226  <= 1.95
===================  =========  =====  ===========  =====  ===========  =====  ==============

3 Result
========

vco_kvco_flatness is met at every corner, with 24.6 %, 19.9 % and 21.0 % at
tt, slow and fast. The spread now comes from the 1.15-1.3 V segment at tt,
which the lower step leaves 24 % under band 15's mean, while at slow the
low end is lifted. Every other row keeps its state. The frequencies move by
0.1 % or less, so range_low, range_high and the band-15 frequency on which
startup_gain's planted fault depends are as before. The span falls by 3 %
(1.68 steps at slow), the least Kvco by 1-2 % (76.9 MHz/V at slow) and the
overlap by 1.5 points, all three in rows that were missed or kept their
margin before.

4 Loop checks
=============

The change was carried through the loop's checks on commit 32205a7 on
2026-12-23.

* ``signoff sim signoff/kisora.toml startup --corner C`` gave a loop gain of
  6.76, 4.91 and 9.11 at tt, slow and fast, with a control-input load of
  3.39 pF at tt and 3.70 pF at slow. The patch of vco_quarter_nmos_pair,
  applied to a copy of the project with this cell, gave 2.855 at slow with
  the same bench, so the fault is still caught.
* ``signoff sim signoff/kisora.toml vco_noise --corner C`` gave -115.08,
  -115.56 and -115.20 dBc/Hz (vco_phase_noise) and a varactor margin of
  13.74, 11.75 and 15.07 dB (vco_varactor_bias_noise).
* ``signoff run signoff/vco_caps.toml`` passed DRC, LVS, pex, caps_overlap
  (62.2, 44.5 and 91.5 %) and the bank_msb_off_tank fault.
* ``make tables`` (733 s) chose the pump codes 4 5 5 5 5 6 6 6 7 7 7 7 7 7 7 7
  for bands 0 to 15, against 3 3 4 4 4 5 5 5 6 6 6 6 7 7 7 7 committed,
  because the gain near 1.3 V falls at tt. With them the tables' own loop
  figures give a crossover of 1.79-4.08 MHz at tt and a least margin of
  53.05 degrees at slow.
* ``signoff sim signoff/kisora.toml logic`` on the new tables passed (761
  checks, no failure).
* ``signoff sim signoff/kisora.toml model --corner tt`` on the new tables
  and codes gave phase_margin 56.35 degrees, bandwidth_low 1.794 MHz,
  bandwidth_high 4.071 MHz, bandwidth_low_icp_low 1.710 MHz and
  bandwidth_high_icp_high 4.248 MHz, so four bandwidth rows that were met
  before are missed. The model bench was not run at slow and fast on the
  new codes.

The change therefore does not land. The flatness row bounds each segment's
departure from the band's mean, while the loop's window needs a small ratio
of the largest to the least gain across the landing zone, and at tt the
split widened that ratio while meeting the row. It is kept on the tag
``attempt-vco-4`` (commit 32205a7), and its tables are not committed.
