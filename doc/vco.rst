VCO
===

1. Design
---------

The VCO is a complementary cross-coupled LC oscillator. An NMOS pair
(nfet_01v8_lvt) and a PMOS pair (pfet_01v8) restore the tank, and an NMOS tail
DAC mirrored from a 50 uA reference sets the core current. The tank consists of
a differential coil model (spice/coil.spice, outside every cell), a 4-bit
binary bank of cap_mim_m3_1 capacitors with differential NMOS switches, and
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

The coil and the core width follow the graphical method of Concepts and
Methods in Optimization of Integrated LC VCOs (Sections III-B and IV). The
script kisora/sweep.py (``make sweep``) simulates the kit devices itself. It
takes the core's differential admittance at 4 GHz for twelve NMOS widths (PMOS
2.6 times wider) at tt with the tail mirror set to 5 mA, at tt with the preset
code, and at the slow corner with the preset code. It also takes one bank unit
on and off, the varactor set at both ends of the window and the three load
cells, and it measures the voltage-limited amplitude (1.90 V differential
peak) on the committed VCO with twice the reference at code 15. For each
inductance from 0.5 nH to 3 nH the bank and varactor are scaled to cover
3.58-4.45 GHz with a span of 2.5 steps, and a width is feasible when all of
the following hold:

* the start-up loop gain at slow, band 15, vctrl 0.4 V is at least 3;
* the current-limited amplitude at the 5 mA setting is at least 1.1 V;
* the fixed capacitance leaves room for the tuning range;
* the regime-edge current is at most 5.5 mA;
* the preset code reaches 1.1 times the edge current at tt.

The smallest feasible inductance is chosen, and there the narrowest core with
25 % gain margin. The edge and reach constraints were added after a first
sweep chose 1.0 nH, where the edge lies near 8 mA and beyond what the DAC can
deliver. The result of the last run is given in the table below.

=============================  ===========
Quantity                       Sweep
=============================  ===========
Differential inductance        1.6 nH
NMOS pair width                140 um
PMOS pair width                364 um
Loop gain at slow (model)      5.9
Amplitude at 5 mA (model)      1.53 V
Voltage-limited amplitude      1.90 V
Regime-edge current            5.49 mA
=============================  ===========

The plot doc/plots/inductance_sweep.png shows the feasible region over
inductance and width, and the edge current against inductance.

The committed coil and core are the sweep's choice. The bank and varactors
were then sized on the vco bench, because the sweep uses small-signal
capacitances. The committed bank unit is 7 % larger in area than the sweep's
estimate, and the varactors are 34 % larger, since the tank swing averages the
C-V curve and reduces the large-signal tuning. The sweep asks for 149 fF of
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
tt         49.7 uA       5.72            6.81
slow       39.5 uA       4.81            4.72
fast       62.5 uA       7.18            9.27
=========  ============  ==============  ====================

The tuning figures below use code 9 (4.8 mA nominal), the code nearest the
5 mA budget, where the core draws 4.5 mA at tt.

The frequency depends on the amplitude. At tt, band 8 and vctrl 0.9 V, the
frequency at code 9 is about 2.8 % above its value at code 15, which is more
than two band steps. A band chosen at the preset code will therefore sit lower
than intended after the tail trim, and the band search should run at the
trimmed code or be repeated after the trim.

5. Results
----------

The vco bench runs 16 bands by 9 control points (0.4, 0.5, 0.65, 0.8, 0.9, 1.0,
1.15, 1.3 and 1.4 V). Each point starts from the operating point with a 50 mV
differential kick, settles for 6 ns and is measured over the next 1.5 ns. The
tank drives the real load cells (cml_div2, cml_buf and peakdet, 50 uA bench
currents into their ibias pins, a few fF on their outputs), and itail takes a
50 uA bench source. The figures below were printed by
``signoff sim signoff/kisora.toml vco --corner CORNER``.

======================  =========  =========  =========  ==================
Figure                  tt         slow       fast       Budget
======================  =========  =========  =========  ==================
f_low_ghz               3.571      3.439      3.695      <= 3.60 at tt
f_high_ghz              4.408      4.318      4.487      >= 4.40 at tt
overlap_pct             57.9       50.3       64.3       >= 52
band_step_min_pct       1.04       1.12       0.96       >= 1.0
band_step_max_pct       1.42       1.59       1.27       <= 1.4
span_steps_min          2.36       2.01       2.78       >= 2.5 at tt, 2.1
amp_min_v               1.44       1.35       1.51       >= 1.1
amp_preset_v            1.68       1.56       1.75
kvco_min_mhz_v          102        90         111        >= 80
kvco_max_mhz_v          157        147        167        <= 160
kvco_spread_max_pct     22.1       19.5       18.3       <= 25
kvco_peak_v_min         0.85       0.85       0.85       >= 0.5
kvco_peak_v_max         0.95       0.95       0.95       <= 1.3
core_ma                 4.60       4.80       4.50
CPU time (s)            365        346        527        <= 480
======================  =========  =========  =========  ==================

The startup bench computes the loop gain from an operating point and an AC
analysis of the VCO, with 0 V sources between the core and the tank. The
resonance is where the whole tank's susceptance crosses zero, and the loop
gain is the core's negative conductance over the conductance of the coil, bank,
varactors and loads there. Both ends of the control window are run and the
lower gain is reported. The bias cell feeds itail and the load cells, so the
tail reference follows the corner. Its figures are in section 4 and were
printed by ``signoff sim signoff/kisora.toml startup --corner CORNER``.

The plot doc/plots/tuning_curves.png shows the 16 tuning curves at tt from the
run named in its title (``python3 -m kisora.vco --plot TABLE``, where TABLE is
the tuning_table.txt written by that run).

6. Planted fault
----------------

The patch tests/faults/vco_quarter_nmos_pair.patch draws the NMOS pair at a
quarter of its width (35 um). On a patched copy the startup bench gave a loop
gain of 2.95 at slow, which fails startup_gain, against 4.72 for the product.
Note that the margin is small. With a 50 uA bench reference instead of the
bias cell, the patched copy gave 3.16 and passed, because the PMOS pair and
the wide tail carry most of the gain.

7. Open points
--------------

The following are not done or not met:

* The locked rows (range_low, range_high, band_overlap, startup_gain) are met
  at every corner, but several tuning budgets are not. The varactor span is
  2.36 band steps at tt (budget 2.5) and 2.01 at slow (budget 2.1), so the
  least overlap at slow is 50.3 % against the planned 52 %. The band step
  reaches 1.59 % at slow and falls to 0.96 % at fast, and the highest
  band-mean Kvco is 167 MHz/V at fast. Because a binary bank has a fixed
  capacitance step, the step in percent varies by the square of the coverage
  ratio, and a larger varactor would raise Kvco further, so these budgets
  cannot all be met with margin by this bank.
* The vco bench used 527 CPU seconds at the fast corner with other benches
  running beside it, over its 480-second budget.
* The VCO phase-noise bench (vco_noise) is not built.
* The crossings (slow and cold, fast and hot at 1.71 V) have not been run.
* The bank and varactors are not yet drawn, so all figures are from the
  schematic.
