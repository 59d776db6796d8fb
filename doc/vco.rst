.. ----------------------------------------------------------------------------
.. vco.rst  LC VCO datasheet
.. ----------------------------------------------------------------------------

VCO
===

1. Design
---------

The VCO is a complementary cross-coupled LC oscillator. An NMOS pair
(nfet_01v8_lvt) and a PMOS pair (pfet_01v8) restore the tank, and an NMOS tail
DAC mirrored from the bias cell's ib_tail output (about 51 uA at tt) sets the
core current. The tank consists of a differential coil model (spice/coil.spice,
outside every cell), a 4-bit binary bank of cap_mim_m3_1 capacitors with differential NMOS switches, and
inversion-mode PMOS varactors that are AC-coupled to the tank through MIM
capacitors. The varactor gates are biased from vctrl through res_high_po, and
their wells sit at vdd, so the C-V step falls inside the 0.4-1.4 V control
window. Two varactor flavours are used: regular-threshold slices step near
0.85 V and low-threshold slices near 1.25 V, which flattens Kvco over the
landing zone.

The frequency rises with vctrl (positive Kvco) and falls with the band code.
Band code 15 switches in the whole bank and gives the lowest frequency. The
upper level spice/vco.spice joins coil, vco_core and vco_caps.

The ports of the three levels are listed below.

=========  =================================================================
Level      Ports, in order
=========  =================================================================
vco_core   tankp tankn tail0 tail1 tail2 tail3 itail vdd vss
vco_caps   tankp tankn band0 band1 band2 band3 vctrl vdd vss
coil       tankp tankn
vco        tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3
           vctrl itail vdd vss
=========  =================================================================

Note that vctrl sees the coupling and varactor capacitances of all slices
through 1.7 kohm gate resistors. The startup bench measures this load at 1 MHz
as 2.9-3.5 pF (vctrl_cap_pf), which the loop filter must include as part of
its C2.

2. Inductance selection
-----------------------

The coil and the core width follow the graphical method of Concepts and Methods
in Optimization of Integrated LC VCOs (Sections III-B and IV). The script
kisora/sweep.py (``make sweep``) simulates the kit devices itself. It takes the
core's differential admittance at 4 GHz for twelve NMOS widths (PMOS 2.6 times
wider) at tt with the tail mirror set near 5 mA (12.5 units), at tt with the
preset code, and at the slow corner with the preset code. It also takes one
bank unit on and off, the varactor set at both ends of the window and the three
load cells, and it measures the voltage-limited amplitude (1.90 V differential
peak) on the committed VCO at code 15 with two bias cells feeding itail. Every
tail mirror and load cell in these decks takes its current from a bias cell at
the deck's corner, which gives 49.7 uA on ib_tail at tt and 39.5 uA at slow.
For each inductance from 0.5 nH to 3 nH the bank and varactor are scaled to
cover 3.58-4.45 GHz with a span of 2.5 steps, and a width is feasible when all
of the following hold:

* the start-up loop gain at slow, band 15, vctrl 0.4 V is at least 3;
* the current-limited amplitude at the 5 mA setting is at least 1.1 V;
* the fixed capacitance leaves room for the tuning range;
* the regime-edge current is at most 5.5 mA;
* the preset code reaches 1.1 times the edge current at tt.

The smallest feasible inductance is chosen, and there the narrowest core with
25 % gain margin. The edge and reach constraints were added after a first
sweep chose 1.0 nH, where the edge lies near 8 mA and beyond what the DAC can
deliver. The figures in the table below were printed by ``make sweep`` at its
tt and slow corners, outside signoff.

=============================  ===========
Quantity                       Sweep
=============================  ===========
Differential inductance        1.6 nH
NMOS pair width                140 um
PMOS pair width                364 um
Loop gain at slow (model)      5.4
Amplitude at 5 mA (model)      1.52 V
Voltage-limited amplitude      1.90 V
Regime-edge current            5.49 mA
=============================  ===========

The plot doc/plots/inductance_sweep.png shows the feasible region over
inductance and width, and the edge current against inductance.

The committed coil and core are the sweep's choice. The bank and varactors
were then sized on the vco bench, because the sweep uses small-signal
capacitances. The committed bank unit is 7 % larger in area than the sweep's
estimate, and the varactors are 34 % larger, since the tank swing averages the
C-V curve and reduces the large-signal tuning. The sweep asks for 147 fF of
fixed differential capacitance, while the committed pad is about 50 fF, since
the core's large-signal capacitance exceeds its small-signal value.

3. Device sizes
---------------

