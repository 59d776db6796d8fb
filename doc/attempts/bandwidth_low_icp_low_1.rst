.. ----------------------------------------------------------------------------
.. bandwidth_low_icp_low_1.rst  Crossover at the low Icp end, attempt 1
.. ----------------------------------------------------------------------------

====================================
bandwidth_low_icp_low, attempt 1
====================================

1 Change
========

The VCO's range was re-centred for 125 C and 1.89 V: the fixed capacitors
of vco_caps were removed and the coil went from 1.6 to 1.52 nH (commit
4684555). ``make tables`` on those cells wrote the tables and the pump
codes 2 2 3 3 3 4 4 4 5 5 5 5 6 6 6 6.

2 Runs
======

The figures below are from ``signoff sim signoff/kisora.toml model --corner
CORNER`` on 2026-12-24, on commit 4684555 with those tables and codes.

=====================  ======  ======  ======
Figure                 tt      slow    fast
=====================  ======  ======  ======
pm_deg                 57.85   55.17   60.34
bw_min_mhz             2.051   2.135   2.131
bw_max_mhz             3.760   3.552   3.722
pm_icp_low_deg         58.65   56.12   60.86
pm_icp_high_deg        57.05   54.23   59.79
bw_min_icp_low_mhz     1.955   2.037   2.033
bw_max_icp_high_mhz    3.926   3.702   3.892
=====================  ======  ======  ======

3 Outcome
=========

bandwidth_low_icp_low missed at tt (1.955 MHz in band 1, at vctrl 1.3 V).
The crossover and margin of each band and code, taken from the three tables
with ``kisora.loop.crossover`` as the code choice takes them, show that no
code holds band 1: code 2 gives 1.948 MHz with Icp 5 % low at tt, and code
3 gives 54.54 degrees at slow at nominal Icp, which fails phase_margin.
Band 1's gain spans 1.72:1 over the landing zone and the three corners,
wider than the pump code steps (11-14 %) leave inside the 2-4 MHz window
with the Icp spread. Not kept.
