.. ----------------------------------------------------------------------------
.. pump_preset_1.rst  Pump preset, attempt 1
.. ----------------------------------------------------------------------------

=====================================
pump_preset, attempt 1
=====================================

1 Change
========

Before this change the preset drove vctrl alone, and C1 followed through
R1. R1 C1 is 0.38-0.51 us over the corners, so vctrl was still 20.6 mV
(tt) and 41.9 mV (slow) from vdd/2 after 2 us.

An NMOS switch (MB, nfet_01v8 W 16 um, L 0.15 um, two fingers) was added
across R1 inside ``lpf``, with its gate on a new ``preset`` pin. In preset
it joins C1's top plate to vctrl, so the pump's preset divider charges C1
directly. Out of preset its gate is at vss and both of its terminals sit
at the loop's own voltages. The drain-source voltage is then the ripple
across R1, so it adds only junction leakage and about 11 fF to C2. Every
deck that instances ``lpf`` connects the pin to the pump's preset net, or
to ground where the filter is measured alone.

2 Runs
======

The figures below were printed by ``signoff sim signoff/kisora.toml cpump
--corner CORNER --samples 0`` on the tree of commit ff4826e, on
2026-12-23. The limit is 10 mV at 2 us.

========================  ======  ======  ======
Figure                    tt      slow    fast
========================  ======  ======  ======
preset_1us_mv             33.16   70.65   9.75
preset_2us_mv             0.32    5.29    1.35
c2_pf                     0.317   0.360   0.278
icp_r1_v                  5.540   5.517   5.540
power_mw                  4.488   3.577   5.715
========================  ======  ======  ======

The locked loop was checked with the pump bench at tt with no mismatch
samples (``signoff sim signoff/kisora.toml pump --corner tt --samples 0``),
before (commit 884da5c) and after (ff4826e) the change.

========================  ===========  ==========
Figure                    884da5c      ff4826e
========================  ===========  ==========
spur_dbc                  -70.93       -71.18
phase_error_ps            28.17        28.19
ripple_uv                 593.0        576.3
========================  ===========  ==========

The switch's drain added about 11 fF to C2, which took 0.04 degrees of
margin at slow (model bench at slow, 55.30 degrees at commit 884da5c
against 55.27 at ff4826e). Commit 3542462 therefore draws C2 at 12.0 um
instead of 12.2 um, so that C2 and the drain together keep the former
value. On that commit the cpump bench gave 0.32, 5.29 and 1.35 mV at 2 us
and c2_pf of 0.308, 0.349 and 0.270 pF at tt, slow and fast, and the model
bench gave 55.31 degrees at slow. The pump bench at slow with no samples
gave 38.99 ps and -66.97 dBc, against 38.99 ps and -66.89 dBc at commit
884da5c. With its 10 samples at tt, slow and fast it met ref_spur and
static_phase_error at every corner (worst -64.2 dBc and 57.6 ps, at slow),
and the loop bench (``signoff sim signoff/kisora.toml loop --corner
CORNER``) met every row at tt, slow and fast, with lock_static_error of
-33.4, -57.9 and -31.9 ps. At fast it also printed the power row, which is
set at tt only, at 37.4 mW.

3 Result
========

Met at tt, slow and fast. The slow corner keeps about half of its margin
because the preset divider (2.5 kohm at tt, about 3 kohm at slow) now sets
the time constant with C1, not R1. The static phase error moved by 0.02 ps
and the spur by 0.25 dB, within the bench's own repeatability.
