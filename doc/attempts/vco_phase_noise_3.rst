.. ----------------------------------------------------------------------------
.. vco_phase_noise_3.rst  VCO phase noise, attempt 3
.. ----------------------------------------------------------------------------

=====================================
vco_phase_noise, attempt 3
=====================================

1 Change
========

On top of the degenerated tail of attempt 2, a capacitor of two
cap_mim_m3_1 units of 30 x 30 um (about 3.7 pF) was placed from the tail
node to vss in vco_core.

2 Reason
========

The capacitor holds the tail node near its mean over the cycle, so the tail
device stays in saturation and its noise near twice the carrier flows into
the capacitor instead of through the pairs into the tank. A .noise scan of
the held tail node beforehand (tail bench deck at tt, code 13) showed that
the tail device's own noise current hardly depends on its drain voltage
(37.9 pA/sqrt(Hz) at 0.05 V, 50.7 at 0.30 V), so the capacitor can only help
through the tank's share and the pushing.

3 Runs
======

``signoff sim signoff/kisora.toml trim --corner tt`` and ``signoff sim
signoff/kisora.toml vco_noise --corner tt`` on the changed schematic
(the benches of commit c315fbd with the capacitor added) gave the figures below, beside
those of attempt 2 on the same commit without the capacitor.

=======================  ===========  ===========
Figure (tt)              Attempt 2    Attempt 3
=======================  ===========  ===========
trim plateau_v           1.681        1.630
trim trip_code           11           13
trim trimmed_code        12           14
trim trimmed_ma          5.790        6.525
trim edge_distance       +0.62        +2.48
pn_1mhz_dbc              -115.05      -114.06
core_1mhz_dbc            -116.97      -115.86
tail_line_dbc            -119.86      -118.93
tail_line_margin_db      2.88         3.07
tail_pushing_mhz_ma      -47.6        -52.0
tail_device_pa_rthz      30.1         30.6
band, vctrl_v            1, 0.861     0, 1.030
=======================  ===========  ===========

4 Result
========

Dropped. The capacitor lowers the voltage-limited plateau by 3 %, so the
detector trips two codes higher, trim_edge misses at tt (+2.48 codes) and
the trimmed core takes 0.7 mA more. The larger current raises the core's
own noise and the pushing, so the estimate is 1.0 dB worse than attempt 2.
