.. ----------------------------------------------------------------------------
.. phase_margin_icp_high_4.rst  Margin at the high Icp end, attempt 4
.. ----------------------------------------------------------------------------

===================================
phase_margin_icp_high, attempt 4
===================================

1 Change
========

C1 of ``lpf`` is 70 units of cap_mim_m3_1, each 29.6 x 29.6 um (123.9 pF at
tt, 139.0 pF at slow, 109.6 pF at fast), below the largest C1 at which
the logic bench was seen to pass. R1 (res_high_po, W 1.41 um, L 15.40 um)
and the drawn C2 (12.2 x 12.2 um) are unchanged. The logic bench was run on
the CI run's tables with C1 alone scaled, and it passed at 70 and 73.5
units and failed at 77 units (attempt 2 gives the cause). The offline
calculation of attempt 1 gave 55.10 degrees at slow for 70 units.

At 70 units the choice rule of attempt 1 gave band 1 code 4, which takes the
margin at slow to 54.4 degrees. Band 1 at code 3 misses the floor at tt by
0.15 % in the rule, which takes the control-input load at 0.9 V, and holds
it on the bench, which interpolates the load. ``choose_codes`` in
``kisora/tables.py`` was therefore changed again (commit 0fa0476). Where no
code holds at the ends of the spread, the code that misses least is kept,
and a margin shortfall is counted as crossover at 19 degrees a neper, the
margin's slope near 55 degrees at slow. ``make tables`` at commit e35d928
ran the bench at the three corners and wrote the tables and the codes
3 3 4 4 4 5 5 5 6 6 6 6 7 7 7 7, committed as 6fdf338.

2 Runs
======

The figures below are from ``signoff sim signoff/kisora.toml model --corner
CORNER`` at commit 6fdf338 on 2026-12-23, run at slow, tt and fast in that
order. The ``make tables`` runs at e35d928 held the codes of attempt 3 and
gave the same figures within 0.15 degrees and 0.03 MHz, with
pm_icp_high_deg at 58.23, 55.10 and 61.27 degrees.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
C1, pF                      123.9       139.0       109.6
pm_deg                      58.94       56.08       61.83
Where (band, vctrl)         8, 0.85 V   5, 0.925 V  8, 0.80 V
bw_min_mhz                  2.104       2.123       2.175
bw_max_mhz                  3.766       3.543       3.747
f3db_min_mhz, f3db_max_mhz  3.18-6.59   3.42-6.23   3.22-6.36
pm_icp_low_deg              59.80       57.08       62.45
pm_icp_high_deg             58.08       55.10       61.20
bw_min_icp_low_mhz          2.004       2.025       2.073
bw_max_icp_high_mhz         3.933       3.694       3.920
lock_us                     24.87       24.61       25.13
==========================  ==========  ==========  ==========

``signoff sim signoff/kisora.toml logic`` at 6fdf338 met logic_bench
(0 failures in 761 checks) and logic_reset. The planted filter fault
(``tests/faults/lpf_r1_quarter.patch``) was applied to a copy of 6fdf338,
and ``signoff sim signoff/kisora.toml model --corner tt`` there measured
R1 at 1.165 kohm and printed pm_deg = 37.92 degrees and bw_min_mhz =
0.973, so phase_margin fails as it must. The fault was not run at slow or
fast.

3 Result
========

Met. Every margin and bandwidth row of the model bench holds at tt, slow
and fast, and phase_margin_icp_high is 55.10 degrees at slow (band 5 at
0.925 V). The room is small. The margin row has 0.10 degrees, and the floor
at tt has 0.2 % (2.004 MHz, band 1 at code 3). A re-measured pump or a new
VCO table can take either away, so both rows must be run again after such a
change. Attempts 2 and 3 show 56.16 degrees with C1 at 112 units, which
needs the preset of vctrl to settle C1 before the band search. That takes a
longer preset wait in the logic or a stronger preset switch in the pump.

The loop bench was run with the new C1 at tt, slow and fast (``signoff
sim signoff/kisora.toml loop --corner CORNER`` at commits f6f1837, 47845ab
and f1069a1, the same design as 6fdf338). Its figures are listed below
beside those of the latest CI run on main with C1 at 56 units, with the
number of C1 units in each heading. Every row the CI run judges held. The
power row is judged at tt only, and the 37.44 mW that the fast run prints
comes from the supply currents, which C1 does not change.

=================  ==========  ==========  ==========  ==========  ==========  ==========
Figure             tt, 70      tt, 56      slow, 70    slow, 56    fast, 70    fast, 56
=================  ==========  ==========  ==========  ==========  ==========  ==========
settled_ps         2.52        1.74        2.53        2.32        1.57        0.83
count_error        0           0           0           0           0           0
correction_ratio   0.966       0.966       0.934       0.933       0.903       0.902
model_error_pct    6.95        6.45        6.14        5.55        7.51        7.23
drift_ps           0.63        0.76        1.39        1.41        1.17        1.26
static_error_ps    -35.9       -33.4       -60.5       -57.9       -33.5       -31.9
power_mw           32.29       32.29       28.75       none        37.44       none
=================  ==========  ==========  ==========  ==========  ==========  ==========

The pump benches and the bias bench were not run with the new C1. The
pump_preset row, already missed, will read higher, because C1 follows the
preset through R1 and R1 C1 grows from 0.38-0.51 us to 0.47-0.64 us.

Outcome on the merged design
----------------------------

The change was applied to the filter with its preset switch across R1 and
C2 at 12.0 um, on the bias cell with ib_clk and the output buffer biased
from it. ``make tables`` on that design (2026-12-23) gave
phase_margin_icp_high at 58.09, 55.08 and 61.2 degrees at tt, slow and
fast, and bandwidth_low_icp_low at 2.006 MHz at tt and 2.030 MHz at slow,
so the row was met by 0.08 degrees. ``signoff sim signoff/kisora.toml
cpump --corner slow --samples 0`` on the same design gave pump_preset at
16.98 mV against 10 mV (5.29 mV with 56 units), because the preset switch
charges C1 through the preset divider, whose time constant grows with C1.
The change trades one row for the other, with a margin of 0.08 degrees, so
it was not kept. C1 stays at 56 units, and the tables and pump codes stay
as committed.