The committed sizes are listed below. The schematics in ``cells/`` are the
design source and carry the reason for each size beside the device. The SIZES
table in kisora/vco.py repeats them for the inductance sweep.

======================  =====================================  =====================================
Device                  Size                                   Reason
======================  =====================================  =====================================
Coil                    1.6 nH, 4.0 ohm series, 48 fF per end  sweep, Q = 10 at 4 GHz
NMOS pair               nfet_01v8_lvt 140/0.15 um, 28 fingers  sweep; LVT for tail headroom
PMOS pair               pfet_01v8 364/0.15 um, 73 fingers      2.6 times NMOS
Tail unit               nfet_01v8_lvt 40/0.25 um               8 times the 5/0.25 um diode
Bank unit               MIM 5.45 x 5.45 um per side            band step 1.0-1.4 %
Bank switch (LSB)       nfet_01v8 19/0.15 um                   Q near 25 at 3.6 GHz
Plate bias              res_high_po 0.35 x 40 um, about 40 k   far above 1/wC of the off plate
Varactor, regular Vt    pfet_01v8 72/0.5 um per side           span and Kvco
Varactor, low Vt        pfet_01v8_lvt 13/0.5 um per side       lifts Kvco at 1.1-1.3 V
Coupling capacitors     MIM 23.1 um and 9.6 um square          near 4 times each slice's maximum
Gate bias               res_high_po 1 x 4 um, about 1.7 k      noise and bias settling
Fixed capacitor         MIM 6.8 um square per side             centres the coverage
======================  =====================================  =====================================

4. Tail DAC
-----------

The tail current is set by the code on tail[3:0] (tail0 LSB). Three units are
always on and each code step adds one unit, so the nominal current is
I = 0.4 mA x (code + 3), from 1.2 mA at code 0 to 7.2 mA at code 15. The DAC
switches the unit gates between the mirror line and vss, which keeps switches
out of the tail path. The preset code is 15. The current measured at the
operating point falls short of the nominal value because the tail runs out of
headroom, as shown below (startup bench, the bias cell feeding itail).

=========  ============  ==============  ====================
Corner     Reference     Code 15 (mA)    Start-up loop gain
=========  ============  ==============  ====================
tt         51.3 uA       5.86            6.88
slow       49.0 uA       5.64            5.17
fast       56.5 uA       6.55            8.83
=========  ============  ==============  ====================

The frequency depends on the amplitude, and so on the tail code. At tt, band
8 and vctrl 0.9 V, the frequency at code 9 is about 2.8 % above its value at
code 15, which is more than two band steps. The band search therefore runs at
the trimmed code, and the tuning curves are taken there. The vco bench first
runs the tail trim at its corner (band 8, vctrl 0.9 V, codes stepped down from
15 with the detector on the tank) and keeps its code. That run stops at the
first trip, because the bench needs only the trimmed and trip codes. The codes of the runs
below are listed in the next table with the core current averaged over the
tuning points.

=========  ============  ==========  ==============
Corner     Trimmed code  Trip code   Core current
=========  ============  ==========  ==============
tt         12            11          5.38 mA
slow       12            11          5.23 mA
fast       12            11          5.82 mA
=========  ============  ==========  ==============

5. Results
----------

The vco bench runs 16 bands by 9 control points (0.4, 0.5, 0.65, 0.8, 0.9, 1.0,
1.15, 1.3 and 1.4 V) at the trimmed code. Each band is one transient that
starts from the operating point with a 50 mV differential kick. vctrl is held
at 0.4 V for 20 ns, then stepped to each later point in 100 ps and held for
6 ns, and each point is measured over the last 1.5 ns of its hold. The first
hold is long because the core's bias nodes need about 20 ns after the kick to
bring the frequency within 0.01 % of its final value, while a later step only
waits for the varactor gates. At tt, band 8, every point falls within 0.02 %
of a run settled for 40 ns, and the band's mean Kvco within 1.2 %.

The bias cell runs at the corner and feeds itail through an ammeter. The tank
drives its loads as on the chip, each with its own next stage: the first
cml_div2 drives a second one and the converter, cml_buf drives 250 fF between
its outputs, and peakdet is the third load. The load cells take their
currents from the bias cell, and each tank node carries the top level's 6 fF
route estimate. The bench writes tuning_table.txt in its run folder, in the
format of the loop model's VCO tables (corner, tail_trim, tail_trip, vctrl
and one line per band). The figures below were printed by
``signoff sim signoff/kisora.toml vco --corner CORNER``.

