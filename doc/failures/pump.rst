.. ----------------------------------------------------------------------------
.. pump.rst  Design failures of the detector, pump and filter
.. ----------------------------------------------------------------------------

=========================================
Design failures: detector, pump and filter
=========================================

1 Reset pulse spread too wide
=============================

Cause: the first reset path used minimum-width, minimum-length gates. Their
delay moved by a factor of 1.74 between the fast and slow corners, while the
250-400 ps window allows only 1.6.

Fix: the NAND, the two delay inverters and the reset driver were widened and
lengthened (0.2-0.3 um), which brought the spread to 1.51. Narrow and short
devices carry most of the corner spread. An RC delay of res_high_po and MIM
was also tried and spread further (2.1), since both parts move the same way
at the corners.

2 Slow flop output stretched the reset
======================================

Cause: the flop's q node drove the NAND, both output drivers and the slip
gate, so it rose in about 300 ps and the pulse came out 535 ps at tt.

Fix: q now drives one small inverter, and the true and complement drivers
hang off that node (one path through a pass gate held on, the other through
an extra inverter).

3 Simple mirrors missed the mismatch at 1.4 V
=============================================

Cause: with plain NMOS and PMOS mirrors the up current fell 15 % below the
down current at 1.4 V on the slow corner (0.31 V of headroom for the PMOS
source and its switches), and the mirror gave a systematic error at
mid-range too.

Fix: a replica branch (one unit each side, switches held on) and an
amplifier that sets the PMOS gate so that the replica node sits at vctrl.

4 Replica amplifier out of range and then too fast
==================================================

Cause: the first replica amplifier summed the drain currents of an NMOS and a
PMOS pair into the PMOS diode. At 0.4 V and 1.4 V only one pair conducted, its
full tail was not enough, and the loop saturated (2 % and 12 % mismatch).
Undegenerated five-transistor stages in its place gave a loop gain-bandwidth
far above the 9 MHz pole at vbp.

Fix: two five-transistor stages whose outputs sum to zero at balance, with a
fixed 50 uA pull at the full-size PMOS diode and a 40 kohm res_high_po
between the sources of each input pair (Gm near 45 uS). By hand estimate the
loop crosses near 6 MHz, below the vbp pole near 25 MHz. A 100 mV step of
vctrl settles with no overshoot on vbp in transients at all three corners.

5 Held pulses moved the bias
============================

Cause: the buffer sources or sinks at most its 50 uA tails, so with up held
for tens of ns the 200 uA of the idle sink pulled the idle node to ground.
The sink units went into triode and dragged the shared NMOS gate line, which
moved vbp by 4 mV and the up current by 5 % while the idle node was falling.

Fix: none in the circuit yet. The bench holds each state for 32 ns so that it
is measured after the idle node has settled. The spur and phase-error bench
runs with short pulses, where the idle node moves by a few mV.

6 Buffer offset at 1.4 V
========================

Cause: the NMOS input pair of the buffer fed a regular-threshold PMOS mirror
whose diode sat near 0.7 V. With vctrl at 1.4 V the diode-side input device
went into triode and the offset reached 114 mV.

Fix: LVT mirrors in the buffer and in the replica amplifier, which keep both
input devices saturated. The offset is now 15-19 mV at the worst end.

7 PWL clocks with a phase jump
==============================

Cause: a bench clock that jumped from 2 ns late to 2 ns early in one cycle
gave the source overlapping PWL points, and ngspice only warned.

Fix: the benches step through an aligned cycle between the two offsets.

8 Preset settled 11 mV low
==========================

Cause: the divider's PMOS switch (4 um) had about 0.5 kohm more on-resistance
than its NMOS switch (2 um), so vctrl settled 11 mV below vdd/2.

Fix: a 24 um PMOS and a 4 um NMOS switch, each near 100 ohm. The error at
2 us is now about 1 mV.

9 Operating point left a flop set
=================================

Cause: in the spur run the operating point could leave a detector flop set,
which put up to 2 ns of pump current into the filter before the first edge.
One mismatch sample started 240 mV high and was still drifting at cycle 40.

Fix: the spur and phase-error runs start with both flop outputs forced low
by .ic.
