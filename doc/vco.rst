.. ----------------------------------------------------------------------------
.. vco.rst  LC VCO datasheet
.. ----------------------------------------------------------------------------

VCO
===

1. Design
---------

The VCO is a complementary cross-coupled LC oscillator. An NMOS pair
(nfet_01v8_lvt) and a PMOS pair (pfet_01v8) restore the tank, and an NMOS tail
mirror sets the core current. The tail code sets the mirror's reference
current from the bias cell's ib_tail output (about 51 uA at tt), and the
mirror's gate line is low-passed (section 5). The tank consists of a differential coil model (spice/coil.spice,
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
vco_core   tankp tankn tail0 tail1 tail2 tail3 tail_fast itail vdd vss
vco_caps   tankp tankn band0 band1 band2 band3 vctrl vdd vss
coil       tankp tankn
vco        tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3
           tail_fast vctrl itail vdd vss
=========  =================================================================

Note that vctrl sees the coupling and varactor capacitances of all slices
through 1.7 kohm gate resistors. The model bench measures this load as
2.5-3.1 pF over the three corners (load_c_pf), and the startup bench as
3.27 pF at 1 MHz at slow (vctrl_cap_pf), which the loop filter must include as part of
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

The committed core is the sweep's choice. The coil is 1.535 nH, 4 % under
the sweep's 1.6 nH, and the bank and varactors were sized on the vco and
vco_hot benches, because the sweep uses small-signal capacitances and sets
its coverage at tt alone. The core's large-signal capacitance exceeds its
small-signal value, so the sweep leaves room for 147 fF of fixed
differential capacitance where the drawn cell has none, and band 0's top
lies about 5 % lower at 125 C and 1.89 V than at tt (section 12.7). The
smaller coil lowers the tank's parallel resistance at 4 GHz by 4 %, which
the sweep's model counts as an edge current above its 5.5 mA budget. The
committed bank unit is 7 % larger in area than the sweep's estimate, and
the varactors are about 25 % larger, since the tank swing averages the C-V
curve and reduces the large-signal tuning.

3. Device sizes
---------------

The committed sizes are listed below. The schematics in ``cells/`` are the
design source and carry the reason for each size beside the device. The SIZES
table in kisora/vco.py repeats them for the inductance sweep.

====================  ======================================  =================================
Device                Size                                    Reason
====================  ======================================  =================================
Coil                  1.535 nH, 3.86 ohm, 46 fF per end       range at 125 C, 1.89 V; Q = 10
NMOS pair             nfet_01v8_lvt 140/0.15 um, 28 fingers   sweep; LVT for tail headroom
PMOS pair             pfet_01v8 364/0.15 um, 73 fingers       2.6 times NMOS
Tail device           nfet_01v8_lvt 720/0.25 um, 144 fingers  72 times the 10/0.25 um diode
Tail degeneration     res_generic_po 12 ohm                   lowers the tail's noise current
Mirror diode          nfet_01v8_lvt 10/0.25 um, 2 fingers     fed by the PMOS mirror
Diode degeneration    res_generic_po 864 ohm                  72 times the tail's 12 ohm
Bank unit             MIM 5.45 x 5.45 um per side             band step 1.0-1.4 %
Bank switch (LSB)     nfet_01v8 19/0.15 um                    Q near 25 at 3.6 GHz
Plate bias            res_high_po 0.35 x 40 um, about 40 k    far above 1/wC of the off plate
Varactor, regular Vt  pfet_01v8 66.9/0.5 um, 13 fingers       span, Kvco and the loop's window
Varactor, low Vt      pfet_01v8_lvt 12/0.5 um per side        lifts Kvco at 1.1-1.3 V
Coupling capacitors   MIM 21.57 um and 8.92 um square         3.7 times each slice's maximum
Gate bias             res_high_po 1 x 4 um, about 1.7 k       noise and bias settling
====================  ======================================  =================================

4. Tail DAC
-----------

The tail current is set by the code on tail[3:0] (tail0 LSB). The DAC sits on
the reference side of the mirror, so no switch touches the mirror's gate line.
ib_tail enters a diode of 40 units (nfet_01v8_lvt 1/1 um each). Three units
that are always on and binary groups of 1, 2, 4 and 8 units, each group behind
a drain switch driven by its code bit, sum their currents into a PMOS diode
(pfet_01v8_lvt 8/1 um). A PMOS mirror of four times its width feeds the mirror
diode (10/0.25 um over 864 ohm), which the tail device (720/0.25 um over 12 ohm)
copies 72 times through the gate-line filter. The nominal current is therefore I = 0.4 mA x (code + 3), as
in the unit-switched DAC it replaces, from 1.2 mA at code 0 to 7.2 mA at code
15, where the mirror diode carries about ib_tail. The reference diode has 40
units and not 36, because the DAC units and the PMOS mirror work at higher
drain voltages than their diodes, which with 36 units gave 8 to 10 % more tail
current per code than the old DAC. The DAC adds about 70 uA at code 12 to the
core's supply current. The preset code is 15.

The current measured at the operating point falls short of the nominal value
because the tail runs out of headroom. The startup bench gives the figures
below with the bias cell feeding itail (``signoff sim signoff/kisora.toml
startup --corner CORNER`` on commit 85172f7, slow on 8c3a8d7, whose
schematic is the same).

=========  ============  ==============  ====================
Corner     Reference     Code 15 (mA)    Start-up loop gain
=========  ============  ==============  ====================
tt         51.3 uA       5.88            6.85
slow       49.1 uA       5.56            5.10
fast       56.6 uA       6.83            8.96
=========  ============  ==============  ====================

The frequency depends on the amplitude, and so on the tail code. At tt, band
8 and vctrl 0.9 V, the frequency at code 9 is about 2.8 % above its value at
code 15, which is more than two band steps. The band search therefore runs at
the trimmed code, and the tuning curves are taken there. The vco bench first
runs the tail trim at its corner (band 8, vctrl 0.9 V, codes stepped down from
15 with the detector on the tank) and keeps its code. That run stops at the
first trip, because the bench needs only the trimmed and trip codes. The trim
bench, which runs every code, gives the codes below with the core current at
the trimmed code.

=========  ============  ==========  ==============  ===============
Corner     Trimmed code  Trip code   Core current    Edge distance
=========  ============  ==========  ==============  ===============
tt         12            11          5.42 mA         -0.42
slow       13            12          5.44 mA         +0.63
fast       11            10          5.76 mA         -1.74
=========  ============  ==========  ==============  ===============

The trim figures were printed by ``signoff sim signoff/kisora.toml trim
--corner CORNER`` on commit 85172f7 (slow on 8c3a8d7, whose schematic is the
same). Each trim run took 69 to 85 CPU seconds.

The trimmed code misses the trim_edge row at fast. The detector still trips
near 5.6 mA there, as it did with the unit-switched DAC, which gave trimmed
code 12 and an edge distance of +0.40 at fast in the same bench. With the
code on the reference side the current rises by only 0.21 to 0.25 mA a code
above code 11 at fast, and the fitted edge moves from 5.75 mA to 6.17 mA,
about two codes above the trip. The miss is on the pending list.

The compression comes from the tail device's drain voltage. A copy of the
trim deck at fast that also records the core's inner nodes gives the figures
below, averaged over the last 11 ns of each code.

=====  ==========  ===========  ===========  ===========  ==========
Code   MT (mA)     MPM (uA)     Ratio        Tail mean    Tail min
=====  ==========  ===========  ===========  ===========  ==========
7      4.43        33.8         131          0.460 V      0.335 V
11     5.64        45.9         123          0.333 V      0.162 V
15     6.59        58.4         113          0.249 V      0.062 V
=====  ==========  ===========  ===========  ===========  ==========