======================  =========  =========  =========  ==================
Figure                  tt         slow       fast       Budget
======================  =========  =========  =========  ==================
tail_code               12         12         12
f_low_ghz               3.522      3.411      3.609      <= 3.60 at tt
f_high_ghz              4.317      4.269      4.330      >= 4.40 at tt
overlap_pct             55.9       49.9       60.7       >= 52
band_step_min_pct       1.01       1.11       0.91       >= 1.0
band_step_max_pct       1.38       1.57       1.21       <= 1.4
span_steps_min          2.25       1.99       2.52       >= 2.5 at tt, 2.1
amp_min_v               1.56       1.40       1.70       >= 1.1
amp_preset_v            1.69       1.55       1.82
kvco_min_mhz_v          93.7       88.3       94.2       >= 80
kvco_max_mhz_v          143.0      141.5      138.9      <= 160
kvco_spread_max_pct     17.1       23.0       15.1       <= 25
kvco_peak_v_min         0.85       0.85       0.85       >= 0.5
kvco_peak_v_max         0.85       0.95       0.95       <= 1.3
CPU time (s)            427        373        425        <= 480
======================  =========  =========  =========  ==================

The CPU time is the sum of the trim (73-103 s), the tuning runs and the two
preset points. kvco is the mean gain of a band over the 0.5-1.3 V landing zone,
and the bench prints it for every band (kvco_band_N_mhz_v), so that the pump
code can be set by band. The figures are listed below in MHz/V.

======  =======  =======  =======
Band    tt       slow     fast
======  =======  =======  =======
0       143.0    141.5    138.9
1       138.4    136.5    134.4
2       134.0    131.6    130.6
3       129.8    127.0    126.8
4       126.4    123.0    123.5
5       122.3    119.2    120.3
6       118.8    115.2    117.2
7       115.5    111.7    113.9
8       112.2    108.1    111.3
9       109.2    105.0    108.5
10      106.3    101.8    105.9
11      103.6    98.9     103.4
12      101.0    95.9     100.9
13      98.4     93.3     98.7
14      96.0     90.8     96.3
15      93.7     88.3     94.2
======  =======  =======  =======

The previous revision of the bench started every point from its own operating
point and measured it from 6 ns, at the nominal code 9 with ideal 50 uA
references and without the loads' next stages. At tt, band 8, its frequencies
read 0.33-0.40 % low and the band's mean Kvco 3.1 % low, because the bias nodes
had not settled. The settled measurement raises every point by that much, and
the trimmed code 12 lowers every band by about 2 % at tt. Against that
revision f_high_ghz fell from 4.408 to 4.327 GHz at tt, so vco_coverage_high
now misses, band_step_max_pct fell from 1.42 % to 1.38 % at tt, so
vco_band_step_high now holds there, and kvco_max_mhz_v fell from 167 to
136 MHz/V at fast, so vco_kvco_high now holds at every corner. The tail
reference's constant-gm share (``doc/bias.rst``) then moved the trimmed code
to 12 at every corner (from 15 at slow and 11 at fast). This lowered
f_high_ghz from 4.327 to 4.317 GHz at tt and span_steps_min at slow from
2.04 to 1.99, and raised the start-up loop gain at slow from 4.72 to 5.17.

The startup bench computes the loop gain from an operating point and an AC
analysis of the VCO, with 0 V sources between the core and the tank. The
resonance is where the whole tank's susceptance crosses zero, and the loop
gain is the core's negative conductance over the conductance of the coil, bank,
varactors and loads there. Both ends of the control window are run and the
lower gain is reported. The bias cell feeds itail and the load cells, and the
loads are those of the vco bench. Its figures are in section 4 and were
printed by ``signoff sim signoff/kisora.toml startup --corner CORNER``. The
control-input load at 1 MHz (vctrl_cap_pf) is 3.22, 3.53 and 2.93 pF at tt,
slow and fast. The startup bench takes 3 to 9 CPU seconds a corner.

The plot doc/plots/tuning_curves.png shows the 16 tuning curves at tt from
the run named in its title. It was drawn by
``python3 -m kisora.vco --plot TABLE --run "signoff sim signoff/kisora.toml vco --corner tt, tail code 12"``,
where TABLE is the tuning_table.txt written by that run.

6. Planted fault
----------------

The patch tests/faults/vco_quarter_nmos_pair.patch draws the NMOS pair at a
quarter of its width (35 um). On a patched copy the startup bench gave a loop
gain of 2.95 at slow, which fails startup_gain, against 4.72 for the product.
That run used the previous load set (the first cml_div2, cml_buf and peakdet
with a few fF on their outputs). The product gives 4.72 with either set.
Note that the margin is small. With a 50 uA bench reference instead of the
bias cell, the patched copy gave 3.16 and passed, because the PMOS pair and
the wide tail carry most of the gain. The bias cell of this revision gives
49.0 uA at slow, and the startup bench on a patched copy gave 3.04
(``signoff sim signoff/kisora.toml startup --corner slow``), so the fault no
longer fails startup_gain. The product gives 5.17 there. The fault stays in
the configuration as a listed miss on the pending list.

