.. ----------------------------------------------------------------------------
.. phase_margin_icp_high_3.rst  Margin at the high Icp end, attempt 3
.. ----------------------------------------------------------------------------

===================================
phase_margin_icp_high, attempt 3
===================================

1 Change
========

The filter is that of attempt 2 (C1 at 112 units). The VCO and pump tables
and the pump codes are those that ``make tables`` wrote from the runs of
attempt 2, committed as ea6cf05. The rule of attempt 1 moved band 12 from
code 6 back to 7, so the codes are 3 3 4 4 4 5 5 5 5 6 6 6 7 7 7 7.

2 Runs
======

The figures below are from ``signoff sim signoff/kisora.toml model --corner
CORNER`` at commit ea6cf05 on 2026-12-23, run at slow, tt and fast in that
order. The tt and fast runs started while the change of ``choose_codes``
later committed as 0fa0476 was in the worktree. The bench does not call
that function, so it does not alter these figures.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
pm_deg                      60.68       57.22       64.25
Where (band, vctrl)         5, 0.85 V   5, 0.925 V  12, 0.825 V
bw_min_mhz                  2.108       2.135       2.169
bw_max_mhz                  3.762       3.565       3.749
pm_icp_low_deg              61.64       58.30       65.01
pm_icp_high_deg             59.73       56.16       63.49
bw_min_icp_low_mhz          2.007       2.035       2.065
bw_max_icp_high_mhz         3.929       3.717       3.922
lock_us                     24.87       24.61       25.13
==========================  ==========  ==========  ==========

3 Result
========

Every margin and bandwidth row of the model bench holds at the three
corners, with phase_margin_icp_high at 56.16 degrees at slow. Code 7 for
band 12 lifts the floor at slow from 2.010 to 2.035 MHz and costs 0.17
degrees at fast. The floor at tt (2.007 MHz, band 1 at code 3) does not
change.

The logic bench fails on these tables as it did in attempt 2 (logic_bench
misses 2 of 761 checks, band choice in sweep_tt_1p75_8000ps and
sweep_slow_1p75_8000ps), because the preset of vctrl through R1 into the
doubled C1 outlasts the 128-cycle wait. The attempt meets the row but does
not land without a change to the preset outside the filter.
