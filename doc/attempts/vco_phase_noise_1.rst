.. ----------------------------------------------------------------------------
.. vco_phase_noise_1.rst  VCO phase noise, attempt 1
.. ----------------------------------------------------------------------------

=====================================
vco_phase_noise, attempt 1
=====================================

1 Change
========

None to the cells. The vco_noise bench was built and run on the cells of
commit 913d309, in which the tail mirror's gate line is tied straight to
itail with no filter and vco_core has no tail_fast pin.

2 Runs
======

``signoff sim signoff/kisora.toml vco_noise --corner CORNER`` printed the
estimates below, on the schematic, on commit ae00bb9 (the tt and slow
figures equal those of commit 0183502).

=======================  =========  =========  =========  ==========
Figure                   tt         slow       fast       Limit
=======================  =========  =========  =========  ==========
pn_1mhz_dbc (dBc/Hz)     -98.2      -97.3      -98.4      <= -110
core_1mhz_dbc (dBc/Hz)   -116.6     -115.7     -117.0
tail_line_margin_db      -18.3      -18.4      -18.5      >= 10
varactor_margin_db       13.5       12.3       17.0       >= 10
=======================  =========  =========  =========  ==========

3 Result
========

Missed by 11.8 dB at tt, 12.7 dB at slow and 11.6 dB at fast. At tt the tail
bias input gives -98.3 dBc/Hz, 98.4 % of the total. The bias cell's ib_tail
noise reaches the tail through the unfiltered mirror, and the tail node's
frequency gain is 726 MHz/V at the trimmed code 12. Without the tail line
the estimate is -116.5 dBc/Hz. The fix is the low-pass filter on the mirror
gate line with the tail_fast bypass, which the plan holds for vco_core and
which is not built in this revision.
4 Outcome
=========

The filter was built (a reference-side tail DAC and a gate line low-passed at
119-200 Hz with the tail_fast bypass). In the signoff run of the CI run of
commit b6a953e, on the extracted bank, the same bench gave -115.15, -114.73
and -115.37 dBc/Hz at tt, slow and fast, with the tail line 14.3-15.8 dB
under the core, so the row is met at every corner and no second attempt was
needed.

In that run the bench weighted the tail node's noise voltage by the node's
frequency gain in the running core, while the .noise runs saw the node held
at 4-17 ohm by the pairs, so the tail device read about 15 dB low. Weighted
by its noise current and the tail pushing, the same cells gave -112.48
dBc/Hz at tt with the tail line 0.29 dB under the core (``signoff sim
signoff/kisora.toml vco_noise --corner tt`` on commit 94b7d86), so
vco_tail_line_noise is missed and attempts 2 to 4 followed.
