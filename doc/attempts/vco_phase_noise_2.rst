.. ----------------------------------------------------------------------------
.. vco_phase_noise_2.rst  VCO phase noise, attempt 2
.. ----------------------------------------------------------------------------

=====================================
vco_phase_noise, attempt 2
=====================================

1 Change
========

The tail device MT was degenerated with a 12 ohm resistor (res_generic_po
100 x 24.9 um, RT) from its source to vss, and the mirror diode MD with
144 times that (res_generic_po 1 x 35.85 um, 1.73 kohm, RD), so the 1:144
ratio holds. Nothing else in vco_core changed.

2 Reason
========

With the tail line weighted by current, the tail device's own noise current
into the held tail node (48.8 pA/sqrt(Hz) at 1 MHz, mostly channel noise)
gave 46.8 % of the estimate at tt, as much as the pairs and the coil
together. At code 13 the device has a gm of 80 mS at 5.72 mA, and
degeneration divides its noise current by 1 + gm R while the resistor adds
4kT/R times (gm R / (1 + gm R)) squared. A .noise scan of the tail bench's
deck at tt (tail node held at 0.30 V, both resistors in place) gave the
total noise current into the node below.

=========  ====================  ===============  ===============
R (ohm)    Noise (pA/sqrt(Hz))   Drop at 5.7 mA   Tail at 0.25 V
=========  ====================  ===============  ===============
0          50.7                  0 mV             5.56 mA
5          39.7                  29 mV            5.87 mA
8          35.4                  46 mV            5.95 mA
12         31.3                  69 mV            6.01 mA
16         28.2                  91 mV            n/a
=========  ====================  ===============  ===============

The resistors also raise the tail device's output resistance, so at the
core's mean tail voltage (0.25 V) the mirror copies more of the diode's
current than without them. Only below about 0.1 V on the tail node does the
drop cost current. 12 ohm was taken as the largest value that keeps the
tail device's drain above its Vdsat over most of the cycle.

3 Runs
======

Each figure below was printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER``. The columns marked before ran on a clean copy of commit
94b7d86 (trim from the CI run of commit b6a953e, whose cells are the same),
and the columns marked after on the benches of commit c315fbd with the
change in the schematic.

=========================  ==========  ==========  ==========  ==========  ===========
Figure                     tt before   tt after    slow bef.   slow after  Row
=========================  ==========  ==========  ==========  ==========  ===========
trim edge_distance         +0.66       +0.62       +1.69       +1.62       -1 to +1
vco tail_code              13          12          14          13
vco amp_min_v              1.5805      1.5807      1.4463      1.4421      >= 1.1
vco amp_preset_v           1.6465      1.6662      1.4769      1.4908
vco f_low_ghz              3.4261      3.4235      3.3235      3.3231      <= 3.90
vco f_high_ghz             4.1066      4.1021      4.058       4.065       >= 4.05
vco overlap_pct            49.55       49.32       42.05       41.99       >= 20
vco core_ma                5.715       5.740       5.679       5.659
vco device_v_max           2.105       2.097       1.977       1.967
startup loop_gain          n/a         n/a         4.962       4.906       >= 3
tail tail_ma (code 12)     5.374       5.772       5.179       5.498
tail bypass_settle_ns      202         410         306         618
pn_1mhz_dbc                -112.48     -115.05     n/a         n/a         <= -110
core_1mhz_dbc              -115.42     -116.97     n/a         n/a
tail_line_dbc              -115.70     -119.86     n/a         n/a
tail_line_margin_db        0.29        2.88        n/a         n/a         >= 10
tail_device_pa_rthz        48.8        30.1        n/a         n/a
tail_pushing_mhz_ma        -47.1       -47.6       n/a         n/a
=========================  ==========  ==========  ==========  ==========  ===========

At fast the trim gave an edge distance of -0.50 (trimmed code 11 at
6.12 mA) against -0.62 before.

4 Result
========

The noise and the trim rows improved, but the change was not kept as it
stands. The estimate at tt fell by 2.6 dB to -115.05 dBc/Hz and trim_edge
moved towards the edge at every corner. The amplitude, range and overlap
figures moved by less than 0.3 %. The cost is the bypass settling of the
tail line. With tail_fast high the mirror diode drives the 50 pF filter
capacitor through 1/gm plus RD, which doubles its time constant, so a code
step takes 410 ns at tt and 618 ns at slow to come within 1 %, against a
trim step of about 260 ns. Attempt 4 keeps the degeneration with a diode
of twice the width.