The PMOS mirror copies the DAC sum linearly (about 3.1 uA a code) with 1.2 V
across it against a Vdsat of 0.22-0.27 V, so it is not the cause. The tail
node falls by about 26 mV a code, while the mirror diode sits at 0.66-0.69 V.
At 0.25 um the tail device's current falls by 9 % from 0.45 V to 0.25 V of
drain voltage in a DC sweep at fast, and more in the cycle's dips towards
its Vdsat of 0.08-0.09 V, so the mirror ratio falls from 131 to 113 over
codes 7 to 15.

Two longer mirrors were run and not kept. With the tail device at 720/0.5 um,
the diode at 5/0.5 um and 42 reference units (``signoff sim
signoff/kisora.toml trim --corner CORNER`` on commit 11cc4ae with those
three sizes changed), the edge distance was +0.43 at tt (trimmed code 12 at
5.48 mA), -0.51 at fast (trimmed 11, edge 11.51) and +2.43 at slow (trimmed
14, trip 13, edge 11.57), in 72, 79 and 72 CPU seconds. The longer device
has a Vdsat of about 0.21 V at slow, which costs amplitude for a given
current, and the detector, whose trip at slow lies within 20 mV of the
fitted plateau (1.515 V), then trips one code higher. The tail bench at
fast on that sheet gave a line noise of -176.1 dB and a tail device noise of
-162.8 dB at 1 MHz, both lower than the committed sheet's. With the tail
device at 1440/0.5 um and the diode at 10/0.5 um (40 units), a copy of the
trim deck gave -0.63 at fast and the trim bench +0.32 at tt, but 5.78 mA at
the trimmed code at tt against the 5.5 mA budget, because the wider device
lowers the amplitude for a given current by about 1.5 %.

5. Tail mirror filter
---------------------

The mirror diode drives the tail device's gate through a low-pass filter, so
that the noise of the bias leg, the DAC and the diode, which the mirror
multiplies by up to 72, is filtered before it reaches the tail. The filter
resistor is res_high_po 0.35 x 20000 um (about 20 Mohm at tt) and the
capacitor is 28 cap_mim_m3_1 units of 30 x 30 um (about 50 pF), which can be
placed over the resistor. The corner is near 150 Hz, well below the 10 kHz
limit. The noise of the resistor itself is what remains at 1 MHz, and it
falls as C x sqrt(R) grows, which sets the two sizes.

While the trim steps, tail_fast is high and an NMOS switch (nfet_01v8
4/0.15 um) shorts the filter resistor, so the line follows a code change in
about 0.2 us. The logic keeps tail_fast high for two trim steps (32 cycles)
after the trim's last code change and lowers it as the band search starts, so
the returned code has settled through the bypass before the filter takes
over. When tail_fast falls, the switch opens with almost no voltage across
it, and only its charge (about 1 fC against 50 pF) and the leakage of the
filtered node move the line. The switch's p-well is tied to the line and
placed in deep n-well, so its junction on the filtered node sees no voltage
and does not leak. With the p-well on vss, that junction leaked 45 pA at ss
and 125 C, which dropped the tail current by 1.2 % through the resistor.

tail_fast is driven by the logic. The benches drive it as listed below.

==========================================  =========  ===========================
Bench                                       tail_fast  Condition
==========================================  =========  ===========================
trim, vco (through the trim's port map)     high       trim and preset
startup, inductance sweep                   high       preset
tail                                        stepped    bypass, then falling
pump, loop, model                           low        search and lock
==========================================  =========  ===========================

The tail bench (kisora/benches/tail.py) runs vco_core with the bias cell at
its corner and no tank. The tank pins are held at vss, which holds the NMOS
pair off, and the tail node is held at 0.30 V, the mean of the oscillating
core's tail node at code 12, band 8 and tt, so the holding source carries the
tail current alone. It runs operating points at codes 11 to 13 and at the
corner's trimmed code, and at code 12 an AC sweep from the mirror diode to
the filtered node for the corner and a .noise analysis at 1 MHz with the
filter in place (Sparse, not KLU). The noise is summed by
source: the bias cell, the mirror diode, the DAC (reference diode, units,
switches and PMOS mirror) and the filter (resistor, switch and capacitor).

Two transients follow the end of the trim on the logic's timing. The cycle
counts (TRIM_STEP, TRIM_HOLD and CLEAR_CYCLES) are read from
``rtl/pll_ctrl.sv``, and clk_logic runs at 62.5 MHz, the faster reference,
which leaves the bypass the least time. With the trimmed code T of the
corner's committed table, the code steps from T + 1 to T, to the trip at
T - 1 and back to T one trim step later. tail_fast falls TRIM_HOLD cycles
after that return (512 ns), and the search's first window starts
CLEAR_CYCLES later (640 ns after the return). The first transient, with
steps of at most 1 ns, reads the tail current where the first window starts
and compares it with the operating-point current at T with the filter in
place (search_start_error_pct, row tail_search_start). It also gives the
time for the returned step to come within 1 % of its value at the fall
(bypass_settle_ns). The second runs on for five filter time constants after
the fall, and at the fast corner it runs at 125 C and 1.71 V with the ff
models (settle_share_pct, row tail_settling).

The frequency noise is the line noise times the pushing, which the bench takes from the model bench's push
per code in the committed table tests/cases/vco_table_CORNER.txt and the tail
current step per code it measures. Those tables were measured on the
unit-switched DAC, whose current at the trimmed code is within a few percent
of this one's.

The figures below were printed by ``signoff sim signoff/kisora.toml tail
--corner CORNER`` at commit aee35ea (2026-12-23). Noise is given in dB of
the tail current in 1 Hz at 1 MHz.

=======================  =========  =========  =========  ==================
Figure                   tt         slow       fast       Budget
=======================  =========  =========  =========  ==================
tail_ma                  5.374      5.179      5.903
code_step_ma             0.341      0.326      0.377
reference_ua             51.3       49.1       56.6
corner_hz                152        119        200        <= 10000
tau_us                   1046       1338       794
settle_share_pct         0.0096     0.1007     0.0001     +-1 at slow, fast
settle_temp_c            27         125        125
settle_vdd_v             1.8        1.71       1.71
search_code              13         14         12
fall_ns                  512        512        512
search_start_ns          640        640        640
bypass_settle_ns         178        205        127
search_settled_ma        5.7212     5.8217     5.9034
search_start_ma          5.7139     5.8094     5.8957
search_start_error_pct   0.128      0.211      0.130      <= 1
noise_bias_db            -204.6     -206.1     -203.0
noise_diode_db           -215.9     -216.7     -215.2
noise_dac_db             -210.4     -211.2     -209.5
noise_filter_db          -175.2     -177.2     -173.5
line_noise_db            -175.2     -177.2     -173.5
noise_tail_db            -160.7     -159.8     -162.0
push_mhz_ma              -45.6      -33.6      -49.8
line_freq_hz             0.426      0.240      0.621
line_pn_dbc              -130.4     -135.4     -127.2
tail_pn_dbc              -116.0     -118.0     -115.6
CPU time (s)             2.6        2.2        2.5
=======================  =========  =========  =========  ==================

When the search's first window starts, the tail current lies 0.13 %,
0.21 % and 0.13 % below its settled value at tt, slow and fast, against the
1 % row (tail_search_start). At tt about half of it is the bypass still
settling when tail_fast falls (0.06 %) and the rest is the switch's charge.
The filter then carries the current the rest of the way over about one time
constant. Over five time constants after the fall the current moves by
0.10 % at slow and by 0.01 % or less at tt and fast, against the 1 % row
(tail_settling).
With the bypass closed, the tail current comes within 1 % of its value
after a one-code step in 0.13 to 0.21 us. A trim step lasts 16 logic cycles
(about 0.26 us at 61.44 MHz), so at slow the line still lags by a small part
of a code when amp_low is read. With tail_fast falling one cycle after the
code's return (TRIM_HOLD set to 1 in an uncommitted copy of aee35ea), the
same bench at tt read 5.446 mA at the first window, 4.8 % below the settled
current.

The filter resistor gives nearly all the line noise, and the bias leg, the
diode and the DAC are 28 dB or more below it. The line's phase noise at
1 MHz is -130.4, -135.4 and -127.2 dBc/Hz at tt, slow and fast, which is 11
to 19 dB under the core's -116 dBc/Hz budget. The phase-noise bench carries
the row that compares the line with the core.

The tail device's own channel noise (tail_pn_dbc) is not part of the line,
but it reaches the frequency through the same pushing. With the tail node
held, all of it flows into the holding source, which overstates it by the
share that the tail's own output conductance keeps in the oscillating core.
As held, it reads -116.0, -118.0 and -115.6 dBc/Hz at tt, slow and fast,
close to the core's budget, and it is listed on the pending list.

6. Results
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
and one line per band). The figures below were printed by the vco bench in
the sign-off run of commit f5f5e99 (``signoff run signoff/kisora.toml``).

