.. ----------------------------------------------------------------------------
.. failures.rst  Design failures with cause and fix
.. ----------------------------------------------------------------------------

==========================
Kisora design failures
==========================

Each design failure met while building the blocks is kept here with its cause
and its fix, grouped by block.

1 LC VCO
========

Each entry gives the cause and the fix.

1. Core did not start with regular-threshold pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first core with nfet_01v8 and pfet_01v8 pairs at 40 um and 80 um did not
oscillate at tt. The two gate-source drops added up to about 1.95 V at the
planned current density, so the tail mirror sat in triode at 1.8 V. The NMOS
pair was changed to nfet_01v8_lvt and both pairs were widened.

2. Transient with uic never started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``uic`` the tail mirror gate starts at 0 V and the 50 uA reference needs
about 40 ns to charge it, so the first runs showed no oscillation. Benches now
start from the operating point with a small ``.ic`` offset on the tank.

3. Bank capacitors ignored in a test deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A test deck gave ``MF=`` to the kit MIM subcircuit, which takes no
such parameter, and ngspice dropped it silently (9.5 GHz instead of about
4 GHz). The xschem symbol passes the count as ``m=``, which the cells use.

4. Start-up gain 2.5 at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full VCO reached a loop gain of only 2.5 at slow. The bank switches
had a Q of about 12 at 3.3 GHz and the tail gave 5.2 mA of the 7.2 mA preset
because of headroom. The switches were widened, the core was widened and the
tail mirror was given a lower overdrive.

5. Frequency drifted for 50 ns after the kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 0.5 um long tail mirror the shared gate line (about 6 pF) recovered from
the start-up disturbance with a 12 ns time constant, and the frequency moved by
0.9 % between 6 ns and 55 ns. The tail length was cut to 0.25 um, which brought
the drift under 0.1 % after 10 ns, and the bench measures after 8 ns.

6. Kvco too high and too peaked with one varactor flavour
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Regular-threshold slices alone gave 194-311 MHz/V with a spread of +-31 % over
0.5-1.3 V. Low-threshold slices were added (C-V step near 1.25 V instead of
0.85 V), the coupling capacitors were enlarged so the gate swing smooths the
C-V curve, and the slices were resized. The spread is now about +-22 %.

7. Regime edge beyond the tail DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first inductance sweep had no constraint on the regime-edge current and
chose 1.0 nH. There the edge is near 8 mA while the headroom-limited DAC gives
at most 6.4 mA, so the trim could never find the edge. The sweep now requires
an edge at or below 5.5 mA and a preset current 10 % above the edge at tt, and
it chooses 1.6 nH.

8. Kit model bins stop near 1000 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single pfet_01v8 of 1040 um total width found no model bin in the sweep's
decks. The sweep splits wide devices into copies of at most 300 um.

9. Bench over its CPU budget at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an 8 ns settle and a 2 ns window the vco bench used 9.9 CPU minutes at the
fast corner, against a budget of 8. The settle was cut to 6 ns and the window
to 1.5 ns. A comparison on band 8 and band 0 moved the frequencies by about
0.1 % (the same at every control voltage), well under a tenth of a band step.

10. Start-up gain check blind to the planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 50 uA bench source on itail the quarter-width NMOS pair still gave a
loop gain of 3.16 at slow, so startup_gain did not catch it. The bench now
takes the tail reference from the bias cell, which gives 39.5 uA at slow as the
real V/R leg does, and the patched copy fails at 2.95. The product was not
changed for this.

11. Tuning curves read low
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every tuning point started from its own operating point and was measured
6 ns after the kick. The core's bias nodes need about 20 ns to settle, so
frequencies read 0.33-0.40 % low and the band-mean Kvco 3.1 % low against
40 ns runs (tt, band 8). Each band is now one transient with vctrl stepped
up, a 20 ns first hold and 6 ns holds after. Points fall within 0.02 % of
the 40 ns runs and Kvco within 1.2 %, for the same CPU time.

12. Crossing script without the kit's ngspice settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run outside signoff, ngspice lacked the kit's spinit settings
(``ngbehavior=hsa``), and the pfd load then failed the BSIM4 parameter check
at ff and -40 C (u0 negative in one model bin). The divider crossing script
now writes the kit's spinit as ``.spiceinit`` in every run folder. Decks run
without it give VCO frequencies about 0.5 % off. Trim decks run without it
gave core currents 3-5 % above the trim bench's at tt and fast, so a deck
run directly in ngspice, outside signoff, must take the ``.spiceinit`` that signoff writes (through
``SPICE_USERINIT_DIR``).

13. Range too low at 125 C and 1.89 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off corners pair the hot end with the low supply and the high
supply with the cold end, and so did the first four crossings, so no run
held the VCO hot at the high supply. There temperature, the supply on the
varactor wells and the larger trimmed amplitude all lower the frequency,
and band 0 topped out at 3.939, 3.964 and 3.882 GHz with the tt, slow and
fast transistors and passives (vco_hot bench), while band 15 sat 400-550 MHz
under 3.90 GHz. No band reached 4.000 GHz, so the search would pick band 0
and the loop could only rail. The fixed capacitors (48 fF differential)
were removed, which widens the ratio of band 15's capacitance to band 0's,
and the coil went from 1.6 to 1.535 nH, which lifts every band while band
15 keeps its capacitance, so the start-up gain at slow (5.05) and the
planted quarter-width NMOS fault (2.93 against 3) stay near their earlier
4.90 and 2.85. With the coil at 1.52 nH the first tables placed the
bands' Kvco against the pump code steps so that no code held both
the 55 degree margin at slow and 2 MHz with Icp 5 % low in band 1, so the
varactor slices were made 7 % smaller and their coupling capacitors 12 %,
which lowers Kvco and the control-input load. Band 0 now tops out at 4.150,
4.194 and 4.077 GHz there (vco_hot bench at commit e944d05). The vco_hot bench holds the case in CI, and the
crossings runner has six cases at the supply and temperature ends that no
corner pairs.

2 Feedback divider
==================

Each entry gives what failed in the divider chain, its cause and the fix.

CML tail in triode at the first sizes
   The first cml_div2 had a 2/0.5 um reference diode, 4 um pairs and the
   clock gates biased at 1.1 V. The kit's nfet_01v8 needs about 0.95 V of
   gate drive for 50 uA in that diode and about 1 V in the clock pair, so
   the tail node sat at 0.11 V and each latch drew 0.45 mA instead of
   0.8 mA. The diode and tails are now 8/0.5 um (two fingers) and the clock
   gates are biased at 0.66 vdd.

