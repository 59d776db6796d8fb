.. ----------------------------------------------------------------------------
.. detector.rst  Amplitude detector and tail trim datasheet
.. ----------------------------------------------------------------------------

=======================================
Kisora amplitude detector and tail trim
=======================================

1 Design
========

The amplitude detector (``peakdet``) tells the calibration logic whether
the tank has reached the voltage-limited regime. Its output amp_low is high
while the tank's differential peak is below about 85.6 % of the VCO's
voltage-limited amplitude at the same corner. The tail trim steps the tail
code down from the preset until amp_low is set, which leaves the core near
the edge between the current-limited and the voltage-limited regimes.

The tank is AC-coupled into the detector through 0.5 pF MIM capacitors, and
the coupled nodes gp and gn are biased through 110 kohm res_high_po from the
replica centre vc. Two NMOS followers hold the upper extreme of gp and gn on
node u, and two PMOS followers hold the lower extreme on node l, each on a
0.13 pF MIM with a 5 uA bleed. A replica NMOS follower on g1 and a replica
PMOS follower on g2, with the same bias, give ur and lr. The nodes g1, vc
and g2 are taps of one res_high_po divider from vdd, and vc is the midpoint
of g1 and g2. Two NMOS pairs sharing one mirror load compare u - l with
ur - lr, and a second stage and two inverters drive amp_low.

At the trip the coupled nodes swing from g2 to g1 around vc, so each
follower sees the gate voltages of its replica and the followers' drops
cancel. Because the input is AC-coupled, the tank's common mode does not
reach the followers and does not move the trip. The divider sets g1 - g2 to
0.953 vdd. The replicas run at 8 and 16 times the followers' current
density, so their extra drop is about n kT/q ln 8 and ln 16. This drop
offsets the rectifier's own extra drop, which also grows with temperature
because the followers conduct only near each crest. With it, tt, slow and
fast trip in the same 0.5 % step of V_lim.

The schematic ``cells/peakdet.sch`` is the design source, with the reason
for each size beside the device.

2 Ports
=======

The ports are listed below in subcircuit order.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
tankp      in         Tank, positive side, into CCP
tankn      in         Tank, negative side, into CCN
amp_low    out        High while the tank amplitude is below the trip
ibias      in         50 uA from the bias cell (ib_pk) into the diode MB0
vdd, vss   supply
=========  =========  ==========================================================

3 Device sizes
==============

The main sizes are listed below (W/L in um, MIM sides in um).

==============  ===========================  ============================================
Device          Size                         Reason
==============  ===========================  ============================================
CCP, CCN        MIM 16 x 16 (0.51 pF)        AC coupling, 3 % loss against the follower
                                             gates
RBP, RBN        res_high_po 0.35 x 110       about 110 kohm, 60 ns with CCP, 9 uS on
                                             the tank
MU1, MU2        nfet_01v8 8/0.15             refill the hold near the crest
ML1, ML2        pfet_01v8 16/0.15            as MU1 for the lower extreme
CU, CL          MIM 8 x 8 (0.13 pF)          settle in about 4 ns, 5 mV droop a half
                                             cycle
MUR             nfet_01v8 1/0.15             1/8 of MU1, temperature match
MLR             pfet_01v8 1/0.15             1/16 of ML1, temperature match
RT1, RT3        res_high_po 0.69 x 10, x 23  g1 - g2 = 0.953 vdd, RT3 longer for
                                             headroom on pair B
RT2A, RT2B      res_high_po 0.69 x 333 each  equal halves, vc at the midpoint
MSU, MPL, ...   5 uA from MB0 (10/1)         bleed and tail currents
==============  ===========================  ============================================