======================  =========  =========  =========  ==================
Figure                  tt         slow       fast       Budget
======================  =========  =========  =========  ==================
tail_code               11         13         10
f_low_ghz               3.596      3.482      3.671      <= 3.60 at tt
f_high_ghz              4.348      4.307      4.350      >= 4.40 at tt
overlap_pct             46.2       36.3       52.2       >= 20
band_step_min_pct       0.88       0.99       0.78       >= 1.0
band_step_max_pct       1.36       1.57       1.19       <= 1.4
span_steps_min          1.85       1.58       2.09       >= 2.5 at tt, 2.1
amp_min_v               1.55       1.45       1.68       >= 1.1
amp_preset_v            1.68       1.50       1.83
kvco_min_mhz_v          86.8       78.4       87.7       >= 80
kvco_max_mhz_v          130.2      128.2      126.0      <= 160
kvco_spread_max_pct     18.5       25.4       17.1       <= 25
kvco_peak_v_min         0.85       0.85       0.85       >= 0.5
kvco_peak_v_max         0.85       0.95       0.95       <= 1.3
CPU time (s)            392        376        412
======================  =========  =========  =========  ==================

The CPU time is the sum of the bench's ngspice runs (trim, tuning, preset
points and pushing). kvco is the mean gain of a band over the 0.5-1.3 V
landing zone, and the bench prints it for every band (kvco_band_N_mhz_v), so
that the pump code can be set by band. The figures are listed below in
MHz/V.

======  =======  =======  =======
Band    tt       slow     fast
======  =======  =======  =======
0       130.2    128.2    126.0
1       126.3    123.7    122.7
2       122.2    118.9    119.2
3       119.0    114.9    116.3
4       115.0    110.0    113.0
5       111.9    106.6    110.2
6       108.8    103.0    107.3
7       106.1    99.9     104.9
8       102.6    95.8     101.9
9       100.1    92.9     99.7
10      97.6     90.2     97.3
11      95.3     87.8     95.4
12      92.7     84.9     93.2
13      90.7     82.7     91.2
14      88.6     80.4     89.3
15      86.8     78.4     87.7
======  =======  =======  =======

The tail code shifts the whole table, since a larger amplitude lowers the
frequency. At tt, band 8 and vctrl 0.9 V each code step moves the frequency
by about 0.54 % (push_per_code of the tt table that make tables wrote).

The startup bench computes the loop gain from an operating point and an AC
analysis of the VCO, with 0 V sources between the core and the tank. The
resonance is where the whole tank's susceptance crosses zero, and the loop
gain is the core's negative conductance over the conductance of the coil, bank,
varactors and loads there. Both ends of the control window are run and the
lower gain is reported. The bias cell feeds itail and the load cells, and the
loads are those of the vco bench. Its figures are in section 6 and were
printed by ``signoff sim signoff/kisora.toml startup --corner CORNER``. The
control-input load at 1 MHz (vctrl_cap_pf) is 3.27 pF at slow in the
sign-off run of commit f5f5e99. The startup bench takes 3 to 9 CPU seconds a corner.

The plot doc/plots/tuning_curves.png shows the 16 tuning curves at tt from
the run named in its title. It was drawn by
``python3 -m kisora.vco --plot TABLE --run "signoff run signoff/kisora.toml at f5f5e99, vco at tt, tail code 11"``,
where TABLE is the tuning_table.txt written by that run.

7. Device voltages
------------------

Every MOS device of the tank must stay within 1.95 V across any two of its
terminals (gate, drain, source and body) at the preset amplitude, at every
corner. The preset tail code 15 gives the largest amplitude that the VCO
reaches in operation, and the VCO runs at it after power-up and at the start
of the trim. The row vco_device_voltage holds the vco
bench's device_v_max to this limit.

The vco bench runs bands 0 and 15 at the preset code with vctrl at 0.4, 0.9
and 1.4 V. Band 0 leaves every bank switch off at the largest amplitude, band
15 turns every switch on, and vctrl 0.4 V puts the largest DC voltage across
the varactors. Each run starts from its operating point with the 50 mV kick,
and the voltages are read over the last 1.5 ns of 7.5 ns, the window in which
the 0.9 V runs also give amp_preset_v.