Latch without regeneration
   With 8 um track pairs, 6 um hold pairs and 500 ohm loads the outputs
   followed the clock with about 0.1 V and never latched. The hold pair's gm
   times R, estimated from the kit's drain current curves, was about 1.2.
   The pairs are now 12 um and the loads 700 ohm, for an estimated gm R
   near 2.

Balanced latch in a noiseless run
   With the tank stand-in started at t = 0, both outputs of each cml_div2
   stayed equal to ten digits for the whole run, because nothing in the
   simulation breaks the symmetry. The benches now start one latch node of
   each stage 0.4 V off centre with .ic. Any deck that starts the chain
   without a locked operating point must do the same.

Converter tail in triode at the slow corner
   With the cml2cmos input gates biased at vdd/2 the tail node sat at
   20-150 mV at ss, 1.71 V and 125 C, and the duty at 1.15 GHz was 45.9 %.
   The gate bias was raised to 0.66 vdd, the tail to 200 uA and the first
   inverter set to 1.2/2.4 um, which gives 49.6-50.9 % over the corners.

Count check rejected a good run
   At the slow corner and 3.5 GHz the last fdiv2 edge came after the last
   rising tank edge of the run, because of the chain's delay, and the count
   reported that the clock did not cover the periods. The check now allows
   1.5 clock periods of delay at the end. The divided edges are also moved
   together to midway between clock edges before counting, so a chain delay
   close to whole clock periods cannot flip a count by one.

3 PFD, charge pump and filter
=============================

1 Reset pulse spread too wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the first reset path used minimum-width, minimum-length gates. Their
delay moved by a factor of 1.74 between the fast and slow corners, while the
250-400 ps window allows only 1.6.

Fix: the NAND, the two delay inverters and the reset driver were widened and
lengthened (0.2-0.3 um), which brought the spread to 1.51. Narrow and short
devices carry most of the corner spread. An RC delay of res_high_po and MIM
was also tried and spread further (2.1), since both parts move the same way
at the corners.

2 Slow flop output stretched the reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the flop's q node drove the NAND, both output drivers and the slip
gate, so it rose in about 300 ps and the pulse came out 535 ps at tt.

Fix: q now drives one small inverter, and the true and complement drivers
hang off that node (one path through a pass gate held on, the other through
an extra inverter).

3 Simple mirrors missed the mismatch at 1.4 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: with plain NMOS and PMOS mirrors the up current fell 15 % below the
down current at 1.4 V on the slow corner (0.31 V of headroom for the PMOS
source and its switches), and the mirror gave a systematic error at
mid-range too.

Fix: a replica branch (one unit each side, switches held on) and an
amplifier that sets the PMOS gate so that the replica node sits at vctrl.

4 Replica amplifier out of range and then too fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the first replica amplifier summed the drain currents of an NMOS and a
PMOS pair into the PMOS diode. At 0.4 V and 1.4 V only one pair conducted, its
full tail was not enough, and the loop saturated (2 % and 12 % mismatch).
Undegenerated five-transistor stages in its place gave a loop gain-bandwidth
far above the 9 MHz pole at vbp.

Fix: two five-transistor stages whose outputs sum to zero at balance, with a
fixed 50 uA pull at the full-size PMOS diode and a 40 kohm res_high_po
between the sources of each input pair (Gm near 45 uS). A small-signal estimate puts the
loop crossing near 6 MHz, below the vbp pole near 25 MHz. A 100 mV step of
vctrl settles with no overshoot on vbp in transients at all three corners.

5 Held pulses moved the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the buffer sources or sinks at most its 50 uA tails, so with up held
for tens of ns the 200 uA of the idle sink pulled the idle node to ground.
The sink units went into triode and dragged the shared NMOS gate line, which
moved vbp by 4 mV and the up current by 5 % while the idle node was falling.

Fix: none in the circuit yet. The bench holds each state for 32 ns so that it
is measured after the idle node has settled. The spur and phase-error bench
runs with short pulses, where the idle node moves by a few mV.

6 Buffer offset at 1.4 V
~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the NMOS input pair of the buffer fed a regular-threshold PMOS mirror
whose diode sat near 0.7 V. With vctrl at 1.4 V the diode-side input device
went into triode and the offset reached 114 mV.

Fix: LVT mirrors in the buffer and in the replica amplifier, which keep both
input devices saturated. The offset is now 15-19 mV at the worst end.

7 PWL clocks with a phase jump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: a bench clock that jumped from 2 ns late to 2 ns early in one cycle
gave the source overlapping PWL points, and ngspice only warned.

Fix: the benches step through an aligned cycle between the two offsets.

8 Preset settled 11 mV low
~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the divider's PMOS switch (4 um) had about 0.5 kohm more on-resistance
than its NMOS switch (2 um), so vctrl settled 11 mV below vdd/2.

Fix: a 24 um PMOS and a 4 um NMOS switch, each near 100 ohm. The error at
2 us is now about 1 mV.

9 Operating point left a flop set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: in the spur run the operating point could leave a detector flop set,
which put up to 2 ns of pump current into the filter before the first edge.
One mismatch sample started 240 mV high and was still drifting at cycle 40.

Fix: the spur and phase-error runs start with both flop outputs forced low
by .ic.

10 First class-AB buffer oscillated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: output gates with no resistive load and 3 pF on the idle node gave a
rail-to-rail limit cycle of about 6 ns. Larger output devices with gate
resistors of about 20 kohm then rang for the whole pulse at 0.9 V.

Fix: each output gate returns through 15 kohm to a replica diode of its
output device, the idle node carries 19.5 pF of MIM, and the output devices
are 40/0.15 um.

11 Pump units in triode at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: at slow and vctrl 1.4 V the PMOS units left saturation and the
up/down mismatch reached 6.3 %.

Fix: PMOS units of 96 um and wider switches (1.75 % at slow).

12 Feed-forward kicked iref and over-corrected
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the buffer's feed-forward sinks sat on the iref line and moved it by
2 mV, 1.5 % of the pump current. The first feed-forward also over-corrected
the idle node by up to 84 mV, which a check of one sign of the swing did not
show.

Fix: the switched currents have gate lines of their own, the feed-forward
is 15 fF and 20 uA, and the bench measures both signs.

