.. ----------------------------------------------------------------------------
.. vco_phase_noise_4.rst  VCO phase noise, attempt 4
.. ----------------------------------------------------------------------------

=====================================
vco_phase_noise, attempt 4
=====================================

1 Change
========

The degeneration of attempt 2 was kept under the tail device (RT, 12 ohm),
and the mirror diode was doubled to 10/0.25 um (two fingers) with RD at 72
times RT (res_generic_po 1 x 17.93 um, 864 ohm), so the tail copies the
diode 1:72. The PMOS mirror into the diode (MPM) was doubled to 32/1 um
(eight fingers), four times MPD, so the diode carries twice the DAC sum
and the tail current per code is that of attempt 2.

2 Reason
========

With tail_fast high the filter resistor is bypassed and the mirror diode
charges the 50 pF filter capacitor through 1/gm plus RD. In attempt 2 RD
(1.73 kohm) doubled that resistance, so a code step took 410 ns at tt and
618 ns at slow to come within 1 %, longer than a trim step. A diode of
twice the width at twice the current has about half the 1/gm and needs
half the RD, which brings the resistance back to that of the undegenerated
diode. The cost is about 45 uA more in the diode at code 12.

3 Runs
======

Each figure below was printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER``. Before is a clean copy of commit 94b7d86 (trim from the
CI run of commit b6a953e, whose cells are the same), and after is commit
0985524 (trim and the vco bench at tt on the same schematic and benches
before it was committed).

=========================  ==========  ==========  ==========  ==========  ===========
Figure                     tt before   tt after    slow bef.   slow after  Row
=========================  ==========  ==========  ==========  ==========  ===========
trim edge_distance         +0.66       +0.62       +1.69       +1.63       -1 to +1
vco tail_code              13          12          14          13
vco amp_min_v              1.5805      1.5804      1.4463      1.4399      >= 1.1
vco amp_preset_v           1.6465      1.6662      1.4769      1.4895
vco f_low_ghz              3.4261      3.4236      3.3235      3.3236      <= 3.90
vco f_high_ghz             4.1066      4.1022      4.058       4.0653      >= 4.05
vco overlap_pct            49.55       49.44       42.05       42.06       >= 20
vco core_ma                5.715       5.781       5.679       5.694
vco device_v_max           2.105       2.097       1.977       1.967
startup loop_gain          6.654       6.757       4.962       4.903       >= 3
tail tail_ma (code 12)     5.374       5.773       5.179       5.482
tail bypass_settle_ns      202         230         306         362
=========================  ==========  ==========  ==========  ==========  ===========

At fast the trim gave an edge distance of -0.49 (trimmed code 11 at
6.19 mA) against -0.62 before, and the tail bench a bypass settling of
190 ns against 168. The vco_noise bench gave the figures below on
commit 0985524.

=========================  ==========  ==========  ==========  ==========
Figure                     tt before   tt          slow        fast
=========================  ==========  ==========  ==========  ==========
pn_1mhz_dbc                -112.48     -115.06     -115.59     -115.13
core_1mhz_dbc              -115.42     -116.98     -116.70     -117.41
tail_line_dbc              -115.70     -119.86     -123.18     -119.23
tail_line_margin_db        0.29        2.89        6.48        1.82
tail_device_pa_rthz        48.8        30.1        31.0        28.8
tail_pushing_mhz_ma        -47.1       -47.6       -31.6       -53.1
=========================  ==========  ==========  ==========  ==========

4 Result
========

Kept. The estimate falls by 2.6 dB at tt to -115.06 dBc/Hz, and the tail
line's share from 47.6 % to 33.1 %. trim_edge moves towards the edge at
every corner, and range_low, range_high and band_overlap hold with the
same margins within 0.2 %. The bypassed line takes 14-18 % longer to
settle than before. The trim stops one code lower at tt and slow, so the
core sits nearer the regime edge. That lowers amp_min_v at slow by 6.4 mV
(0.44 %, against the 1.1 V row) and raises the Kvco spread at slow from
25.9 % to 26.2 % and the largest band step from 1.440 % to 1.452 %, both
already missed. The start-up loop gain at slow falls by 1.2 % (the tail
gives 65 uA less at the preset code, where the tail node is lowest), and
the quarter-width pair fault (tests/faults/vco_quarter_nmos_pair.patch)
still fails startup_gain at slow (2.852 on a patched copy of commit
0985524). The diode takes about 45 uA more from the supply. The tail line
stays 1.8-6.5 dB under the core against the 10 dB of vco_tail_line_noise.