The tank devices are taken from the netlist that the bench simulates. A
device belongs to the tank when one of its terminals is on tankp or tankn, on
the far plate of a MIM capacitor on either, or on an inner source or drain
net of a device on either (the core's common source). On the schematic these
are the four core devices, the five tail mirror devices, the four bank
switches and the four varactors. Every node is probed under its schematic
name (``v(xvco.xcaps.bankp3)``), which the extracted bank keeps, and the
bench logs the worst terminal pair of every device, worst first.

The worst voltage of each device group is listed below. The tt column was
printed by ``signoff sim signoff/kisora.toml vco --corner tt`` on commit
fc0063b and the fast column by the same bench at fast on commit 7fc77b4.
Every figure is from the schematic.

==================  ==============  =================  ======  ========
Devices             Worst pair      Point              tt (V)  fast (V)
==================  ==============  =================  ======  ========
Bank switches, off  gate to source  band 0             2.664   2.785
Varactors           gate to well    band 0, vctrl 0.4  2.133   2.255
NMOS pair           drain to body   band 0             1.877   1.974
PMOS pair           drain to gate   band 0             1.815   1.922
Tail mirror         gate to source  band 0             0.719   0.723
==================  ==============  =================  ======  ========

The row is missed at tt and fast. An off plate sits at vdd through its
40 kohm resistor and swings by about 0.85 V around it, while the switch gate
is at 0 V. The varactor gates swing by about 0.75 V around vctrl, with the
wells at vdd. Off plates biased near vdd/2 would hold the off switches to
about 0.9 V plus the plate swing, under the limit, but would leave the
varactors as they are. At fast the NMOS pair also exceeds the limit, because
the tank peaks at 1.97 V above ground, so the preset amplitude must be capped
as well.

The bank plates settle slowly after the kick. After 6 ns the off switches
read about 1 % above their value after 30 ns (2.663 V against 2.633 V at tt,
band 0, vctrl 0.4 V), which errs on the safe side. That comparison is a 30 ns
run of the same deck outside signoff, with the header, cells and
``.spiceinit`` of the tt run above. The preset runs take 13.2 CPU seconds at
tt and 17.3 at fast.

8. Supply pushing
-----------------

The VCO has its own supply pin (vdd of the vco level). It feeds the core, the
varactor wells and the bank's band inverters, which bias the plates. The
vco bench measures the supply pushing at the lock band, the band that the
search picks for 4.0 GHz at the trimmed tail code, with vctrl at the lock
point of the band's fitted tuning curve. Two runs set the VCO supply 50 mV
below and 50 mV above the corner's supply, while the bias cell and the loads
stay on the corner's supply, and the pushing is the frequency difference over
the 100 mV. Each run settles for 24 ns from its operating point and is
measured over the next 1.5 ns. The bank plates settle slowly, and at tt the
slope read 36 % steep after 6 ns but lay within 1 % of a 30 ns run after
24 ns (the same 30 ns comparison run).

The figures are listed below, from the runs named in section 7. No row
applies to the pushing, and it is stated here for the integrator.

=================  ========  ========
Figure             tt        fast
=================  ========  ========
pushing_band       5         6
pushing_vctrl_v    1.035     1.004
pushing_mhz_v      -288.9    -285.9
CPU time (s)       13.2      17.4
=================  ========  ========

The pushing is negative and 2.5 times the band's Kvco at the lock point at
tt (115.3 MHz/V, from the fit of that run's tuning table). The wells alone
would give about -Kvco, so the rest comes from the core and the bank plates,
which move with the same supply. Ripple on the VCO supply at the reference
frequency modulates the VCO directly. Taken at this static figure, 1 mV of
ripple at 125 MHz gives a spur near -59 dBc and 10 mV near -39 dBc, so the
VCO supply must be kept quiet at the reference frequency.

9. Drawn bank and varactors
---------------------------

vco_caps is drawn by one Magic Tcl script (layout/vco_caps.tcl, run by
``make layout``) from the kit's device generators, with every wire placed by
hand. The drawing is written to build/layout and is never committed. The A
side (tankp) lies left of the axis and the B side (tankn) is its mirror image.
The four bank bits are stacked from the MSB at the top, each with its
differential switch on the axis and its unit arrays on both sides. The
plate-bias resistors stand in columns outside the arrays, and the bias
inverters and the vmid divider sit on the axis below the bank. The coupling
capacitors, varactors, gate resistors and fixed capacitors are at the bottom.
The tank rails are metal5 at the outer edges and reach every top plate through
via4, and the coil stays outside the cell. The cell measures 14605 um2
(doc/plots/vco_caps_layout.png, made by ``make layout-plot``).

9.1 Switch fingers
~~~~~~~~~~~~~~~~~~

Magic extracts every finger of a drawn transistor as a device of its own, and
every transient that holds the VCO slows with the extracted cell's device
count. The bank switches are therefore drawn with fewer, wider fingers, which
run along x between the two arrays of their bit. The schematic gives each
switch the same finger count. The fingers are listed below.

======  ========  ==============  ================
Switch  Width     Fingers         Fingers before
======  ========  ==============  ================
MS0     19 um     4 of 4.75 um    4 of 4.75 um
MS1     38 um     4 of 9.5 um     8 of 4.75 um
MS2     76 um     6 of 12.67 um   16 of 4.75 um
MS3     152 um    6 of 25.33 um   32 of 4.75 um
======  ========  ==============  ================

Each source or drain stripe leaves at its own net's end through via1 and via2
onto a metal3 bar (bankp at the A end, bankn at the B end), where the metal3
tab of the array lands. The gate is contacted at both ends and joined over the
switch on metal2 to its band line, which drops to its bias inverter on metal1
on the B side. The stripes carry no metal2 strap, because straps added 5 to
17 fF to each plate and lowered f_high by 0.86 % at tt. The stripes' metal
resistance (about 10 ohm end to end for a 19 um metal1 stripe) is not in the
extracted netlist, which keeps capacitance only.

The finger widths were chosen on the caps bench at tt. A longer finger leaves
more unshared stripe, so its plates carry more junction capacitance, and the
plate-to-plate wiring differs from the former metal2 bars. Both set each bit's
off-state capacitance and with it the band steps. With 19 um fingers on every
bit the step from band 7 to band 8 grew by 1.0 fF. The widths above give the
steps of the former fingers within 0.1 fF.

The varactors keep their 14 fingers of 5.143 um and 3 of 4.333 um a side. The
kit's models are binned by finger width, so a wider finger moves the C-V
curve. In vco bench runs at tt, 11 fingers of 6.55 um in the regular-threshold
slice spread Kvco by 0.6 points more, and 7 fingers of 10.29 um by 1.4 points.

The extracted cell holds 112 devices against 152 before and 44 in the
schematic: 62 transistors against 102 and 16, 36 MIM units against 14 MIM
instances (every unit of an array is a device of its own, and a linear
capacitor costs a transient little) and 14 resistors.

The vco bench at tt (``signoff sim signoff/kisora.toml vco --corner tt``) on
commit 8968c51 and on commit 2ef8508 gave the figures below. The two runs went
side by side on the shared 8-core machine, and the CPU seconds are those that
the bench's log prints for each ngspice run.

======================  ==========  ==========
Figure                  2ef8508     8968c51
======================  ==========  ==========
f_low_ghz               3.4261      3.4260
f_high_ghz              4.1066      4.1069
overlap_pct             49.547      49.446
band_step_min_pct       0.8445      0.8466
band_step_max_pct       1.2740      1.2811
span_steps_min          1.9793      1.9768
kvco_min_mhz_v          83.317      83.358
kvco_max_mhz_v          121.46      121.38
kvco_spread_max_pct     19.024      18.828
amp_min_v               1.5805      1.5809
amp_preset_v            1.6465      1.6469
device_v_max            2.1049      2.1064
Trim CPU (s)            33.0        24.4
Tuning CPU (s)          442.4       367.4
Preset CPU (s)          20.6        16.5
Pushing CPU (s)         22.2        17.5
Sum of CPU (s)          518.2       425.8
======================  ==========  ==========

Every figure moves by less than 0.6 % of its value, apart from the Kvco
spread, which falls by 1 %. The largest step (band 3 to band 4) rises by 0.007
points. The bench's CPU falls by 18 %. The trim bench at tt (``signoff sim
signoff/kisora.toml trim --corner tt``) gave an edge distance of 0.658 codes on
commit 8968c51 against 0.660 on commit 2ef8508, in 93.7 s of CPU against
118.2 s.

9.2 Off-plate bias
~~~~~~~~~~~~~~~~~~

An off switch used to see its plates at vdd plus the plate swing, about 2.6 V
from drain to gate. The plate-bias inverters now take their PMOS source and
well from vmid, which two equal res_high_po (0.35 um by 17 um) divide from
vdd, so an off plate rests near vdd / 2. The inverter PMOS is pfet_01v8_lvt
so that it conducts fully with 0.9 V of gate drive. An on switch still has its
plates at vss and the full vdd on its gate.

The worst voltage across any two terminals of a tank device at the preset
amplitude is listed below. The tank runs at the preset tail code in bands 0
and 15 with vctrl at 0.4 V and 1.4 V, with the schematic core, bank, coil and
loads, from a transient deck of that cell set run at each corner on commit
f683cd4 (slow and fast with typical resistors and MIMs). The vco bench's
device_v_max now prints the same figure under sign-off (section 7). Amplitude and common
mode are the means over the four runs.

=======  ==============  ===========  ==============  =================
Corner   Amplitude (V)   Common (V)   Switch (V)      Varactor (V)
=======  ==============  ===========  ==============  =================
tt       1.765           0.961        1.842           2.138
slow     1.696           0.905        1.755           2.016
fast     1.757           1.053        1.924           2.237
=======  ==============  ===========  ==============  =================

The bank switches are now within 1.95 V at every corner. The varactors are
not. The worst case is vctrl at 0.4 V, where the gate swings about 0.75 V
below vctrl while the well stays at vdd. A trial with the varactor wells on a
divided node at 0.88 vdd (1.58 V at tt, decoupled by 0.8 pF of MIM), in a
copy of the commit 913d309 netlist with the well connection changed, not
kept, brought the varactors
to 1.91 V at tt. It also moved the C-V steps down by about 0.22 V, and the vco
bench at tt on that netlist gave a span of 1.87 band steps and a Kvco spread
of 62 %, against 2.25 and 17.1 % in section 6 and the 25 % budget. A smaller coupling capacitor lowers the swing and
the span alike. The wells therefore stay at vdd.

9.3 Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~

The caps bench drives the drawn cell alone with a differential sine at 4 GHz,
at the amplitude and common mode of the table above, for every band and for
vctrl at 0.4, 0.65, 0.9, 1.15 and 1.4 V. The effective differential
capacitance is the cosine part of half the difference of the two pin
currents, divided by the angular frequency and the amplitude, taken over the
last four of eight cycles. The overlap of adjacent bands is the capacitance
that both cover, as a share of the distance between their middles. The
figures below are from ``signoff run signoff/vco_caps.toml`` on commit
de2b8eb (extracted, parasitics "c"), with the schematic at tt from
``signoff sim signoff/vco_caps.toml caps --corner tt --schematic`` on commit
f683cd4, before the switch fingers changed (not rerun).

========================  ==========  =========  =========  =========
Figure                    tt schem.   tt         slow       fast
========================  ==========  =========  =========  =========
overlap_pct               91.4        68.6       49.8       96.8
c_min_ff                  185.6       267.5      284.6      251.0
c_max_ff                  641.4       710.1      790.0      637.5
step_min_ff               26.4        24.0       28.0       20.4
step_max_ff               28.1        31.3       35.9       27.1
span_b00_ff               53.8        52.8       53.7       53.4
========================  ==========  =========  =========  =========

Magic reports 697 fF of wiring capacitance (694 fF before the switch fingers
changed). The least capacitance rises by 82 fF at tt over the schematic, and
the step spreads from 26.4-28.1 fF to 24.0-31.3 fF. The least overlap falls between bands 7 and 8 at every
corner.

9.4 Loop with the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vco_caps has its layout key in the loop's configuration, so every bench that
instantiates it simulates the extracted cell. The vco bench at tt
(``signoff sim signoff/kisora.toml vco --corner tt`` on commit f683cd4) gave
the figures below against the schematic's column of section 6. The redrawn
switches of section 9.1 leave them within 0.6 %.

======================  =========  =========
Figure                  Schematic  Drawn
======================  =========  =========
f_low_ghz               3.522      3.447
f_high_ghz              4.317      4.136
overlap_pct             55.9       51.4
band_step_min_pct       1.01       0.86
band_step_max_pct       1.38       1.27
span_steps_min          2.25       2.05
kvco_min_mhz_v          93.7       86.9
kvco_max_mhz_v          143.0      125.5
kvco_spread_max_pct     17.1       18.2
amp_preset_v            1.69       1.68
======================  =========  =========

range_low, range_high and band_overlap hold at tt. The coverage moves down
by about 4 %, so range_high at slow (4.269 GHz on the schematic) is expected
near 4.09 GHz, which has not been run. The runs took 469 s of CPU for the
tuning transients, 40.5 s for the trim and 9.6 s for the preset at tt. The
caps bench took 19.2 to 19.6 s of CPU a corner.

9.5 Planted fault
~~~~~~~~~~~~~~~~~

tests/faults/bank_msb_off_tank.patch drops the via4 cuts of the A-side MSB
array, so its top plates are left off tankp. The fault entry of
signoff/vco_caps.toml rebuilds the layout with ``make layout`` and expects
the drawn cell's LVS to fail, which it did in the runs of commits f683cd4
and de2b8eb.

10. Phase noise
---------------

The vco_noise bench estimates the phase noise at 1 MHz from the carrier
near 4.0 GHz. ngspice has no periodic noise analysis and its devices are
silent in transient, so every figure of this section is an estimate from
simulated sensitivities and .noise densities. The bench first runs the tail
trim, then picks the lock band for 4.0 GHz as the loop bench does (four
coarse bands at 0.9 V, then the nearest band and its neighbours at 0.5,
0.8, 1.1 and 1.4 V, and the band whose lock point lies nearest 0.9 V). The
VCO runs with its loads and the bias cell of the vco bench, vctrl held at
the lock point, and tail_fast tied low as in lock. The VCO has a supply
source of its own, and the bias cell and the loads sit on the corner's
supply.

The sources are grouped by the node where they act, and each is weighted by
the sensitivity of its own node. The groups are listed below.

================  ==========================================  ==========================
Group             Noise                                       Sensitivity
================  ==========================================  ==========================
Tank              differential short-circuit current of the   ISF from 32 charge kicks
                  held tank at 32 bias points, white at the
                  carrier and each device's flicker at 1 MHz
Varactor bias     voltage at gatea1, gatea2, gateb1, gateb2   frequency gain of the node
Tail device       noise current into the held tail node,      tail pushing (Hz/A)
                  tail device and its degeneration resistor
Tail gate line    noise current into the held tail node,      tail pushing (Hz/A)
                  bias cell, DAC, mirror diode, filter
Supply            stated density at the VCO's supply pin      supply pushing (Hz/V)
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
over the cycle. The tail line's devices are left out of the tank's flicker,
because their slow noise is counted through the pushing. The gate nodes see
only their bias resistors and vctrl, and their density is the same at every
bias point to four digits, so they are read at every fourth point to save
operating points (at fast every operating point of the held tank falls back
to source stepping).

The tail line acts on the frequency through the core's current. A second
set of .noise runs holds the tail node as well, at its voltage at each of
the 32 bias points, and reads each source's noise current into the holding
source at 1 MHz. A source's white part is averaged in power over the bias
points and its flicker part through its mean amplitude. The frequency noise
is that current times the tail pushing, and L = S_f / (2 f^2) with S_f the
single-sided density in Hz^2/Hz. The node's voltage is not used, because
with the tank held the pair in triode holds the node at 4-17 ohm, while the
running core presents about 50-60 ohm there (tail_node_ohm). A core device
on the held tail node that falls in no group stops the run.

The frequency gains come from five runs of 24 ns: one unpushed, one with
30 uA into each gate node of a varactor flavour, one with 100 uA more drawn
from the tail node and one with the VCO's supply 20 mV higher. The
frequency and the node means over the last 5 ns are compared with the
unpushed run, so the slow settling after the start cancels. The A and B
gates of a flavour are pushed together and taken to have equal gains. The
tail push gives the pushing in Hz per ampere of core current, the gain that
a noise current at the node meets, so no node impedance enters.

The figures are listed below. They were printed by ``signoff sim
signoff/kisora.toml vco_noise --corner CORNER`` on commit 0985524 on
2026-12-23, with the extracted bank and the degenerated tail (section 10.3).
The locked row vco_phase_noise is met at every corner. The project row
vco_tail_line_noise is missed at every corner, and vco_varactor_bias_noise
is met.

======================  =========  =========  =========  ==============
Figure                  tt         slow       fast       Limit
======================  =========  =========  =========  ==============
pn_1mhz_dbc             -115.06    -115.59    -115.13    <= -110
core_1mhz_dbc           -116.98    -116.70    -117.41
tail_line_dbc           -119.86    -123.18    -119.23
tail_line_margin_db     2.89       6.48       1.82       >= 10
varactor_margin_db      13.84      11.80      15.05      >= 10
supply_share_dbc        -110.78    -109.97    -111.04
pn_supply_1mhz_dbc      -109.40    -108.92    -109.61
supply_allowed_nv_rthz  9.08       8.48       9.38
tank_estimate_dbc       -130.41    -128.68    -132.00
freq_ghz                4.001      3.999      4.000
amplitude_v             1.711      1.615      1.812
band, tail code         1, 12      0, 13      1, 11
isf_rms                 0.909      0.833      0.948
gain_gatea1_mhz_v       55.4       57.9       57.4
gain_gatea2_mhz_v       9.9        8.7        5.2
tail_pushing_mhz_ma     -47.6      -31.6      -53.1
tail_node_ohm           55.8       49.3       55.8
tail_device_pa_rthz     30.1       31.0       28.8
tail_input_pa_rthz      2.9        1.9        3.9
supply_pushing_mhz_v    -408.7     -449.0     -396.8
CPU time (s)            210        200        234
======================  =========  =========  =========  ==============

The CPU time is the whole command's, from GNU time, while one other
bench ran beside it. Of it, the trim took 31-47 s, the band choice 11-12 s
and 32-37 s, the gain runs 44-47 s, the kicked run 57-59 s and the two sets
of noise runs 20-28 s. The bench took 226, 202 and 258 s in the CI run of
commit b6a953e, and 198 s at tt on commit 94b7d86.

The estimate at tt by source is given below in dBc/Hz at 1 MHz, from the
shares of the tt run above.

=================================  =========
Source                             tt
=================================  =========
Core pairs and tail (white)        -117.5
Tail device, by current            -119.9
Coil loss                          -128.3
Varactor bias resistors            -130.8
Flicker into the tank              -133.1
Bank and varactors (white)         -135.5
Tail gate line, by current         -140.3
Tank loads                         -144.8
Bias cell into the tank (white)    -191.2
Total                              -115.1
Supply at 10 nV/sqrt(Hz)           -110.8
=================================  =========

The plot doc/plots/vco_phase_noise.png shows the ISF and the sources at tt.
It was drawn by ``python3 -m kisora.plot_noise --run FOLDER`` from the
isf.txt and noise_sources.txt that the tt run above wrote in its folder.

The pairs set the estimate, and the tail device comes next. Weighted by the
node's voltage gain in the running core, as before commit 94b7d86, the tail
device read -130.3 dBc/Hz at tt and the total -115.2 (CI run of commit
b6a953e). Weighted by its noise current on the same cells it gives -115.8
dBc/Hz, 46.8 % of a total of -112.48 dBc/Hz, and the tail line sits 0.3 dB
under the core (``signoff sim signoff/kisora.toml vco_noise --corner tt``
on commit 94b7d86). The tail bench's own figure on those cells, the held
tail device's noise times the pushing from the committed model table, is
-116.0 dBc/Hz at tt, so the two benches agree. The degenerated tail lowers
the tail device's noise current from 48.8 to 30.1 pA/sqrt(Hz) at tt and the
total by 2.6 dB. vco_tail_line_noise asks for the tail line 10 dB under
the core, 7-8 dB more than the degeneration gives at tt and fast. A
degeneration that reaches it would drop several hundred millivolts, which
the tail node (0.22-0.28 V mean) does not have, so the row stays on the
pending list with its best figures above.

10.1 Comparison with the simple estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Concepts and Methods in Optimization of Integrated LC VCOs, Section II,
takes the tank's thermal noise kT/C over the carrier's square as the
noise-to-carrier ratio. Spread over the tank's bandwidth omega/Q, it gives
L = NCR (omega/Q) / (2 pi offset)^2, which equals the ISF result of Section
III-C for the tank's loss alone with a sinusoidal ISF (rms 1/sqrt(2)). With
the measured tank at tt (1.6 nH, Q = 10, 1.711 V differential peak at the
trimmed code, 4.001  GHz, in the run named above) it gives -130.41 dBc/Hz
(tank_estimate_dbc).

The ISF method of Section III-C, as the bench applies it, gives -128.3 dBc/Hz
for the coil loss alone. The 2.1 dB between the two is mostly the
measured ISF, whose rms is 0.909 against 0.707 for a sinusoid (2.2 dB).
The ISF is skewed, with its extremes near 0.4 and 0.9 of a cycle instead of
at the crossings, because a kick also moves the amplitude and the amplitude
moves the frequency.

The whole estimate, -115.06 dBc/Hz, lies 15.4 dB above the simple estimate.
The cross-coupled pairs' drain current noise is several times the coil's
at the carrier, in line with Section III-D, where the drain current noise
dominates. The pairs are short-channel devices (0.15 um), for which that
section takes a larger noise factor than for long ones. Section II leaves
out the active devices and all low-frequency paths, and Section III-C
weights only sources at the tank, so neither covers the tail line or the
varactor bias resistors, which the bench weights by their own gains and
which together give 36 % of the total here.

10.2 Supply
~~~~~~~~~~~

The VCO's supply pushing at the lock band is -397 to -449 MHz/V, so the
supply's noise cannot be left out. Only the VCO's supply moves in the push.
With the bias cell and the loads moving as well, as in the bench before
this revision, it read -462 MHz/V at tt on commit 94b7d86. No regulator is built yet, and the bench
states the supply's share at 10 nV/sqrt(Hz) at 1 MHz. That is the white
input noise of a regulator's error pair with 0.2 mS a device (2 x 4kT x 2/3
/ gm, 10.5 nV/sqrt(Hz)), which reaches the output at unity feedback, a
level that a simple regulator reaches without a low-noise reference filter.
At that density the supply alone gives -110.0 to -111.0 dBc/Hz, and with
the VCO's own noise the total is -108.9 to -109.6 dBc/Hz, which misses the
specification's -110 dBc/Hz at every corner. The supply density at 1 MHz
that keeps the whole within -110 dBc/Hz is printed as
supply_allowed_nv_rthz, 8.5 to 9.4 nV/sqrt(Hz) (the table above), and the
regulator that feeds the VCO must stay under it.