13 Detector too slow for the larger pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the larger pump's switches gave an up/dn skew of 64 ps and cut the
fast reset pulse to 250.0 ps.

Fix: final drivers of 6/12 um with the stages before them doubled, and delay
inverters of L 0.205 um (253.6 ps at fast, 392.3 ps at slow).

14 Spur read low on a coarse grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the tone fit resampled vctrl at 256 points a period and under-read
the spiky ripple (0.69 of the true value on a test pulse).

Fix: 2048 points a period, with a narrow-spike test.

15 Preset divider too slow for the new C1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the 2 x 20 kohm preset divider settled the 46 pF C1 only to about
51 mV in 2 us, and mismatched switches left 6 mV.

Fix: 2 x 5 kohm with matched switches.

16 Up current cut during long pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: in the loop bench's settling run each long up pulse steps vctrl by
several hundred millivolts, and the PMOS unit drains step with it. Their
gate-drain capacitance lifted the 5 pF vbp line by about 15 mV and cut the
up current by about a sixth for the rest of the pulse, so the pump gave
59-85 % of the ideal charge in the first cycles.

Fix: eight MIM capacitors from vbp to vdd (about 14 pF). A low-pass filter
on the replica amplifier's vctrl input was tried first and raised the model
error, because the amplifier's quick pull on vbp helps the units in a step.

17 Mismatch at slow rose with the vbp capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: at slow the source units are at the edge of saturation at 1.4 V on the
1.71 V supply, and with the added vbp capacitance the mismatch there rose
from 5.12 % to 5.55 %.

Fix: PMOS code switches (and the replica's copy) widened from 24 um to 48 um,
which gave 4.25 %.

18 Cascoded units out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: a trial with a cascode between the code switches and each steering
pair, meant to hide the units' drain capacitance from the step of vctrl,
left the sink at 0.95-1.34 mA instead of 1.45 mA for cascode gate voltages
of 0.95-1.1 V. The L = 2 um sink units need about 0.35 V, and the
0.4-1.4 V window leaves no room for a cascode on either side.

Fix: none. The cascode was dropped.

4 Bias, peak detector and output buffer
=======================================

Each entry gives what failed, its cause and the fix.

Start-up pull-up stopped the slow-corner model
   A single pfet_01v8 of W 0.42 um and L 20 um as the start-up pull-up made
   ngspice stop at ss and 125 C with "Pclm is not positive" (the L = 20 um
   bin). The pull-up was first split into two L = 10 um devices and later
   replaced by a res_high_po (see below).

Start-up turned off before the core ran
   With a strong start-up device (1/0.5 um) the core stayed at 0.2 uA a
   branch after a fast supply ramp. The start-up output dropped as soon as
   its sense device saw any current, and the weak PMOS pull-up could not
   hold it up. The pull-up is now a 1.2 Mohm res_high_po (1.5 uA), so the
   start-up only clears near the working nb.

Start-up kick clamped pb to nb
   At ss, -40 C and 1.71 V the kick device from pb into nb held pb and nb
   at the same 0.58 V, where neither the PMOS diode nor the NMOS diode
   conducts. The start-up never cleared and the outputs stayed at 1.2 uA.
   The kick now pulls pb towards vss (0.42/1 um), and the sense device MS2
   is LVT so that it clears su below the working nb at every corner.

Pump reference tracked the supply
   The first pump reference was the tail leg's share of vdd across an R1
   replica. Icp x R1 moved exactly with vdd, from -5.0 % at slow to +5.05 %
   at fast, which misses the 5 % window before any other error. The pump
   reference is now a bandgap current (two PNPs, VBE/R plus dVBE/R, all
   res_high_po of the R1 width), whose product with R1 stays within
   -3.0 % to +0.7 % of the typical value over the corners and two
   crossings. The tail leg
   keeps its share of vdd.

Bandgap settled in its low-current state
   The first bandgap loop settled at 0.6 uA a branch, with both emitter
   nodes set by the resistors and the PNPs off. Its start-up sensed a copy
   of the branch current and cleared too early. The start-up now senses
   the emitter of QA with an LVT NMOS, so it holds its kick until QA
   conducts.

Bandgap amplifier without headroom when cold
   At ss, -40 C and 1.71 V the emitters sit near 0.84 V and a regular PMOS
   pair needs about 1.1 V of Vsg, so the amplifier tail reached vdd and the
   pump current went to 83 uA. Tapping the emitter resistors at half VBE
   fixed the headroom but doubled the amplifier offset referred to dVBE,
   which moved Icp x R1 by -11 % and +8.5 % at the crossings. Both
   amplifiers now use pfet_01v8_lvt pairs at the full VBE.

Buffer swing short at the first sizes
   With 4 um first-stage pairs, 20 um second-stage pairs and 300 ohm
   first-stage loads the swing was 0.52 Vppd at tt. The second stage did
   not switch its whole tail because the first stage gave only 0.49 V
   differential peak. The first stage now has 8 um pairs and about
   920 ohm loads, and the second pair is a 28 um LVT pair, which also
   keeps its tail out of triode at the slow corner.

Detector trough followers too weak
   With 1 um followers the trough detector fell about 0.2 V behind the
   trough at 4 GHz, so u - l never reached the threshold. The followers
   are now 8 um (NMOS) and 16 um (PMOS).

Detector trip moved with the tank common mode
   With the peak followers' bodies at vss the trip share moved by 2 % for
   0.1 V of tank common mode at the slow corner (85.5 % at the low common
   mode). The peak followers and their replica now sit in deep n-well
   with the body at the source.

Detector trip drifted with temperature
   With replicas as wide as the followers the trip share rose with
   temperature, from about 86 % at -40 C to about 90 % at 125 C at 1.71 V,
   because the rectifying followers' drop grows with temperature and the
   replicas' does not. A headroom replica at the foot of the divider (a strong and a
   weak inversion NMOS) centred tt, slow and fast but moved with process,
   so ss at -40 C tripped at 85.4 % and ff at 125 C at 90.4 %. It was
   removed. The replicas are now half the followers' width, and the trip
   at the nominal common mode stays within 86.4-88.4 % over the three
   corners and both crossings.

Second balance in the bandgap leg
   With RCA and RCB equal, the operating point at ff and -40 C came out with
   both pnps nearly off, ea = eb = 0.65 V and ib_cp at 33 uA, because the
   start-up device turns off once ea is near 0.45 V at -40 C. RCA is now
   10 % longer than RCB, so ea lies above eb whenever the pnps are off and
   the amplifier drives the leg up.

