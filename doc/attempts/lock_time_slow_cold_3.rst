.. ----------------------------------------------------------------------------
.. lock_time_slow_cold_3.rst  Lock from reset, slow and cold, attempt 3
.. ----------------------------------------------------------------------------

==================================
lock_time_slow_cold, attempt 3
==================================

1 Change
========

As attempt 1, with the aim from band 7 up half a count above the target
(AIM_FAST = 1) in place of one count, so that the faster band is picked less
far from the target at tt.

2 Runs
======

pll_ctrl with the change ran in the logic bench's lock case in Icarus on
2026-12-24, on the same thirteen tables and 24 phases of each reference as
attempt 1, and then the logic bench (``python3 -m kisora.benches.logic``)
ran its 63 cases on the committed tables.

3 Outcome
=========

Lock from reset met 30 us at every case and phase run, the worst 26.44 us
(slow_passive) and 23.83 us at slow_cold. The listing of attempt 1 still
shows one pair of counts at slow_cold, band 7 read one count high and band 8
one count low, that picks band 8, whose frequency peaks 3.0 MHz above
4.000 GHz; none of the 24 phases ran gave it. The logic bench failed one
check: sweep_fast_1p0_0ps picked band 7, 2.65 counts above the target,
where band 8 lies 0.35 counts below it, more than one count further from the
aim than the band nearest the aim. Not kept.