The varactor wells sit at the VCO's supply, and they give about -Kvco of
the pushing (-116 to -121 MHz/V at the lock bands), roughly a quarter of it.
They are kept there. A well node filtered from the supply would raise the
allowed density by about 3 dB only, because the core's own share (about
-280 to -330 MHz/V) needs a quiet supply in any case, and the regulator that
quiets the core quiets the wells as well. A filtered well would also move
with its junction leakage through the filter resistor at 125 C, and Kvco
with it.

10.3 Tail degeneration
~~~~~~~~~~~~~~~~~~~~~~

The tail device (720/0.25 um) has a gm of about 80 mS at 5.7 mA, and its
channel noise was the largest source after the pairs. A 12 ohm
res_generic_po (RT, 100 x 24.9 um) degenerates it, which divides its noise
current by 1 + gm R and adds the resistor's smaller noise, and costs 69 mV
of the tail node's headroom. The mirror diode is degenerated in proportion
so that the ratio holds over process and temperature. The diode is 10/0.25
um at 1:72 with RD of 864 ohm (res_generic_po 1 x 17.93 um), fed by a PMOS
mirror of four times MPD, so that with tail_fast high the filter capacitor
charges through about the same resistance as before. A code step then
settles within 1 % in 230 ns at tt and 362 ns at slow (202 and 306 ns
before). The degeneration also raises the tail's output resistance, so
the tail copies the diode more closely at the core's mean tail voltage
(5.77 mA at code 12 on the tail bench at tt against 5.37 mA before), the
trim stops one code lower, and the edge distance moves towards zero at
every corner. The attempts and their figures are in
doc/attempts/vco_phase_noise_2.rst to vco_phase_noise_4.rst (a capacitor on
the tail node was tried and dropped, because it lowered the voltage-limited
amplitude and moved the trim two codes up).