Pump reference mismatch too large
   With the 4/1 um amplifier pair, 2/2 um loads and 10/2 um mirrors, ten
   samples at tt gave a sigma of 2.5 % and a worst Icp x R1 of -5.5 %. The
   pair is now 20/8 um, its loads 8/8 um and the mirrors 20/4 um (sigma
   about 1-1.5 %). Loads of 4/16 um were tried first and shifted Icp x R1 by
   -1.9 % at ff and 125 C.

Trim kick stopped the simulator
   An .ic kick of 0.8 V on the tank forced 0.2 A through the coil and
   ngspice stopped with "timestep too small". The trim runs start the tank
   with a half-cycle current kick instead.

Tail codes stepped in one transient
   Stepping the tail codes down in one continuous run gave currents that did
   not rise with the code, because the tail mirror line settles slowly after
   a large bit change (8 to 7). Each code is now a run of its own from the
   operating point, and the core current, which ripples by about 3 % over
   20 ns, is averaged over 10 ns.

Detector too slow near the threshold
   The 0.45 pF hold capacitors and the 5 uA comparator needed more than
   10 ns near the threshold. The holds are now 0.13 pF and each code runs
   20 ns.

Detector trip rose with temperature again
   With half-width replicas and the AC-coupled input the slow corner tripped
   about 4 points above tt, because the rectifier drop grows when hot. The
   replicas now run at 8 and 16 times the followers' current density, and
   tt, slow and fast trip within one 0.5 % step.

Trim stopped three codes above the edge at slow
   The tail reference was a share of vdd over res_high_po and fell 21 %
   at slow (39.4 uA), while the current the tank needs to reach the
   detector's trip fell only about 4 %. The trip came at code 14 against a
   fitted edge at code 11.5, an edge distance of +3.46 codes. 35 uA of
   ib_tail now comes from the constant-gm mirror and 16 uA from the V/R
   leg. V_lim at slow rises with that reference, so MUR was widened to
   1.5 um and the divider lengthened to keep the trip share at 85.6 %. The
   edge distance is now +0.36 to +0.40 codes at tt, slow and fast.

res_xhigh_po in the tail leg lost the operating point
   Half of the tail leg resistor was made a res_xhigh_po, for its negative
   temperature coefficient. At slow the operating point came out with vr
   near -43 kV and no tail current. The kit's model makes the body
   resistance depend on the voltage across it and on the substrate bias.
   The tail leg stays res_high_po.

Planted VCO fault passed with the new tail reference
   With ib_tail at 49.0 uA at slow, the quarter-width NMOS pair of
   tests/faults/vco_quarter_nmos_pair.patch reached a loop gain of 3.04 at
   slow on a patched netlist copy, so it no longer fails startup_gain
   (limit 3). The PMOS pair and the tail carry most of the gain. The fault
   stays in as a listed miss, and a second fault draws the pair at 14 um
   (a dropped digit), which gives 1.62 and fails the row.

5 Reference path and counters
=============================

1 refmux held by a dead input at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first refmux released a dead side only through ref_lost. In the hold
bench at tt and 125 C the operating point left input B enabled while B was
never driven, so A's request waited on B's enable for ever and ref never
toggled (clk_logic made no edge). Any dead side that powers up enabled does
the same in silicon, and ref_lost cannot help because it flips the select to
the dead side. The fix is a starvation timer on each side: the picked input
counts its own rising edges while the other side still holds its enable and
clears that side at the fourth. A live input lets go within 1.5 of its periods,
so the timer only ever clears a dead one, and ref_lost no longer needs an
asynchronous path into the flip-flops.

2 Stimulus times rounded in the PWL sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first benches wrote PWL times with six significant digits. Past 10 us that
is a 100 ps grid, so 30 ps edges collapsed and ngspice warned of
non-increasing PWL time points. Times are now written with twelve digits.

3 Switching run over its time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first switching run covered 1.9 us with a 20 ps step and ran past
4 minutes at tt, because the kit's MOS model costs about 0.7 ms a time point
for the 400 devices. The events were moved closer together (1.05 us in all)
and the step limit raised to 100 ps, which still gives 80 points a reference
period.

4 Power-up deck over its time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Five copies of the cells in one power-up deck ran past 6 minutes at tt,
because they share one time step and each copy steps on the others' edges.
Each case is now a deck of its own (15-26 s of CPU).

5 False lost edges at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a dead strapped input stuck high, the picked side's flops settle only
as the supply comes up, so ref rose once to the dead input's level during
reset. That edge was taken as ref's first, and the 24 ref_b edges before the
ref_lost switch were counted as lost. The count now starts at the first ref
edge that follows an input edge.

6 First pulse spent when the input starts after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A power-up case with ref_a low during reset and its first edge 0.5 ns after
rst fell gave powerup_late_lost 1 at tt on the cell whose picked side had no
reset. The operating point left that side's flip-flops cleared, so ref_a's
first pulse set the synchroniser and the enable and never reached ref (the
first edge of ref came 8.2 ns late). The other cases did not show it,
because their input ran during reset and the count started at the first edge
of ref. rst now holds the picked side's flip-flops set, and the case gives 0.

6 Closed loop
=============

Each entry gives what failed in the loop bench, its cause and the fix.

Divider count off by one with an ideal divider
   The count of tank edges between divider edges read 33 and 31 in
   alternate periods although the divider divided by 32. The divider's
   delay was close to a whole number of tank periods, so its edges fell
   within a picosecond of a tank edge and moved to either side of it.
   The divider edges are now moved back by their mean phase against the
   tank edges, to midway between two tank edges, before the count.

First divided period short after reset
   The divider run counted 30 tank cycles in the first period after the
   TSPC reset was released at 1 ns. The CML stages were still starting
   from the tank kick and gave a divide-by-4 edge half a period early. The
   reset is now held for 3 ns in the oscillator runs and 4 ns in the
   transistor run, after which the first period is whole.

Detector started with a pump pulse pending
   The settling run slipped a cycle at the start. The operating point left
   the PFD's divider flop set, so the first reference edge cleared it and
   the divider edge that followed opened a dn pulse for a whole period. The
   bench now starts both detector flops cleared with .ic and fails the run
   if up or dn is high before the first edge.

Watchdog set at the start of the transistor run
   ref_lost rose 0.2 ns after lost_clr fell, before any reference edge. The
   watchdog's counter can come out of the operating point full, and only
   clk_logic edges clear it. lost_clr was held until the reference had
   run 1.5 periods. Since the watchdog is cleared by rst, the hold is gone.

