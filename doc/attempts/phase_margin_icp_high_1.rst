.. ----------------------------------------------------------------------------
.. phase_margin_icp_high_1.rst  Margin at the high Icp end, attempt 1
.. ----------------------------------------------------------------------------

===================================
phase_margin_icp_high, attempt 1
===================================

1 Analysis
==========

The row asks for 55 degrees over every band and lock point from 0.5 V to
1.3 V with every code's Icp 5 % above the bench's own, at tt, slow and fast.
Its partner, bandwidth_low_icp_low, asks for a crossover of at least 2 MHz
with Icp 5 % below. Both are judged with the pump code of each band from
``rtl/pump_codes.svh``, which holds across corners.

The figures in this section are an offline calculation with
``kisora.tables`` and ``kisora.loop`` on the VCO tables and control-input
sweeps that the model bench wrote in the latest CI run of the main branch
(``build/signoff/kisora/spec/model/CORNER``), whose figures equal those of
the model bench at commit 5e18716. The control-input load is interpolated
between 0.5, 0.9 and 1.3 V as the bench does. On the committed codes the
calculation returns the CI figures to the printed digits (54.37 degrees at
slow, 57.07 at tt and 59.70 at fast), and so does the slow run of section
3 for the codes of this attempt.

1.1 Kvco inside a band
----------------------

Kvco over the landing zone is listed below for a few bands. The spread
inside a band is 1.70:1 at tt and 1.59:1 at slow and fast, and it is the
same for every band because the varactor term scales with the band code.

======  ================  ================  ================
Band    tt, MHz/V         slow, MHz/V       fast, MHz/V
======  ================  ================  ================
0       81-138            86-138            83-131
5       70-119            73-116            72-114
8       64-109            66-105            67-106
15      54-92             55-87             57-91
======  ================  ================  ================

1.2 Where the margin falls below 55 degrees
-------------------------------------------

The crossover is close to Icp R1 Kvco C1 / ((C1 + C2) 2 pi N), and Icp x R1
is held by the bias cell, so it follows Kvco and the code. The margin falls
as the crossover rises, because the detector's delay (T/2 + t_pfd, 4.46 ns
at slow) and the pole of R1 with C2 and the VCO's load take phase faster
than the zero returns it. With a Kvco of 100 MHz/V and the load at 0.9 V,
the margin reaches 55 degrees at the crossovers below.

======================  ==========  ==========  ==========
Filter                  tt, MHz     slow, MHz   fast, MHz
======================  ==========  ==========  ==========
As built (C1 56 units)  4.36        3.56        5.21
======================  ==========  ==========  ==========

At slow the usable window is therefore 2.0-3.56 MHz, a ratio of 1.78. The
rows need 1.59 (Kvco in a band) times 1.105 (the Icp spread both ways),
which is 1.76, before the corners are counted. The slow corner sets the top
of every band and tt or slow its bottom.

1.3 Pump current that holds each band
-------------------------------------

For each band the range of Icp that holds all six margin and bandwidth rows
at all three corners was found, in units of each corner's own code-3
current (the codes keep the same ratios at every corner, 12.4 % of code 3
apart). The ranges are listed below with the codes that fall inside them.

======  ==============  =========  ==========  ============
Band    Icp / Icp(3)    Width, %   Codes in    Committed
======  ==============  =========  ==========  ============
0       0.967-1.016     5.1        3           3
1       0.997-1.052     5.5        3           3
2       1.030-1.091     6.0        none        4
3       1.059-1.126     6.3        4           4
4       1.096-1.170     6.8        4           4
5       1.126-1.207     7.1        none        5
6       1.159-1.246     7.5        none        5
7       1.188-1.282     7.8        5           5
8       1.229-1.330     8.2        5           6
9       1.263-1.367     8.3        none        6
10      1.299-1.408     8.3        6           6
11      1.332-1.444     8.4        6           6
12      1.373-1.489     8.4        none        7
13      1.407-1.526     8.5        7           7
14      1.443-1.567     8.5        7           7
15      1.476-1.603     8.6        7           7
======  ==============  =========  ==========  ============

