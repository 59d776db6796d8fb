.. ----------------------------------------------------------------------------
.. pump_power_1.rst  Pump power, attempt 1
.. ----------------------------------------------------------------------------

=====================================
pump_power, attempt 1
=====================================

1 Change
========

The idle buffer's two input stages were run at half their tail current.
MTN went from 20/2 um (ten fingers) to 10/2 um (five fingers), and MTP from
20/1 um (two fingers) to 10/1 um (one finger), with their diodes unchanged,
so each stage and the mirrors it feeds carry half as much. The change was
made on a copy of the tree of commit ff4826e and was not committed.

2 Runs
======

The figures below were printed by ``signoff sim signoff/kisora.toml cpump
--corner tt --samples 0`` on that copy, on 2026-12-23, beside the same
bench on the unchanged tree.

========================  ===========  ==========  ==========
Figure                    ff4826e      Attempt 1   Limit
========================  ===========  ==========  ==========
power_mw                  4.488        4.150       1.5
swing_mv                  38.9         45.8        60
offset_mv                 7.6          10.1        25
mismatch_pct              1.55         1.55        5
swing_code0_mv            58.8         75.0
swing_code7_mv            73.9         91.2
========================  ===========  ==========  ==========

3 Result
========

Missed. The cut saves 0.34 mW at tt, but the buffer's transconductance
falls with its current, so the idle node follows vctrl less closely. The
swing grows by 7 mV at tt. The fast corner already reads 47.0 mV with the
full tail, so it would approach the 60 mV row, and the code 0 and code 7
swings grow by 16-17 mV. The change was not run at slow or fast and was
not kept.