First reference edge swallowed by the multiplexer
   The detector saw its first reference edge one period late, so the
   divider edge before it drove a dn pulse for a whole period. At tt,
   refmux leaves its operating point with neither input enabled and needs
   one whole pulse on ref_a for its synchroniser and enable flops.
   Setting those flops with .ic did not hold. The bench now sends one
   pre-roll pulse while the divider is held in reset. At slow the pulse
   reached the detector, because there the multiplexer already passed
   ref_a, so the bench probed again without the pulse in that case. The
   pre-roll pulse and the probe went once refmux took rst (see the priming
   entry below).

Control input of the VCO left out of the loop
   The transistor run gave a correction ratio of 0.59, and vctrl moved as a
   ramp without the step that C2 should show after each pump pulse. The
   varactor gates and their bias resistors put about 2.8 pF in series with
   about 0.5 kohm on vctrl, four and a half times the filter's C2. The settling run now
   loads vctrl with that R-C, measured at the corner, and drives the
   behavioural VCO from the capacitor's voltage. The filter itself was not
   changed (see the loop note for the effect on the phase margin).

Control voltage kicked by the tank's start
   With drawn C2 near zero, the tank's start lifted vctrl by about 45 mV,
   which decayed with about 18 ns, so the ten cycles drifted 2.7-3.3 ps a
   cycle. The transistor run now holds rst for 64 ns while the oscillator
   settles and takes its starting vctrl from a lock-point run with vctrl
   floating, repeated until the lock voltage is within 5 mV.

Divider unloaded in the oscillator deck
   fdiv drove nothing in the oscillator deck, so the alignment of the
   reference edges was 44 ps off. The deck now loads fdiv with the PFD and
   its wire load.

Detector balanced off zero
   The detector balances with the divider 54-78 ps early, because its inputs
   trip well below vdd/2 on the divider's 175 ps edge, and a start at 0 ps
   drifted. The bench measures the offset and starts there.

Detector offset taken with the source's reference edge
   The transistor run drifted 2.05 ps a cycle at tt (lock_start_drift,
   2 ps), with the divider getting later. Its trace showed the tank within
   50 ppm of the lock point run up to the release of rst, so the
   oscillator's start was not the cause. After the release, vctrl averaged
   4-7 mV below its value before it and the tank ran about 270 ppm slow,
   because the pump gave net dn charge in each cycle. The offset deck drove
   the detector's ref pin from the 30 ps source, whose edge rose in 24 ps,
   while refmux's output in the core rose in about 115 ps. The offset deck
   now takes its reference through refmux and static_div2, and the offset
   at tt moved from -67.0 ps to -42.8 ps. The drift fell to 1.27, 1.48 and
   0.78 ps at tt, slow and fast, for 26 s more CPU in the offset deck at tt.

Multiplexer priming guessed from another deck
   The bench primed refmux with one pulse during reset when a short deck of
   refmux alone showed that it spent its first pulse. With the re-sized
   filter the whole core's operating point left the picked side already
   enabled at tt, so the priming pulse reached the detector and the run
   failed with a pump pulse pending. The picked side's flip-flops had no
   reset, so their state came from the operating point of the whole deck.
   For a time the bench ran the core again with the other priming, which
   took 634 s and 621 s of CPU at tt in the CI run of 5c7585a. rst now holds
   the picked side's synchroniser and enable flip-flops set, so the core run
   sends no pulse during reset, its first placed edge reaches the detector
   whatever the operating point, and the second core run is gone.

Singular matrix in the first operating-point iteration
   The bias cell's pnp gave a singular-matrix message in ngspice's first
   operating-point iteration, which the bench treats as an error. Every loop
   deck sets ``.option noopiter``.

Settling figure moved between identical runs
   Two sign-off runs of the same cells gave lock_typical_settled 1.44 ps
   and 1.76 ps. The behavioural divider edge rose in 31 ps against a time
   step of up to 20 ps, so a step 0.5 % shorter moved the figure from 0.10
   to 0.32 ps, and machines that differ in the last bits take different
   steps. The edge now takes the transistor divider's measured rise
   (175 ps at tt), and the same step change moves the figure by 0.003 ps.

Larger C1 outlasted the preset
   With C1 doubled to 99 pF for phase margin, vctrl had not settled through
   the preset divider and R1 when the band count began, and the logic bench
   chose the wrong band for a target 1.75 band steps from band 8 on the tt
   and fast tables. The logic now holds the preset for 128 cycles.

Model error of the settling run from vctrl beyond the supply
   The settling run's 1 ns start error at tt (band 4, lock at 0.962 V)
   drives vctrl to 1.70 V, and the linear model would take it to 2.3 V. In
   the bench's own settling deck an ideal behavioural pump gave a model
   error of 4.8 %, and the same pump cut to zero over the last 150 mV below
   vdd gave 24.7 %, so the pump alone cannot meet the 20 % row there. The
   vbp capacitors, the wider code switches and a 0.31 pF drawn C2 (as much
   as the phase margin at slow allows) brought the error from 27.4 % to
   23.3 % at tt, from 22.6 % to 20.04 % at fast and from 18.5 % to 13.2 % at
   slow in runs made while designing. The tail reference change then moved
   the lock points, and the CI run of commit fabb443 gave 26.2, 30.8 and
   13.5 % at tt, slow and fast, with the error following the lock point.
   The row is missed at tt and slow.

Linear pump in the loop model
   The model kept the full Icp at every vctrl, while the settling run's
   first pulses lift vctrl by about 0.76 V toward 1.7 V, where the pump's
   source units lose current, so model_agreement missed at every corner
   (32.1, 23.8 and 26.8 % in the CI run of commit b6a953e). The model and
   loop benches now measure the pump's up and dn currents against vctrl at
   the loop's code at 22 operating points, and the model's time-domain path
   follows that curve and stops vctrl within the pump's reach. The loop
   bench at tt then gave 5.40 % (27.0 % with the ideal pump on the same
   run) and at slow 5.44 %. A DC sweep of the pump was tried first and ran
   out of time, because under ngbehavior=hsa every point restarts with gmin
   stepping.