A second patch, tests/faults/vco_nmos_pair_dropped_digit.patch, draws the
pair at 14 um in place of 140 um with the same 28 fingers, as a dropped digit
would. On a patched copy the same bench gave a loop gain of 1.62 at slow,
which fails startup_gain.

7. Phase noise
--------------

The vco_noise bench estimates the phase noise at 1 MHz from the carrier
near 4.0 GHz. ngspice has no periodic noise analysis and its devices are
silent in transient, so every figure of this section is an estimate from
simulated sensitivities and .noise densities. The bench first runs the tail
trim, then picks the lock band for 4.0 GHz as the loop bench does (four
coarse bands at 0.9 V, then the nearest band and its neighbours at 0.5,
0.8, 1.1 and 1.4 V, and the band whose lock point lies nearest 0.9 V). The
VCO runs with its loads and the bias cell of the vco bench, vctrl held at
the lock point, and tail_fast tied low as in lock where vco_core has that
pin.

The sources are grouped by the node where they act, and each is weighted by
the sensitivity of its own node. The groups are listed below.

================  ==========================================  ==========================
Group             Noise                                       Sensitivity
================  ==========================================  ==========================
Tank              differential short-circuit current of the   ISF from 32 charge kicks
                  held tank at 32 bias points, white at the
                  carrier and each device's flicker at 1 MHz
Varactor bias     voltage at gatea1, gatea2, gateb1, gateb2   frequency gain of the node
Tail mirror       tail-node voltage, mirror devices           frequency gain of the tail
Tail bias input   tail-node voltage, bias cell, diode, DAC    frequency gain of the tail
Supply            none in the bench (ideal source)            supply pushing
================  ==========================================  ==========================

The ISF comes from one transient at 100 points a cycle. After 20 ns of
settling, 32 kicks of 20 fC (about 1.7 % of the tank's charge swing) with
alternating sign are placed 8 cycles apart, each 1/32 of a cycle later in
phase than the last. The phase of a kick and its shift are read from the
rising zero crossings of the differential tank voltage. A straight line and a
step are fitted to up to four crossings on either side, and the first five
crossings after a kick are left out. The phase keeps moving for 3-5 cycles
after a kick while the amplitude recovers (AM-to-PM), at some phases to twice
its first cycle's shift and at others to the opposite sign, so a fit that
takes the first crossings reads a different ISF. The .noise runs hold tankp
and tankn with two sources at the tank voltages of 32 equal phases of the
last cycle before the kicks. Half the difference of their currents is the
current that a differential kick stands for. White noise is weighted by the
ISF squared at each phase (the noise modulating function is in the density),
and each device's flicker noise by its own mean of ISF times noise amplitude
over the cycle. The gate nodes see only their bias resistors and vctrl, and
their density is the same at every bias point to four digits, so they are
read at every fourth point to save operating points (at fast every operating
point of the held tank falls back to source stepping).

The frequency gain of each slow node comes from five runs of 24 ns: one
unpushed, one with 30 uA into each gate node of a varactor flavour, one with
100 uA more drawn from the tail node and one with vdd 20 mV higher. The
frequency and the node means over the last 5 ns are compared with the
unpushed run, so the slow settling after the start cancels. The A and B
gates of a flavour are pushed together and taken to have equal gains.

The figures are listed below. They were printed by
``signoff sim signoff/kisora.toml vco_noise --corner CORNER`` on commit
ae00bb9, on the schematic. The tt and slow figures equal those of commit
0183502, whose noise runs took one more operating point a bias point.

======================  =========  =========  =========  ==============
Figure                  tt         slow       fast       Limit
======================  =========  =========  =========  ==============
pn_1mhz_dbc             -98.2      -97.3      -98.4      <= -110
core_1mhz_dbc           -116.6     -115.7     -117.0
tail_line_margin_db     -18.3      -18.4      -18.5      >= 10
varactor_margin_db      13.5       12.3       17.0       >= 10
tank_estimate_dbc       -130.2     -128.5     -131.8
freq_ghz                4.011      4.015      4.012
amplitude_v             1.685      1.585      1.778
band, tail code         4, 12      3, 12      6, 12
isf_rms                 0.827      0.812      0.852
gain_gatea1_mhz_v       59.1       59.0       45.1
gain_gatea2_mhz_v       6.6        10.3       12.6
gain_tail_mhz_v         726        638        885
supply_pushing_mhz_v    -360       -384       -379
CPU time (s)            125        125        198        <= 360
======================  =========  =========  =========  ==============

The CPU time is the sum of the bench's ngspice runs: the trim (23-28 s),
the band choice (26-37 s), the gain runs (28-33 s), the kicked run
(37-41 s) and the noise runs (10 s at tt and slow, 58 s at fast, where
every operating point of the held tank needs source stepping).

The estimate at tt by source is given below in dBc/Hz at 1 MHz.

=================================  =========
Source                             tt
=================================  =========
Tail bias input                    -98.3
Core pairs and tail (white)        -117.0
Coil loss                          -128.9
Varactor bias resistors            -130.1
Tail mirror                        -131.1
Flicker into the tank              -134.8
Bank and varactors (white)         -135.5
Bias cell into the tank (white)    -138.1
Tank loads                         -145.4
=================================  =========

The plot doc/plots/vco_phase_noise.png shows the ISF and the sources at tt.
It was drawn by ``python3 -m kisora.plot_noise --run FOLDER`` from the
isf.txt and noise_sources.txt that the tt run wrote in its folder.

The tail bias input sets the estimate. The mirror gate line has no filter in
this revision, so the bias cell's noise reaches the tail multiplied by the
mirror ratio, and the tail node's frequency gain is 726 MHz/V (100 uA more
core current lowers the tail node by 8 mV and the frequency by 5.9 MHz).
This is the case of SR-5 in the design review. With the planned filter
(corner at most 10 kHz) the bias input falls by about 40 dB at 1 MHz, and
the estimate would then be set by the core at about -116.4 dBc/Hz. The supply
is ideal in the bench, so its share is zero. Its pushing is printed, with
the supply noise at 1 MHz that would sit 10 dB under the core
(supply_limit_nv_rthz, 1.8 nV/sqrt(Hz) at tt).