The ranges are 5-9 % wide, while neighbouring codes are 9-12 % apart, so
five bands have no code. Bands 5, 6, 9 and 12 miss by 0.1-0.2 %, and band 2
misses by 3 % either way (code 3 loses the 2 MHz floor at tt, code 4 the
margin at slow). No code table can hold both rows on the filter as built,
and finer pump steps would have to be under about 5 % apart to reach every
band. The committed table also gives band 8 code 6, because its rule did
not look at the ends of the Icp spread.

1.4 Filter
----------

The ranges widen when the margin holds to a higher crossover. R1 can't move
alone, because bias builds the pump reference from five copies of the R1
unit, and a lower R1 raises every code's current (code 7 is already
2.57 mA at fast). The drawn C2 could go, but it slows the step of vctrl in
a long pump pulse, and the settling run's model error depends on it. C1 can
grow at the cost of MIM area. It lowers the zero and leaves the crossover
almost where it was. The offline figures with the codes of this attempt
are listed below (C1 scaled from the measured value, everything else as
measured).

=============  ================  ===========  ===========  ============
C1 units       Margin = 55 deg   Bands with   pm_icp_high  bw_min_icp_low
               at slow, MHz      no code      slow, deg    worst, MHz
=============  ================  ===========  ===========  ============
56 (built)     3.56              5            54.37        1.995
70             3.69              0            55.10        2.000
84             3.77              0            55.57        2.004
98             3.83              0            55.91        2.005
112            3.87              0            56.16        2.007
56, no C2      3.84              0            55.78        2.008
=============  ================  ===========  ===========  ============

With C1 at 70 units or more every band has a code, and above about 84 units
the top of the low bands is set by the 4 MHz window at tt and fast rather
than by the margin. The floor then binds. Band 1 at code 3 keeps its
crossover only 0.2-0.4 % above 2 MHz at tt with Icp 5 % low, whatever C1 is,
because its least Kvco and code 3's current fix it.

C1 has a second limit outside the loop. The preset holds vctrl at vdd/2
through a switch during the trim and the band search, and C1 charges
through R1 behind it. With more C1 the logic bench picks a band one off in
a sweep case at 77 units and in two at 84 and 112 units (attempt 2).

2 Change
========

The rule that chooses the pump codes (``choose_codes`` in
``kisora/tables.py``) now requires a code to hold the margin and the
2-4 MHz window at every lock point of every table with Icp 5 % below and
above the table's own. Where no code holds there, the codes that hold at
nominal Icp are ranked by their distance from 2.83 MHz, so that the locked
phase_margin and bandwidth rows are never traded for the spread rows.
``python3 -m kisora.tables --no-run`` on the committed tables wrote
``rtl/pump_codes.svh`` with 3 3 4 4 4 5 5 5 5 6 6 6 6 7 7 7 for bands 0-15
(band 8 moved from 6 to 5 and band 12 from 7 to 6). The filter is as built.

3 Runs
======

``signoff sim signoff/kisora.toml model --corner slow`` at commit 4febb0c,
2026-12-23, gave the figures below. tt and fast were not run, since the row
failed at slow.

==========================  ==========
Figure                      slow
==========================  ==========
pm_deg                      55.30
bw_min_mhz                  2.092
bw_max_mhz                  3.530
pm_icp_low_deg              56.25
pm_icp_high_deg             54.37
bw_min_icp_low_mhz          1.995
bw_max_icp_high_mhz         3.680
lock_us                     24.61
==========================  ==========

4 Result
========

Missed. phase_margin_icp_high stays at 54.37 degrees (band 5 at code 5) and
bandwidth_low_icp_low falls to 1.995 MHz (band 12 at code 6), as the
calculation predicted. On the filter as built no code table can hold both.