Settling run's reference from an ideal source
   The settling run took its reference straight from a 30 ps source while
   the divided clock's edge is about six times slower, so the detector
   settled with an offset that the transistor loop, whose reference passes
   refmux, does not have, and the static error at slow read -97.1 ps
   against the project's 100 ps. The reference now passes refmux and
   static_div2 as in the ten-cycle run, which gave -45.8 ps at tt against
   -69.8 ps from the source. With refmux in the path a 20 ps largest step
   stopped at 164 ns with a time step too small in the bias cell, so the run
   takes 19 ps.

Settling run stopped by its own time-out
   With the reference through refmux the settling run takes about 9
   CPU-minutes, and in a signoff run with every core busy it passed the
   bench's 12-minute guard at every corner after about 430 s of CPU, so the
   loop bench printed no lock figures. The guard is now 28 minutes, as for
   the ten-cycle run, and only stops a run that hangs.

Lock cases without the corner's supply
   The filter model of the logic bench now stops unless it is given the
   corner's supply (+vdd=), so that its preset follows vdd/2. The model
   bench's own lock cases, which run the same models on the measured pump
   table, did not pass it, and the model bench failed at every corner
   before it printed lock_time. They now pass the same supply option as the
   logic bench.

Copies of bench decks chose another band
   A copy of the loop bench's oscillator search, run directly in ngspice,
   gave tank frequencies about 0.5 % lower and chose band 3 at 0.715 V
   instead of band 4 at 0.962 V at tt. signoff runs ngspice with its own
   .spiceinit (``ngbehavior=hsa``) through SPICE_USERINIT_DIR, and the copy
   had none. Copies of bench decks are now run with the same setting.


7 Calibration logic and its models
==================================

Each entry gives what failed, its cause and the fix.

Search threshold against the end bands
   The cal_error threshold is 3 counts of 256 (1.17 %), which a target
   halfway between two bands needs at the widest band step (1.51 % at
   slow). The fast table's least upward reach of an end band is only 2.84
   counts, so a target just beyond band 0 passes the search. The lock
   time-out then raises cal_error in the end band, which the coverage-edge
   cases at 1.0 and 1.5 of the reach show. The span and step of the bank
   set this margin.

Register writes lost after reset
   Writes in the first two cycles after reset release are ignored, because
   the reset is released synchronously. The bench waits four cycles.

Model hung before reset
   In the 10 ps before reset took hold the VCO model saw unknown band bits,
   gave a frequency of 0 and looped with no delay. It now uses band 8 while
   the codes are unknown.

Lock monitor fired on delta cycles
   The monitor that checks lock against preset, ref_lost and cal_error fired
   on the order of events within one time step. It now samples 1 ps after a
   change.

Multiplexer model's set lost to a stale clear
   When the pick changed under rst, set rose and clear fell in one time
   step, and the model's flip-flops could see the rising set while the old
   clear still held, then keep the side cleared until its next edge, which
   the circuit does not do. Found in the review of the changes after CH-3.
   The model now applies the set again when clear falls while set is
   high. The 60 logic cases pass with the change, as they did in the CI run
   of commit fabb443.

Logic cases outside the drawn bank's range
   With the extracted bank the VCO tables at tt cover about 3.45-4.14 GHz
   against 3.52-4.32 GHz on the schematic. The out_of_range_low case at
   108 MHz (3.456 GHz) then fell inside the coverage and locked, and the
   ref_step case's 3 % step up (4.12 GHz, above the specified 4.05 GHz)
   landed at the top of band 0 and did not lock within its limit, which the
   specification does not ask of the design. The low case now uses 104 MHz
   (3.33 GHz) and the step goes 2 % down to 3.92 GHz, so each case again
   tests what it names. The logic bench passes its 60 cases on the new
   tables.


Trim handed over before the gate line closed
   The trim returned its code and lowered tail_fast on the same clk_logic
   edge, and TAIL_OVR did the same, so the returned code's step reached the
   tail through the gate-line filter's 0.8-1.3 ms time constant. The band
   search, the pump code and the lock then ran one code (0.30-0.50 %) away
   from the trimmed current, and three codes after TAIL_OVR. The trim now
   holds tail_fast high for 32 clk_logic cycles after its last code change
   before the search starts, TAIL_OVR is applied at the start of the preset,
   and the logic bench and the trim preset vctrl at vdd/2 as the chip does.
   The VCO model follows the code through a first-order gate line, and the
   tail bench prints the tail current at the search's first window, 0.13 %
   from its settled value at tt.


Band picked near the fold of its tuning curve
   At ss, 1.71 V and -40 C every band's frequency peaks near vctrl 1.3 V
   and falls above it. For 4.000 GHz band 8 lies 1.73 counts of 256 below
   the target at the preset and peaks only 3.0 MHz above it, and band 7
   lies 2.38 counts above, so the nearer-band pick takes band 8 at some
   phases of the reference. The loop then drives vctrl to the top, where
   the frequency is within a few MHz of the target, every window slips,
   and the lock time-out steps to band 7: lock from reset took 35.33 us
   with the 125 MHz reference started at 0.85 of its period. The model
   bench's row lock_time_slow_cold shows it. Not fixed: an aim of the pick
   one or half a count above the target from band 7 up, and a time-out
   after two windows, each missed a logic bench check or 30 us
   (doc/attempts/lock_time_slow_cold_1.rst to _3.rst). The bands overlap
   too little at this crossing (vco_band_span) for the picks tried, with
   each count read up to one count off.

8 LC VCO device voltages and supply pushing
===========================================

Each entry gives what failed, its cause and the fix.

Bank switches and varactors beyond 1.95 V
   At the preset code the off bank switches saw 2.664 V between gate and
   source at tt (2.785 V at fast), because an off plate sits at vdd
   through 40 kohm and swings about 0.85 V around it while the switch gate
   is at 0 V. The varactors saw 2.133 V between gate and well at vctrl
   0.4 V, and at fast the NMOS pair saw 1.974 V from drain to body. The
   fix planned for the bank biases the off plates near vdd/2, which does
   not help the varactors or the core, so the preset amplitude must also
   be capped. Not fixed yet.

Pushing read steep after a short settle
   Supply pushing measured 6 ns after the kick read -391 MHz/V at tt
   against -287 MHz/V after 30 ns, because the bank plates and the tank
   common mode settle over about 20 ns and differently at each supply.
   The pushing runs now settle for 24 ns and read within 1 % of a 30 ns
   run.


9 VCO tail mirror
=================

Each entry gives what failed, its cause and the fix.

