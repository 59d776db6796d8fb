.. ----------------------------------------------------------------------------
.. lock_time_slow_cold_2.rst  Lock from reset, slow and cold, attempt 2
.. ----------------------------------------------------------------------------

==================================
lock_time_slow_cold, attempt 2
==================================

1 Change
========

The band pick was left as it is (the band nearer the target), and the lock
time-out came after two windows in place of four (LOCK_TRIES = 2), so that a
loop held near the top of band 8 steps to band 7 sooner.

2 Runs
======

pll_ctrl with the change ran in the logic bench's lock case in Icarus on
2026-12-24, on the same thirteen tables and 24 phases of each reference as
attempt 1. The logic bench itself was not run.

3 Outcome
=========

At slow_cold the search still picks band 8 at some phases of the 125 MHz
reference, and lock came at 30.92 us after the time-out and the step to
band 7: the first window, the time-out window, 128 cycles of preset, 64 of
settling and one more window add about 7.5 us to the 23.4 us of a lock in
the first window. Every other case locked as before, the longest in 26.44 us
(slow_passive). Not kept.
