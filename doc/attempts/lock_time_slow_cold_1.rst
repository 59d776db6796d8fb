.. ----------------------------------------------------------------------------
.. lock_time_slow_cold_1.rst  Lock from reset, slow and cold, attempt 1
.. ----------------------------------------------------------------------------

==================================
lock_time_slow_cold, attempt 1
==================================

1 Change
========

The band pick of pll_ctrl aimed off the target instead of taking the band
nearer it. The two fine windows measured the bracketing pair as before, and
each count was compared with 256 plus an aim, in half counts: one count
above the target (AIM_FAST = 2) where the pair's lower band was 7 or higher,
half a count below it (AIM_SLOW = -1) below band 7. A tie kept the lower
code, and the chosen band's distance from the aim was held to CAL_LIMIT.
The bench's search monitor and its band choice check followed the same aim.

The reason: a target that falls in band 7 or above means the bank runs
fast, as it does at -40 C and 1.71 V, where every band's frequency peaks
near vctrl 1.3 V, so vctrl should settle below the preset. A target below
band 7 means the bank runs slow, as at 125 C and 1.89 V, where the curves
flatten towards 0.4 V. The threshold and aims were chosen by listing, for
the two references, the bands that each pick could end on with every count
read one count either way and the search's last coarse window either way,
on the thirteen tables below.

2 Runs
======

pll_ctrl with the change ran in the logic bench's lock case in Icarus
(``kisora.logic.run_case``) on 2026-12-24, with each reference started at
24 phases of its period, on the VCO and pump tables that the model bench
wrote at the ten crossings (``make crossings BENCHES=model``, the model
bench of the commit that adds the row lock_time_slow_cold) and on the
committed tt, slow and fast tables. The worst lock from reset of each case:

==================  ========  ================  ========
Case                Lock, us  Case              Lock, us
==================  ========  ================  ========
tt                  25.14     slow_hot_high     24.09
slow                24.61     slow_passive      26.44
fast                25.40     fast_hot_low      25.92
fast_cold_low       25.66     fast_hot_high_cap 23.83
fast_hot_high       24.87     typical_hot_high  24.87
typical_cold_low    24.09     slow_cold         23.83
fast_passive        23.83
==================  ========  ================  ========

The logic bench (``python3 -m kisora.benches.logic``) on the committed
tables then ran its 63 cases.

3 Outcome
=========

Lock from reset met 30 us at every case and phase run. The logic bench
failed one check: sweep_tt_1p0_0ps locked in band 7, 3.0 counts above the
target, with vctrl at 0.460 V, outside the landing zone of 0.5-1.3 V. At tt
a band step is about 3.4 counts, and with the aim one count above the target
and each count read up to one count off, the faster band can be picked up
to about 3.7 counts above the target, which puts vctrl near 0.4 V. Not kept.