Reference-side DAC gave too much current
   The first tail DAC on the reference side, with 36 reference units, gave
   8 to 10 % more core current than the unit-switched DAC at every code
   (5.51 mA against 5.03 mA at code 12 in an operating point at tt). The
   DAC units and the PMOS mirror work at about 1 V on their drains, against
   0.58 V and 0.77 V on their diodes, so channel-length modulation raises
   every copy. The reference diode now has 40 units.

DAC sum node out of headroom
   With a regular-threshold PMOS diode (pfet_01v8 4/1 um) the DAC's sum node
   sat at 0.42 V at tt, which leaves the drain switches and units too little
   voltage at slow and 1.71 V. The PMOS diode and mirror are now
   pfet_01v8_lvt, 8/1 um and 16/1 um.

Filtered line sagged through the bypass switch's junction
   With the bypass switch's body on vss, its junction on the filtered node
   leaked 45 pA at ss and 125 C, which dropped 1.06 mV across the 20 Mohm
   filter resistor and lowered the tail current by 1.23 % five time
   constants after tail_fast fell (tail bench at slow). The switch's p-well
   is now tied to the line in deep n-well, so the junction sees no voltage,
   and the change is below 0.01 % at every corner.

Trimmed code below the regime edge at fast
   With the code on the reference side, one tail device carries every code,
   and the current rises by only 0.21 to 0.25 mA a code above code 11 at
   fast. The detector still trips near 5.6 mA, but the fitted regime edge
   moved from 5.75 mA to 6.17 mA, so the trim bench at fast gives -1.74
   codes against the +-1 code row, where the unit-switched DAC gave +0.40.
   Not fixed; the row is on the pending list.

