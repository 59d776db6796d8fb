.. ----------------------------------------------------------------------------
.. bandwidth_low_icp_low_3.rst  Crossover at the low Icp end, attempt 3
.. ----------------------------------------------------------------------------

====================================
bandwidth_low_icp_low, attempt 3
====================================

1 Change
========

The varactor slices of attempt 2 with coupling capacitors of 21.57 and
8.92 um square (12 % less area than before), which lowers the
control-input load to 3.27 pF at slow, and the coil at 1.535 nH, so that
vco_coverage_low holds at tt (commit e944d05). ``make tables`` on those
cells wrote the codes 3 3 3 4 4 4 4 5 5 5 6 6 6 6 7 7 (commit of the tables
after e944d05). These are the committed cells and codes.

2 Runs
======

The figures below are from the sign-off run ``signoff run
signoff/kisora.toml`` on 2026-12-24 on the committed cells and tables.

=====================  ======  ======  ======
Figure                 tt      slow    fast
=====================  ======  ======  ======
pm_deg                 59.55   57.20   61.61
bw_min_mhz             2.131   2.095   2.221
bw_max_mhz             3.804   3.586   3.804
pm_icp_low_deg         60.31   58.11   62.10
pm_icp_high_deg        58.79   56.29   61.09
bw_min_icp_low_mhz     2.031   1.997   2.118
bw_max_icp_high_mhz    3.976   3.742   3.980
=====================  ======  ======  ======

3 Outcome
=========

bandwidth_low_icp_low misses at slow by 0.13 % (1.997 MHz in band 13),
while phase_margin_icp_high, missed before at 54.35 degrees, is met at
every corner. Band 13 at code 7 would give 4.044 MHz at fast with Icp 5 %
high, which fails bandwidth_high_icp_high, so the code choice cannot move
the miss. Kept, because the locked rows gain about 2 degrees of margin at
slow and the miss is the smallest of the three attempts. Holding the spread
in every band needs pump code steps finer than 11-14 % or a gain that
varies less than 1.7:1 inside a band (loop_bandwidth_budget).