7.1 Comparison with the simple estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Concepts and Methods in Optimization of Integrated LC VCOs, Section II,
takes the tank's thermal noise kT/C over the carrier's square as the
noise-to-carrier ratio. Spread over the tank's bandwidth omega/Q, it gives
L = NCR (omega/Q) / (2 pi offset)^2, which equals the ISF result of Section
III-C for the tank's loss alone with a sinusoidal ISF (rms 1/sqrt(2)). With
the measured tank at tt (1.6 nH, Q = 10, 1.685 V differential peak at the
trimmed code, 4.011 GHz) it gives -130.2 dBc/Hz (tank_estimate_dbc).

The ISF method of Section III-C, as the bench applies it, gives -128.9 dBc/Hz
for the coil loss alone. The 1.3 dB between the two is the measured ISF,
whose rms is 0.827 against 0.707 for a sinusoid. The ISF is skewed, with its
extremes near 0.43 and 0.91 of a cycle instead of at the crossings, because a
kick also moves the amplitude and the amplitude moves the frequency.

The tank group as a whole gives -116.6 dBc/Hz, 13.6 dB above the simple
estimate. The cross-coupled pairs' drain current noise is about 20 times the
coil's at the carrier, in line with Section III-D, where the drain current
noise dominates. The pairs are short-channel devices (0.15 um), for which
that section takes a larger noise factor than for long ones. Section II leaves
out the active devices and all low-frequency paths, and Section III-C
weights only sources at the tank. The tail bias input, which modulates the
frequency through the tail current, lies outside both and sets the estimate
here.

8. Open points
--------------

The following are not done or not met:

* The locked rows (range_low, range_high, band_overlap, startup_gain) are met
  at every corner, but several tuning budgets are not. At the trimmed code the
  highest frequency at tt is 4.317 GHz against the 4.40 GHz coverage budget,
  because the higher tail current lowers every band. The varactor span is
  2.25 band steps at tt (budget 2.5) and 1.99 at slow (budget 2.1). The band
  step reaches 1.57 % at slow and falls to 0.91 % at fast. A binary bank has a fixed capacitance step,
  so the step in percent varies by the square of the coverage ratio, and a
  larger varactor would raise Kvco further, so these budgets cannot all be met
  with margin by this bank.
* The planted fault vco_quarter_nmos_pair passes startup_gain at slow
  (section 6) and is listed as a miss.
* The VCO phase-noise estimate misses -110 dBc/Hz (section 7), because the
  tail mirror's gate line has no filter yet.
* The crossings (slow and cold, fast and hot at 1.71 V) have not been run on
  the VCO.
* The bank and varactors are not yet drawn, so all figures are from the
  schematic.