The detector draws 38 uA at tt besides its 50 uA reference, about 5.5 uA
of it in the divider. Its input is 27 fF and 9.5 uS on each tank node at
4 GHz (small-signal, tt, differential drive at the VCO's common mode), which
overstates the load because the followers are off for most of a cycle.

4 Voltage-limited amplitude
===========================

The voltage-limited amplitude V_lim is the differential peak amplitude
that the VCO reaches at the corner with about twice its preset current.
The VCO is run on transistors at band 8, vctrl 0.9 V and tail code 15, with
two bias cells adding their ib_tail into itail, and with its loads as on
the chip (both CML dividers, the converter, the output buffer into 250 fF
and the detector). The tank is started by a charge kick, and V_lim is half
the peak-to-peak value of tankp - tankn over 18-20 ns. The tank common mode
of the trip figures is the mean of (tankp + tankn) / 2 over the same
window. Both figures come from the run that each bench makes at its own
corner (``kisora.trim.voltage_limit``).

The values at the three corners are listed below.

=========  ========  ========  ========
Figure     tt        slow      fast
=========  ========  ========  ========
V_lim (V)  1.896     1.718     2.050
Core (mA)  7.98      7.05      9.46
CM (V)     0.904     0.889     0.937
=========  ========  ========  ========

5 Tail trim
===========

5.1 Procedure
-------------

The trim runs at band 8 with vctrl held at 0.9 V and the tail filter
bypassed (the trim bench drives tail_fast high where the vco level has that
pin). Starting from the preset code 15, the logic reads amp_low twice at
each code and steps the code down by one until both reads are high. It then
returns one code up, so the trimmed code is the trip code plus one. A trip
at the preset keeps code 15, and no trip down to code 0 holds code 0. Both
cases set the trim flag in STATUS.

5.2 Regime edge
---------------

The regime edge is found from the tank amplitude against the core current
at the 16 codes. The points are split in two at every place that leaves at
least two on each side. A least-squares line is fitted to the lower side and
a flat level to the upper side, and the split with the least total squared
error is kept. The edge current is where the line reaches the level, and
the edge code is the tail code at that current, interpolated linearly. A
curve whose upper points rise at more than 0.75 of the line's slope has no
plateau and is rejected. The fitted level is below V_lim, because the
amplitude keeps rising slowly above the edge.

5.3 Transistor run
------------------

``kisora.trim.find_trim(info, folder)`` runs the trim on transistors at the
corner of info (the dict of ``kisora.spice.corner()``) and returns a dict
with the trimmed code, the trip code (None without a trip), the outcome
("edge", "preset" or "bottom"), the edge code, the edge current in mA, the
fitted plateau and, for every code, the amplitude, the core current and the
two reads. The VCO is built as in the vco bench, with the detector among its
loads. Each code is one 20 ns transient from the operating point, started
by a 4 mA charge kick of half a cycle. The amplitude is taken over the last
2 ns, the core current over the last 10 ns (it carries a slow ripple of
about 3 %), and amp_low is read at 19 ns and 20 ns.

``kisora.trim.find_trip(info, folder)`` runs the same codes but ends the
ngspice run after the first code whose two reads are both high, and returns
the trimmed code, the trip code and the outcome alone. The vco and model
benches use it, since they need no edge. At tt it runs 5 of the 16 codes.

The amplitude and the core current at each code are listed below (trim
bench at tt, the detector in place).

======  ============  ==========  =======
Code    Amplitude V   Core mA     amp_low
======  ============  ==========  =======
15      1.723         6.109       low
14      1.692         5.844       low
13      1.656         5.627       low
12      1.616         5.327       low
11      1.574         5.020       high
10      1.527         4.738       high
8       1.424         4.117       high
4       1.155         2.732       high
0       0.625         1.182       high
======  ============  ==========  =======

6 Verification
==============

6.1 Benches
-----------

Two command benches run at every corner. Each takes its bias from the bias
cell at the corner and prints only the figures below.

=======  ================================================  ==================================
Bench    What it runs                                      Figures
=======  ================================================  ==================================
peakdet  The voltage-limit run, an AC run of the input     vlim_v, vlim_cm_v, vlim_ma,
         at 4 GHz, then a 4 GHz differential sine through  input_ff, input_us, trip_v,
         50 ohm per side stepped down from 93 % to 80 %    trip_pct, trip_pct_cm_low,
         of V_lim in 0.5 % steps (30 ns, then 16 ns a      trip_pct_cm_high, power_mw
         step), at the VCO's common mode and 0.1 V below
         and above it
trim     The transistor trim of section 5.3                edge_code, edge_ma, plateau_v,
                                                           trip_code, trimmed_code,
                                                           edge_distance, trip_at_preset,
                                                           no_trip, trimmed_ma, trimmed_amp_v
=======  ================================================  ==================================

The following definitions are used by the benches.

* trip_pct is the trip amplitude over V_lim. The trip amplitude is the
  midpoint between the lowest step with amp_low low and the highest step
  with amp_low high, so it lies within 0.25 % of V_lim of the printed value.
* power_mw is the detector's own supply power. The bias cell has its own
  supply, so the 50 uA reference is left out.
* edge_distance is trimmed_code less edge_code. The row asks for -1 to +1.
* trip_code is -1 when nothing trips. trip_at_preset and no_trip are 1 for
  the two end outcomes of section 5.1.

6.2 Results
-----------

The figures below were printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER`` for each bench and corner, on the schematics of this
revision.

=================  ======  ======  ======  ==============
Figure             tt      slow    fast    Row
=================  ======  ======  ======  ==============
trip_pct           85.58   85.60   85.57   85-90
trip_pct_cm_low    85.58   85.60   85.57   85-90
trip_pct_cm_high   85.58   85.60   85.57   85-90
trip_v             1.623   1.470   1.754
input_ff           27.2    27.0    27.7
input_us           9.5     8.3     10.9
peakdet power_mw   0.0677  0.0638  0.0768  <= 0.07 at tt
edge_code          11.59   11.54   11.49
edge_ma            5.20    4.40    6.18
trip_code          11      14      10
trimmed_code       12      15      11
edge_distance      +0.41   +3.46   -0.49   -1 to +1
=================  ======  ======  ======  ==============

Neither end outcome of the trim was seen. At slow amp_low is low at the
preset and high from code 14 down.

The CPU time of each bench is listed below (ngspice's own figure, summed
over the runs of the bench).

=======  ======  ========  ========
Bench    tt (s)  slow (s)  fast (s)
=======  ======  ========  ========
peakdet  108     103       112
trim     77      76        90
=======  ======  ========  ========

7 Open points
=============

The following are not met or not done:

* At slow the trimmed code is 15 against an edge at 11.54, so trim_edge
  is missed by 2.46 codes. The tail DAC gives 5.22 mA at code 15 there
  (6.11 mA at tt), and the amplitude at the preset is only 86.7 % of V_lim,
  just above the trip. The amplitude at the edge is 79 % of V_lim at slow,
  84 % at tt and 88 % at fast, so no trip share inside the 85-90 % window
  can meet the edge row at slow. The preset does not start the core in the
  voltage-limited regime at slow, and more tail current at slow is needed.
* At tt the edge row needs the trip between code 10 (80.6 % of V_lim) and
  code 12 (85.2 %), while the trip row needs at least 85 %. The trim trips
  a little lower on the VCO's own waveform than the sine bench does (with
  the divider 0.5 % higher, code 12 at 85.3 % read high once while the sine
  bench gave 86.1 %), so the margin to code 12 is about 0.4 % of V_lim.
* The vco bench's coverage figures must be taken again with this
  detector on the tank.
* The crossings (slow and cold, fast and hot at 1.71 V) and mismatch
  samples have not been run for either bench.