11. Planted faults
------------------

The patch tests/faults/vco_quarter_nmos_pair.patch draws the NMOS pair at a
quarter of its width (35 um, 7 fingers). With the schematic bank the startup
bench on a patched copy gave a loop gain of 3.02 at slow, so the fault
passed startup_gain. With the extracted bank the same bench on a patched
copy of commit b6a953e gave 2.944 at slow, against 4.962 for the product in
the CI run of that commit, so the fault is caught, by a margin of 2 %. The
PMOS pair and the wide tail carry most of the gain.

The patch tests/faults/vco_nmos_pair_dropped_digit.patch draws the pair at
14 um in place of 140 um with the same 28 fingers, as a dropped digit would.
The same bench on a patched copy gave a loop gain of 1.62 at slow, which
fails startup_gain.

12. Tuning budget
-----------------

The tuning rows of signoff/parts/vco.toml are not independent for a 4-bit
binary bank on this coil and varactor. This section gives the relations
between them and the combinations that can hold together. C_b is the tank's
differential capacitance in band b at vctrl 0.9 V, found from the measured
frequency with L = 1.6 nH, and ΔC is the bank's capacitance per code.
Sections 12.1 to 12.6 were worked on the 1.6 nH coil with the fixed
capacitors in place, and section 12.7 gives the present centre.

