.. ----------------------------------------------------------------------------
.. model_agreement_1.rst  Model agreement, attempt 1
.. ----------------------------------------------------------------------------

=====================================
model_agreement, attempt 1
=====================================

1 Change
========

The loop filter was re-sized around the VCO's control-input load for phase
margin (R1 3.82 kohm, C1 99 pF, drawn C2 near zero), with the pump at code 3
and its reference raised to 67 uA. The loop model (``kisora/loop.py``)
counts the measured control-input R-C, the detector's sampling delay and
the measured Icp, R1, C1 and C2 at each corner.

2 Runs
======

The figures below are from the CI run of commit 5c7585a (``signoff run
signoff/kisora.toml``, loop bench at each corner). The limit is 20 %.

========================  ======  ======  ======
Figure (%)                tt      slow    fast
========================  ======  ======  ======
settle_model_error_pct    27.4    18.5    22.6
core_model_error_pct      2.9     3.1     6.1
model_error_pct           27.4    18.5    22.6
========================  ======  ======  ======

3 Result
========

Missed at tt and fast. The ten-cycle transistor run's 250 ps step agrees
within 3-6 %. The settling run starts with the divider 1 ns late. Its first
up pulses lift vctrl by several hundred millivolts through R1 and the
control-input load, toward 1.3 V, where the pump's up source loses current
near its compliance. The linear model keeps the full Icp, so it corrects
faster than the transistor pump in the first cycles.