Longer tail mirror moved the trim miss to slow
   The tail current step shrinks at high codes because the tail node falls
   by about 26 mV a code (0.46 V to 0.25 V mean from code 7 to 15 at fast,
   0.06 V at the cycle's lowest point at code 15), and the 0.25 um tail
   device loses current with its drain voltage, while the mirror diode stays
   near 0.68 V. The PMOS mirror keeps 1.2 V and is not the cause. Tail
   device and diode at 0.5 um with 42 reference units met trim_edge at tt
   (+0.43) and fast (-0.51), but gave +2.43 at slow, where the higher Vdsat
   costs amplitude and the detector trips one code higher. A 1440/0.5 um
   tail gave 5.78 mA at the trimmed code at tt. Neither was kept, and the
   row stays on the pending list.


10 Drawn bank and varactors
===========================

Each entry gives what failed, its cause and the fix.

Varactor wells lowered to cut the gate voltage
   With the varactor wells at vdd the gate sees 2.14 V at tt when vctrl is
   0.4 V. Wells on a divided node at 0.88 vdd brought this to 1.91 V, but the
   C-V steps moved down with the well, and the vco bench at tt gave a span
   of 1.87 band steps and a Kvco spread of 62 %. The wells were returned to
   vdd, and the varactor voltage stays on the pending list. The off bank
   plates were moved to vdd / 2 instead, which brings the switches under
   1.95 V.

Layout drawn over its old copy
   Magic's load reads an existing vco_caps.mag, so a second ``make layout``
   drew on top of the previous drawing and kept wires that the script no
   longer draws, which gave metal3 spacing errors that were not in the
   script. The layout target now empties build/layout before Magic starts.

Extracted bank doubled the loop's CPU time
   Magic extracts every finger of the bank switches and varactors as a
   device of its own, so the extracted vco_caps holds 152 devices against
   44 in its schematic. Every bench that holds the VCO slowed down, the
   ten-cycle core run from 515 s to 1012 s of CPU at tt, and the signoff
   run of the CI run of commit b6a953e summed 264 CPU-minutes of ngspice
   against 159 before. The switches were redrawn with 20 fingers instead of
   60, their widths chosen on the caps bench so that every bit keeps its
   capacitance step within 0.1 fF, which cut the vco bench at tt by 18 %.
   Wider varactor fingers moved the C-V curve through the kit's width bins,
   and metal2 straps on the switch stripes added 5-17 fF to each plate, so
   neither was kept. The benches now simulate Magic's extraction with each
   transistor's fingers joined into one multi-finger device, as the
   schematic writes it, which cut the vco bench at tt from 418 s to 308 s
   of CPU in runs side by side.

Settling run through refmux over the CPU ceiling
   With its reference through refmux and static_div2, the settling run's
   fixed 19 ps step cost about 600 s of CPU a corner in the CI run of
   commit 5a6f87e, against 156 s without refmux, and that run took 218.8
   CPU-minutes against 190. Most of the points fell where nothing moves,
   while a longer fixed step moved the static error by 7-13 ps. The
   settling and offset runs now take a largest step of 200 ps with trtol
   1, the pump bench's charge and lock runs 100 ps with trtol 0.5, and
   every run uses ngspice's KLU solver, which gave the core run's
   waveforms within 0.001 fs at three quarters of the CPU time.

Operating point lost on KLU
   In the first CI run on KLU, the pump bench's coarse run of sample 8 at
   fast failed every gmin and source step after an alter of the band code,
   and ngspice's fallback, a transient operating point, dropped the tank's
   .ic kick. Two bands never started and the bench stopped on a band order
   that made no sense. Sparse had converged on the same deck. A run whose
   operating point falls back past source stepping on KLU is now repeated
   on Sparse, and on Sparse it fails the run.


11 VCO phase noise
==================

Each entry gives what failed, its cause and the fix.

Tail line sets the VCO phase noise
   With the tail mirror's gate line tied straight to itail, the vco_noise
   bench estimates -98.2 dBc/Hz at 1 MHz at tt, against -110. The bias
   cell's noise on ib_tail is multiplied by the mirror onto the tail, whose
   frequency gain is 726 MHz/V, and gives 98 % of the total, 18 dB above the
   core's own -116.6 dBc/Hz. The fix is the low-pass filter on the mirror
   gate line (119-200 Hz) with the tail_fast bypass, after which the bench
   gave -115.15 dBc/Hz at tt on the extracted bank in the CI run of commit
   b6a953e, with the tail line 14.8 dB under the core.

Tail noise weighted by the wrong impedance
   The noise bench took the tail node's voltage noise with the tank held at
   frozen bias points, where a pair device in triode holds the node at
   4-17 ohm, and weighted it by the node's gain in Hz/V measured in the
   running core, about 60-70 ohm there. The tail read about 15 dB low
   (-130.3 dBc/Hz against about -116 at tt), and the total -115.2 dBc/Hz
   against about -112.5. Every tail-line source is now weighted by its
   noise current into the held node times the pushing in Hz/A. The tests
   had not caught it because pytest's approx keeps an absolute tolerance of
   1e-12 beside a relative one, which passes every density far below it;
   the density comparisons now set abs=0.

Tail device noise above the core's budget
   With the weighting corrected, the tail device's own noise current gave
   -112.5 dBc/Hz at tt, with the tail line 0.3 dB under the core. The tail
   device now has 12 ohm of degeneration and the mirror diode 864 ohm at
   1:72, which gives -115.1 dBc/Hz at tt. A 3.7 pF capacitor at the tail
   node raised trim_edge to +2.48 codes at tt and was dropped, and a 1:144
   diode with 1.73 kohm gave the same noise but a bypass settling of 618 ns
   at slow. The tail line stays 1.8-6.5 dB under the core against 10 dB.

Detector window after the tail degeneration
   With the tail degenerated, the signoff run of commit 61f616d gave a
   voltage-limited amplitude of 1.651 V at slow against 1.715 V before, while
   the detector's trip stayed at 1.496 V, so the trip sits at 90.6 % of V_lim
   against the 85-90 % window. The degeneration drops about 84 mV at the
   voltage-limited current of 7 mA, which is the likely cause. A threshold
   lowered to g1 - g2 = 0.960 vdd (MUR 0.75 um, RT1 5.5 um, RT3 22.5 um)
   met the three trip rows and trim_edge at every corner, but slow then
   trims to code 12, and on the tables made with it one logic bench case
   chose a band 1.97 counts from the target against 0.79 for the nearest
   (trim_edge, attempt 4). Not fixed: the threshold stays, and the rows
   stand on the pending list.

12 Output buffer and crossings
===============================

Buffer swing lost at the cold slow crossing
   The buffer's tails were mirrored from the constant-gm output ib_buf,
   which falls to about 33 uA at ss, -40 C and 1.71 V with res and cap high.
   The swing there was 0.568 Vppd, and 0.592 Vppd at ff, -40 C and 1.89 V
   with res and cap high, against the 0.6 Vppd floor, while the three
   corners passed. The buffer now takes ib_clk (13.4 uA at tt, twice the
   pump leg's bandgap-over-res_high_po branch) through a mirror of equal
   2/1 um units, its gate bias sits at 0.66 vdd and its first pair is LVT.
   The least swing is 0.664 Vppd at slow and 0.771 Vppd at the crossings.
   Neutralising capacitors on the first stage lowered the swing by 0.02 to
   0.07 Vppd and were dropped, because the 250 fF output node, not the
   first stage, limits the speed.

Noise decks left on the old bias ports
   The model bench's noise decks were written while the bias cell gained
   ib_clk, and still instanced bias with seven outputs and fed the buffer
   from ib_buf. Merged together, the bias instance had one port too few.
   They were mended by reading before any run, and now take ib_clk.

Bias power over its row with an unused output
   After the output buffer moved to ib_clk, the constant-gm output ib_buf
   still drew 49.7 uA into its bench diode, and bias_power read 0.777 mW at
   tt against 0.73 mW. ib_buf, its mirror MO_buf and its route capacitor are
   removed, which gives 0.687 mW at tt with every other output unchanged.
   The tail bench built its bias instance from a slice of its list of other
   outputs, which then reached ib_cp and gave a wrong port count; the slice
   now ends one earlier.

Preset left C1 behind R1
   The preset divider drove vctrl only, and C1 followed through R1 (R1 x C1
   of 0.38-0.51 us), so 2 us into the preset vctrl was still 20.6 mV (tt)
   and 41.9 mV (slow) from vdd/2 against 10 mV. An NMOS switch across R1
   inside lpf, on a new preset pin, now charges C1 with vctrl, and C2 is
   drawn 0.2 um smaller to keep its total with the switch's drain. The
   error is 0.32, 5.29 and 1.35 mV at tt, slow and fast, and the locked
   loop's spur and static phase error did not move.

13 VCO tuning budget
====================

Start-up fault margin bounds the bank
   The planted quarter-width NMOS pair fails startup_gain by only 2-5 %
   (2.855 to 2.944 against 3 at slow). A bank re-centred to raise band 15
   at slow by about 1 % or more (attempt 3 of the tuning rows, 4.5 %) gave
   3.13, so the fault passed. The bank was not re-centred, and the design is
   not weakened to restore the fault's margin.

Pump codes read after the model's runs
   The model bench reads rtl/pump_codes.svh only after its simulations
   finish, so restoring that file while a model run is in progress changed
   the run's result without a message. One run of attempt 2 was discarded
   for this reason.

14 Crossings runner
===================

Library cells left out of the crossing netlist
   The first crossing runs failed the divider, counter, refpath and
   refpath_hold benches with an unknown subcircuit dff, because the runner's
   netlist held only the cells each bench lists and not the library cells
   under them. It now adds each bench cell's library cells once, and its
   netlist matches signoff's for the pump bench subcircuit by subcircuit.

Crossing tables written from one checkout's results
   A subset run replaces only its own records in build/crossings/results.txt,
   but the records are kept in the checkout that made them. A subset rerun
   in another checkout wrote doc/crossings.rst with that subset alone. The
   earlier records were joined back by bench before the tables were written
   again, so every table now names the commit of its own runs.

15 Sign-off runs
================

Model bench stopped by the sign-off time-out
   On 2026-12-25 the machines ran the same decks about 2.5 times slower
   than the day before (the divider bench at tt took 8.6 CPU-minutes alone
   against 3.5), and the model bench at tt, which runs for about 12 minutes
   alone, passed its 14-minute time-out in a CI run beside the other
   benches, so phase_margin and the rows after it had no value and the
   filter fault could catch nothing. The ngspice runs' own guards counted
   wall time, so runs that shared a core came closer to them too; two
   runs had used over 90 % of theirs in CPU alone (the vco bench's tuning
   run at fast 648 s against 660, the model bench's pump sweep at fast
   227 s against 240). Each ngspice guard now counts the run's own CPU
   time, the guards of runs that used over half of theirs are doubled, the
   model bench has 20 minutes, and every command's time-out is doubled in
   the configuration.
   A two-core CI run with only the model bench's time-out raised then
   failed on the flow bench, which passed its 10 minutes in the same way;
   with every time-out doubled the six-core CI run of commit 812b94a exited
   with status 0.