12.1 Band step
~~~~~~~~~~~~~~

A binary bank adds the same ΔC at every code, so the step from band b to
band b + 1 is sqrt(1 + ΔC / C_b) - 1. The largest step is at band 0 and the
smallest at band 14. With y = ΔC / C_0 they are:

* largest step: sqrt(1 + y) - 1;
* smallest step: sqrt(1 + y / (1 + 14 y)) - 1.

vco_band_step_high (1.4 %) needs y <= 0.02820 and vco_band_step_low (1.0 %)
needs y >= 0.02797, so both rows hold at one corner only when ΔC / C_0 lies
inside a window 0.8 % wide. The bank is MIM while most of the tank is not,
and on the caps bench the step of the drawn cell is 22.0-23.1 fF at fast,
25.8-26.8 fF at tt and 30.0-31.0 fF at slow (attempt 1). That spread of
about -15 % and +16 % is twenty times the window, so no binary bank can meet
both step rows at every corner. A non-binary weighting does not help,
because the 15 code steps of four weights repeat the pattern b0, b1 - b0,
b0, b2 - b1 - b0 and cannot grade from band 0 to band 15. With equal steps
the ratio of the largest to the smallest step is C_14 / C_0 to first order,
1.40 at tt and 1.44 at slow in attempt 1, against 1.4 allowed.

12.2 Coverage
~~~~~~~~~~~~~

The coverage budget of 3.60-4.40 GHz at tt needs the capacitance at band 15
and vctrl 0.4 V to be 1.494 times that at band 0 and 1.4 V, and 4.40 GHz
needs 818 fF at band 0 and 1.4 V. With a span of k band steps the ratio is
about (1 + 15 y + k y / 2) / (1 - k y / 2), which is 1.508 for y = 0.028 and
k = 2.5, so the ratio can be met with steps near the top of their window.
The centre cannot, on this coil. With the fixed capacitors removed and
the larger varactor of attempt 2, the tank has 902 fF at band 0 and 1.4 V,
and the ratio is 1.472 at tt. That drawn cell's own least capacitance is
229 fF on the caps bench at tt (bank off-state, varactors at their minimum
and wiring), and the other 673 fF is the core, the coil's pads and the
loads. Reaching 4.40 GHz needs 84 fF less, about 37 % of the cell's own
least capacitance.

The planted fault vco_quarter_nmos_pair bounds the centre from the other
side. startup_gain is taken at band 15 and vctrl 0.4 V at slow, where the
tank's parallel resistance grows about as the square of the frequency. The
faulted core gave 2.944 against the limit of 3 on commit b6a953e, so any
change that raises band 15's frequency at slow by more than about 1 %
lets the fault pass. On the bank of attempt 3, whose band 15 lies 4.5 %
higher at slow, the faulted core gave 3.13 and the fault was not caught.
A re-centred bank can therefore land only where the faulted core still
fails startup_gain at its band 15.

12.3 Span and Kvco
~~~~~~~~~~~~~~~~~~

The span in band steps is the varactor's capacitance swing over ΔC, and
Kvco = 2 pi^2 L f^3 dC/dV. ΔC is held by the step rows, so a wider span
needs a larger varactor, and Kvco grows with it. The bank's ΔC moves with
the MIM corner while the varactor's swing does not, so the span at slow is
about 0.88 of that at tt (2.20 against 2.51 on the first sizing of attempt
2), and 2.5 steps at tt gives the 2.1 of vco_band_span at slow. At 2.63
steps (attempt 2) band 0 reaches 153 MHz/V at tt. Re-centred to 4.40 GHz
with the same varactor, band 0 would sit at 4.32 GHz at vctrl 0.9 V, and
f^3 raises its Kvco to about 177 MHz/V, over vco_kvco_high (160 MHz/V),
while the steps would run from 1.009 % to 1.406 %. The least Kvco lies in band 15, (f_0 / f_15)^3 or
about 1.7 times below the largest, so vco_kvco_low follows once the span
holds.

The span costs the loop's margin in both of the ways it can be bought. A
larger varactor loads vctrl: in attempt 2 the control-input load rose from
3.51 pF to 4.10 pF at slow, and with the pump codes chosen again the least
phase margin at slow fell from 55.23 to 51.52 degrees, 2.5 degrees of it
from the load. A smaller ΔC (attempt 3) keeps the load but lowers the
tank's capacitance at band 15 and so raises its frequency, which lets the
quarter-width NMOS fault pass (section 12.2).

12.4 Kvco flatness and device voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Kvco spread is set by the shape of the varactors' C-V curve, not their
size. At slow the regular-threshold step moves up, and the 0.5-0.65 V
segment of band 15 lies 27 % under the band's mean in attempt 1, while the
largest segment lies 15 % over it. Scaling both slices leaves the spread as
it is (attempts 1 and 2). Moving most of slice 1 to a high-threshold
device lowers its step and lifts that segment, and the spread at slow falls
to 19.9 %, while at tt the 1.15-1.3 V segment becomes the lowest and the
spread rises to 24.6 % (attempt 4). That meets vco_kvco_flatness at every
corner, but the gain at the ends of the landing zone then differs more
within a band at tt. With the pump codes that ``make tables`` chose for it,
the crossover spans 1.79-4.08 MHz at tt and the least margin at slow is
53.05 degrees. The flatness row and the loop's window
ask for different shapes: the row bounds the departure from the band's
mean, while the loop needs a small ratio of the largest to the least gain.

