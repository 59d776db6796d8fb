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
while the tank's differential peak is below 85.6-86.1 % of the VCO's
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
0.935 vdd. The replicas run at 5.3 (MUR) and 16 (MLR) times the followers'
current density, so they drop more than the followers at the same gate
voltage. This extra drop offsets part of the rectifier's own extra drop,
which grows with temperature because the followers conduct only near each
crest. With MUR at 3/16 of MU1 rather than 1/8, the trip rises about 1.3 %
more from tt to slow, as V_lim does with the tail reference of this
revision. tt and slow trip in the same 0.5 % step of V_lim and fast one
step higher.

The schematic ``cells/peakdet.sch`` is the design source, with the reason
for each size beside the device. It is drawn in signal-flow order from the
tank taps on the left to amp_low on the right, and only the ports and
supplies carry labels.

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
MUR             nfet_01v8 1.5/0.15           3/16 of MU1, trip share against
                                             temperature
MLR             pfet_01v8 1/0.15             1/16 of ML1, temperature match
RT1, RT3        res_high_po 0.69 x 14.1,     g1 - g2 = 0.935 vdd, RT3 longer for
                x 32.5                       headroom on pair B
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
The VCO is run on transistors at band 8, the preset vctrl (vdd/2) and tail
code 15, with two bias cells adding their ib_tail into itail, and with its
loads as on the chip (both CML dividers, the converter, the output buffer
into 250 fF and the detector). The tank is started by a charge kick, and V_lim is half
the peak-to-peak value of tankp - tankn over 18-20 ns. The tank common mode
of the trip figures is the mean of (tankp + tankn) / 2 over the same
window. Both figures come from the run that each bench makes at its own
corner (``kisora.trim.voltage_limit``).

The values at the three corners are listed below.

=========  ========  ========  ========
Figure     tt        slow      fast
=========  ========  ========  ========
V_lim (V)  1.899     1.743     2.038
Core (mA)  8.03      7.28      9.08
CM (V)     0.902     0.879     0.942
=========  ========  ========  ========

5 Tail trim
===========

5.1 Procedure
-------------

The trim runs at band 8 with vctrl held at the preset, vdd/2 of the corner
(0.9 V at tt, 0.855 V at slow and 0.945 V at fast), as the pump's preset
divider holds it, and with the tail filter bypassed (the trim bench drives
tail_fast high where the vco level has that pin). Starting from the preset code 15, the logic reads amp_low twice at
each code and steps the code down by one until both reads are high. It then
returns one code up, so the trimmed code is the trip code plus one. A trip
at the preset keeps code 15, and no trip down to code 0 holds code 0. Both
cases set the trim flag in STATUS. tail_fast stays high for two more trim
steps after the last code change, so the returned code settles through the
bypass before the filter takes over (``doc/logic.rst``, section 2.1).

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

The core has no flat plateau. At slow the amplitude still rises by about
0.11 V/mA at 7 mA, so the fit places the edge near code 11.6 at every
corner, wherever the DAC's currents lie. The trimmed code lands within one
code of it when the detector trips between the amplitudes at codes 10 and
12. Both the trip and V_lim are set against the same DAC scale, so the
tail reference must give the tank about the same share of its voltage
limit at each code at every corner. The shares at codes 10, 11 and 12 are
listed below (trim and peakdet benches of this revision).

=========  =======  =======  =======
Corner     Code 10  Code 11  Code 12
=========  =======  =======  =======
tt         81.4 %   83.9 %   86.1 %
slow       81.3 %   83.9 %   86.3 %
fast       81.8 %   84.1 %   86.2 %
=========  =======  =======  =======

With the earlier tail reference (vdd over res_high_po alone) the shares at
code 12 were 85.2 %, 80.2 % and 88.8 %, and slow could not trip at 85 % of
V_lim below code 14.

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
15      1.737         6.217       low
14      1.709         5.975       low
13      1.675         5.742       low
12      1.635         5.449       low
11      1.593         5.158       high
10      1.546         4.876       high
8       1.443         4.222       high
4       1.172         2.811       high
0       0.648         1.223       high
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
trip_pct           85.58   85.60   86.07   85-90
trip_pct_cm_low    85.58   85.60   86.07   85-90
trip_pct_cm_high   85.58   85.60   86.07   85-90
trip_v             1.626   1.492   1.754
input_ff           27.2    27.0    27.7
input_us           9.5     8.3     10.9
peakdet power_mw   0.0676  0.0638  0.0766  <= 0.07 at tt
edge_code          11.62   11.64   11.60
edge_ma            5.34    5.21    5.75
trip_code          11      11      11
trimmed_code       12      12      12
edge_distance      +0.38   +0.36   +0.40   -1 to +1
trimmed_ma         5.449   5.315   5.877
=================  ======  ======  ======  ==============

Neither end outcome of the trim was seen. At every corner amp_low is low
down to code 12 and high from code 11 down.

The trim and the voltage-limit run hold vctrl at vdd/2, the preset's own
value, where they held 0.9 V before. At tt the two are the same. At slow
(0.855 V) and fast (0.945 V) both benches were run again by ``signoff sim
signoff/kisora.toml BENCH --corner CORNER`` at commit aee35ea (2026-12-23),
and the trim also at tt, which gave the figures below (peakdet not rerun at
tt). The trimmed codes are those of the committed model tables (13, 14 and
12). edge_distance at slow is outside its row, as in the last CI run
(+1.69), and stands on the pending list.

=================  ======  ======  ======
Figure             tt      slow    fast
=================  ======  ======  ======
vlim_v             -       1.715   1.995
trip_v             -       1.494   1.757
trip_pct           -       87.09   88.06
edge_code          12.34   12.34   12.61
trip_code          12      13      11
trimmed_code       13      14      12
edge_distance      +0.66   +1.66   -0.61
trimmed_ma         5.767   5.726   6.086
peakdet CPU (s)    -       106     104
trim CPU (s)       113     117     129
=================  ======  ======  ======

The CPU time of each bench is listed below (ngspice's own figure, summed
over the runs of the bench).

=======  ======  ========  ========
Bench    tt (s)  slow (s)  fast (s)
=======  ======  ========  ========
peakdet  123     127       117
trim     78      74        112
=======  ======  ========  ========

7 Open points
=============

The following are not met or not done:

* The edge row needs the trip between the amplitudes at codes 10 and 12
  (about 81.5 % and 86.2 % of V_lim at every corner), while the trip row
  needs at least 85 %. The trim trips a little lower on the VCO's own
  waveform than the sine bench does, so the margin to code 12 is about
  0.5-1 % of V_lim. At fast the sine trip (1.754 V) lies 0.2 % below the
  amplitude at code 12 (1.757 V) before that offset.
* The crossings (slow and cold, fast and hot at 1.71 V) and mismatch
  samples have not been run for either bench. The tail reference now takes
  70 % of its current from the constant-gm leg, which moves to 33-84 uA at
  the crossings (doc/bias.rst).
