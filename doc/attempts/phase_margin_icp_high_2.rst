.. ----------------------------------------------------------------------------
.. phase_margin_icp_high_2.rst  Margin at the high Icp end, attempt 2
.. ----------------------------------------------------------------------------

===================================
phase_margin_icp_high, attempt 2
===================================

1 Change
========

C1 of ``lpf`` was doubled from 56 to 112 units of cap_mim_m3_1, each
29.6 x 29.6 um (198.3 pF at tt, 222.5 pF at slow, 175.3 pF at fast). R1
(res_high_po, W 1.41 um, L 15.40 um) and the drawn C2 (12.2 x 12.2 um) were
kept, so the bias cell's R1 replicas still match. The zero moves from
420 kHz to 210 kHz at tt, and the offline calculation of attempt 1 puts the
crossover where the margin reaches 55 degrees at slow at 3.87 MHz instead
of 3.56 MHz. The pump codes are those of attempt 1
(3 3 4 4 4 5 5 5 5 6 6 6 6 7 7 7). MIM area for C1 rises from about
0.05 mm2 to 0.10 mm2.

2 Runs
======

Slow was run first with ``signoff sim signoff/kisora.toml model --corner
slow`` at commit 8658cfd. ``make tables``, started at the same commit,
then ran the bench at tt, slow and fast, and its runs gave the figures
below, on 2026-12-23. Its tables name 808afd6, which adds only a record. The standalone slow run printed
the same figures. Every run exits 1 only because the jitter rows print no
value yet.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
C1, pF                      198.3       222.5       175.3
pm_deg                      60.68       57.22       64.42
bw_min_mhz                  2.108       2.109       2.169
bw_max_mhz                  3.762       3.565       3.710
pm_icp_low_deg              61.64       58.30       65.17
pm_icp_high_deg             59.73       56.16       63.67
bw_min_icp_low_mhz          2.007       2.010       2.065
bw_max_icp_high_mhz         3.929       3.717       3.882
lock_us                     24.87       24.61       25.13
Bench CPU, min              3.6         3.4         4.9
==========================  ==========  ==========  ==========

3 Result
========

Every margin and bandwidth row of the model bench holds at the three
corners, and phase_margin_icp_high is met with 56.16 degrees at slow
(band 5, 0.925 V). The figures agree with the offline calculation to the
printed digits. The floor is held with little room. The least crossover
with Icp 5 % low is 2.007 MHz at tt (band 1 at code 3).

The logic bench fails on the tables of this filter. ``make tables`` wrote
the VCO tables of these runs to ``tests/cases`` (commit ea6cf05, with the
codes of attempt 3), and ``signoff sim signoff/kisora.toml logic`` then
missed logic_bench with two failures in 761 checks (sweep_tt_1p75_8000ps
and sweep_slow_1p75_8000ps, band 8 chosen where 9 is nearest). In further
runs the bench passed with the tables of 808afd6 and the codes of
ea6cf05, passed with the CI run's tables and the codes of 7b1a4fe, and
failed in the same two cases with the tables of ea6cf05 and the codes of
7b1a4fe, so the pump codes play no part. The logic's filter model
precharges vctrl through the preset switch (10 kohm in the model) into R1
and C1. With C1 doubled the time constant is about 2.7 us at tt against a
preset wait of 128 clk_logic cycles (about 2.1 us), so vctrl has not
settled when the band search counts, and a target 1.75 band steps below
band 7 lands one band off.

The logic bench was run on the CI tables with C1 alone scaled, and the
codes of 7b1a4fe, to find the limit: 1.25 and 1.3125 times 56 units pass, 1.375 times fails one case and
1.5 times fails two. C1 at 112 units therefore needs a longer preset wait
or a stronger preset switch, neither of which is part of this change, and
the attempt does not land as it stands.