A varactor sees vdd - vctrl + a A / 2 from well to gate, where A is the
tank's differential peak amplitude at the preset code and a the share of
the tank's swing that the coupling capacitor passes to the gate. The drawn
cell has a near 0.84 (2.10 V at tt, 1.97 V at slow and 2.23 V at fast).
1.95 V at fast, with vdd at 1.89 V, needs a near 0.5. The varactor's
capacitance swing reaches the tank scaled by about a^2, so a = 0.5 keeps
about 35 % of the present span per unit of varactor, and the varactor
would have to grow about threefold, with its least capacitance, to hold
the span.

12.5 Reachable combinations
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below lists the combinations of rows and whether a binary bank
on this coil and varactor can meet them together.

=============================================  ===============================================
Rows together                                  Reachable
=============================================  ===============================================
step low and step high at one corner           only for ΔC / C_0 in a 0.8 % window
step low and step high at every corner         no, the MIM moves ΔC / C_0 by +-15 %
coverage high, span typical and Kvco high      no, band 0 would reach about 177 MHz/V
coverage high with step high at tt             only with 84 fF less fixed capacitance
coverage high with the NMOS fault caught       no, band 15 must stay within 1 % at slow
span, span typical, Kvco low and Kvco high     on the vco bench (attempts 2 and 3)
the same with phase_margin at slow             no, the varactor's load costs 2.5 degrees
the same with the NMOS fault caught            no, a smaller ΔC raises band 15
device voltage with span at every corner       only with about three times the varactor
=============================================  ===============================================

12.6 Attempts
~~~~~~~~~~~~~

Four attempts were made on 2026-12-23, each recorded in
doc/attempts/vco_tuning_1.rst to vco_tuning_4.rst with its commands and
every row's figure before and after. They are summarised below.

=========  ==============================================  ======================
Attempt    Change                                          Kept on
=========  ==============================================  ======================
1          fixed capacitors removed, lower bits' units     tag attempt-vco-1
           enlarged for equal steps
2          attempt 1 with slice 1 at 86.8 um and 25.4 um   tag attempt-vco-2
           coupling capacitors
3          attempt 1's bank scaled by 0.94, first          tag attempt-vco-3
           varactor sizes
4          slice 1 split into high- and                    tag attempt-vco-4
           regular-threshold parts
=========  ==============================================  ======================

The best figure of each missed or newly met row is listed below, at the
row's worst corner, from the vco bench runs of the attempts
(``signoff sim signoff/kisora.toml vco --corner C``). The first column is
the sign-off run of commit 61f616d, whose VCO sources equal those of commit
7b1a4fe.

=======================  =============  ==================
Row                      61f616d        Best (attempt)
=======================  =============  ==================
vco_coverage_high        4.105 GHz      4.244 GHz (3)
vco_band_step_low        0.744 % fast   0.817 % fast (2)
vco_band_step_high       1.461 % slow   1.306 % slow (3)
vco_band_span_typical    1.97           2.65 (3)
vco_band_span            1.73 slow      2.31 slow (2)
vco_kvco_low             77.7 slow      95.2 slow (2)
vco_kvco_flatness        27.2 % slow    24.6 % tt (4)
vco_device_voltage       2.226 V fast   2.226 V fast (4)
=======================  =============  ==================

On the vco bench, attempts 2 and 3 met vco_band_span_typical, vco_band_span
and vco_kvco_low at every corner, attempt 3 also vco_band_step_high, and
attempt 4 vco_kvco_flatness. None of them lands. Attempt 2 costs the loop
3.7 degrees of phase margin at slow and fails a logic bench case, attempt 3
lets the quarter-width NMOS fault pass startup_gain, and attempt 4 takes
the loop's crossover outside 2-4 MHz and its margin at slow under 55
degrees. No attempt moved the device voltage by more than 6 mV, so the
committed cell is still that of commit 7b1a4fe, and its figures are those
of the first column.

12.7 Range at 125 C and 1.89 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off corners pair the hot end with the low supply and the cold end
with the high supply. At 125 C and 1.89 V the VCO runs lowest in
frequency, because the tank's capacitance rises with temperature, and the
supply raises the amplitude that the trim settles on and moves the
varactors' C-V step up through the wells at vdd. The vco_hot bench holds that case. At each corner it keeps the
corner's transistors and passives, sets 125 C and 1.89 V, runs the tail
trim there as the logic does and steps band 0 over the control window, and
range_high_hot holds the top to 4.05 GHz. Its figures from the sign-off run
of commit f5f5e99 are listed below.

=====================  ======  ======  ======
Figure                 tt      slow    fast
=====================  ======  ======  ======
tail_code              12      15      12
f_bottom_ghz           4.062   4.097   3.999
f_high_ghz             4.150   4.194   4.077
=====================  ======  ======  ======

Band 0's top lies 4.6 % and 6.3 % below its value at the tt and fast
corners and 2.6 % below the slow corner's, which is hot already, while
band 15's bottom lies 230-420 MHz under 3.90 GHz at the corners, so the
range is centred high. The fixed capacitors were
removed, which widens the ratio of band 15's capacitance to band 0's, and
the coil went from 1.6 to 1.535 nH, which lifts every band by 2.1 % while
band 15 keeps its capacitance. The coil's parallel resistance at a given
capacitance does not depend on its inductance at Q = 10, so the start-up
gain at slow and the planted quarter-width NMOS fault (section 11) stay
close to their earlier figures (5.05 and 2.93). The varactor slices are 7 %
smaller and their coupling capacitors 12 % smaller than before, which
lowers Kvco and the control-input load, so that the pump codes that ``make
tables`` chooses keep the least margin at slow near 57 degrees
(doc/attempts/bandwidth_low_icp_low_1.rst to _3.rst).

The range now covers both targets at every crossing of 1.71-1.89 V and -40
to 125 C with typical, slow and fast transistors (``doc/crossings.rst``):
band 0's top reads 4.077 GHz at least (ff, 125 C, 1.89 V) and band 15's
bottom 3.754 GHz at most (ff, -40 C, 1.71 V). The price is paid in rows
already open: the largest band step rises to 1.57 % at slow, the span falls
to 1.58 steps at slow and the least Kvco to 78.4 MHz/V at slow.

13. Open points
---------------

The following are not done or not met. The figures are from the sign-off
run of commit f5f5e99, on the extracted bank.

* The locked rows (range_low, range_high, band_overlap, startup_gain) and
  range_high_hot are met at every corner, but several tuning budgets are
  not. The highest frequency at tt is 4.348 GHz against the 4.40 GHz
  coverage budget, the span is 1.85 band steps at tt and 1.58 at slow, the
  band step runs from 0.78 % at fast to 1.57 % at slow, and at slow the least
  band-mean Kvco is 78.4 MHz/V and the spread 25.4 %. Section 12 shows which
  of these rows conflict.
* vco_device_voltage is missed at every corner by the varactors (2.096,
  1.969 and 2.222 V at tt, slow and fast, gate to well at vctrl 0.4 V). The
  off bank switches are under the limit with their plates at vdd/2
  (section 9).
* The trimmed code lies 1.61 codes above the regime edge at slow and 1.43
  below it at fast (-0.40 at tt, section 4).
* vco_tail_line_noise is missed at every corner (1.52, 5.89 and 0.65 dB
  under the core at tt, slow and fast against 10 dB, section 10).
* At the stated 10 nV/sqrt(Hz) the supply takes the VCO past -110 dBc/Hz at
  slow. The VCO needs a supply no noisier than 9.6 nV/sqrt(Hz) at 1 MHz
  (section 10.2), and no regulator is built.
* At the crossings Kvco spreads by 29-77 % over the landing zone, and at
  125 C and 1.89 V the least band-mean Kvco falls to 55-63 MHz/V with its
  peak at 1.35 V at ff (``doc/crossings.rst`` section 5.1).
