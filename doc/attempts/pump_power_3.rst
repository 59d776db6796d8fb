.. ----------------------------------------------------------------------------
.. pump_power_3.rst  Pump power, attempt 3
.. ----------------------------------------------------------------------------

=====================================
pump_power, attempt 3
=====================================

1 Change
========

The class-AB output stage's rest current was halved by doubling the gate
bias diodes that set it. MQP0 went from 30/0.15 um (three fingers) to
60/0.15 um (six fingers), and MQN1 from 9/0.15 um to 18/0.15 um (two
fingers), so MPO and MNO rest at about half their former current. The
change was made on a copy of the tree of commit ff4826e and was not
committed.

2 Runs
======

The figures below were printed by ``signoff sim signoff/kisora.toml cpump
--corner tt --samples 0`` on that copy, on 2026-12-23, beside the same
bench on the unchanged tree.

========================  ===========  ==========  ==========
Figure                    ff4826e      Attempt 3   Limit
========================  ===========  ==========  ==========
power_mw                  4.488        4.410       1.5
swing_mv                  38.9         43.7        60
offset_mv                 7.6          7.9         25
mismatch_pct              1.55         1.55        5
swing_code0_mv            58.8         53.0
swing_code7_mv            73.9         79.7
========================  ===========  ==========  ==========

3 Result
========

Missed. The output stage rests at 142 uA (0.26 mW) at tt, so halving it
saves only 0.08 mW once the gate bias is counted, while the lower output transconductance
raises the idle swing by 5 mV at tt. The change was not run at slow or fast
and was not kept.
