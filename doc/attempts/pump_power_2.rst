.. ----------------------------------------------------------------------------
.. pump_power_2.rst  Pump power, attempt 2
.. ----------------------------------------------------------------------------

=====================================
pump_power, attempt 2
=====================================

1 Change
========

The replica branch was cut to a third of a unit on both sides, at the same
current density as the units and the steering switches at code 3. MPR went
from 96/0.5 um (twelve fingers) to 32/0.5 um (four fingers), MNR from
54/2 um (27 fingers) to 18/2 um (nine fingers), MDR from 48/0.15 um to
16/0.15 um, and MSPR, MSNR and MCR from 8/0.15 um to 2.67/0.15 um. The
replica node's 3.5 pF was kept. The change was made on a copy of the tree
of commit ff4826e and was not committed.

2 Runs
======

The figures below were printed by ``signoff sim signoff/kisora.toml cpump
--corner CORNER --samples 0`` on that copy, on 2026-12-23, beside the same
bench on the unchanged tree (in parentheses).

========================  ================  ================  ================  ======
Figure                    tt                slow              fast              Limit
========================  ================  ================  ================  ======
power_mw                  4.271 (4.488)     3.403 (3.577)     5.444 (5.715)     1.5
mismatch_pct              1.53 (1.55)       4.25 (4.25)       2.28 (1.95)       5
swing_mv                  38.7 (38.9)       40.7 (40.8)       46.8 (47.0)       60
offset_mv                 7.6 (7.6)         8.1 (8.1)         9.0 (9.0)         25
mismatch_code7_pct        3.71 (3.71)       11.33 (11.31)     2.01 (1.58)
========================  ================  ================  ================  ======

3 Result
========

Missed. The cut saves 0.22 mW at tt with the pump's static rows unchanged
at tt and slow, and the mismatch at fast rises from 1.95 % to 2.28 %. The
replica loop's gain falls with the replica's transconductance, and its
phase margin is not measured by any bench (pending row
pump_replica_loop_margin), so the change was not carried into the pump,
icp, model and loop benches and was not kept. At 4.27 mW the row would
still be missed by a wide margin, because the pump current alone draws
2.60 mW.
