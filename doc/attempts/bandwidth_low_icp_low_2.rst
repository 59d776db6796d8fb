.. ----------------------------------------------------------------------------
.. bandwidth_low_icp_low_2.rst  Crossover at the low Icp end, attempt 2
.. ----------------------------------------------------------------------------

====================================
bandwidth_low_icp_low, attempt 2
====================================

1 Change
========

On the cells of attempt 1, the regular-threshold varactor slice was cut from
14 to 13 fingers (66.9 um), the low-threshold slice from 13 to 12 um and the
coupling capacitors to 22.25 and 9.2 um square, which lowers Kvco by about
7 % and the control-input load from 3.70 to 3.44 pF. Two coils were run,
1.52 nH and 1.53 nH. The cells were edited in copies of the extracted
netlist for these runs and were not committed.

2 Runs
======

``python3 -m kisora.tables`` ran the model bench at tt, slow and fast for
each coil on 2026-12-24 and chose the codes 3 3 3 4 4 4 4 5 5 5 5 6 6 6 7 7
(1.52 nH) and 3 3 3 4 4 4 4 5 5 5 6 6 6 6 7 7 (1.53 nH). The least margin at
nominal Icp was 56.10 and 56.18 degrees at slow. The crossover with Icp 5 %
low and high, over every band, landing point and corner, was taken from the
tables with ``kisora.loop.crossover``.

=============================  ===========  ===========
Figure                         1.52 nH      1.53 nH
=============================  ===========  ===========
Least crossover, Icp 5 % low   1.984 MHz    1.997 MHz
Highest crossover, Icp 5 % hi  4.018 MHz    4.009 MHz
Least margin, Icp 5 % high     55.17 deg    55.26 deg
=============================  ===========  ===========

3 Outcome
=========

At 1.53 nH band 10 has no code that holds both ends of the spread: code 5
gives 1.98 MHz with Icp 5 % low and code 6 gives 4.009 MHz with Icp 5 %
high. At 1.52 nH bands 10 and 14 miss likewise. Scaling every band's gain
by one factor from 0.95 to 1.05 in steps of 0.01, with the codes chosen
again, held both ends in every band only at 0.96, with 0.1 % to spare.
Not kept.
