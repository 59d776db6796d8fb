VCO design failures
===================

Each entry gives the cause and the fix.

1. Core did not start with regular-threshold pairs
--------------------------------------------------

A first core with nfet_01v8 and pfet_01v8 pairs at 40 um and 80 um did not
oscillate at tt. The two gate-source drops added up to about 1.95 V at the
planned current density, so the tail mirror sat in triode at 1.8 V. The NMOS
pair was changed to nfet_01v8_lvt and both pairs were widened.

2. Transient with uic never started
-----------------------------------

With ``uic`` the tail mirror gate starts at 0 V and the 50 uA reference needs
about 40 ns to charge it, so the first runs showed no oscillation. Benches now
start from the operating point with a small ``.ic`` offset on the tank.

3. Bank capacitors ignored in a hand deck
-----------------------------------------

A hand-written test deck gave ``MF=`` to the kit MIM subcircuit, which takes no
such parameter, and ngspice dropped it silently (9.5 GHz instead of about
4 GHz). The xschem symbol passes the count as ``m=``, which the cells use.

4. Start-up gain 2.5 at the slow corner
---------------------------------------

The first full VCO reached a loop gain of only 2.5 at slow. The bank switches
had a Q of about 12 at 3.3 GHz and the tail gave 5.2 mA of the 7.2 mA preset
because of headroom. The switches were widened, the core was widened and the
tail mirror was given a lower overdrive.

5. Frequency drifted for 50 ns after the kick
---------------------------------------------

With a 0.5 um long tail mirror the shared gate line (about 6 pF) recovered from
the start-up disturbance with a 12 ns time constant, and the frequency moved by
0.9 % between 6 ns and 55 ns. The tail length was cut to 0.25 um, which brought
the drift under 0.1 % after 10 ns, and the bench measures after 8 ns.

6. Kvco too high and too peaked with one varactor flavour
---------------------------------------------------------

Regular-threshold slices alone gave 194-311 MHz/V with a spread of +-31 % over
0.5-1.3 V. Low-threshold slices were added (C-V step near 1.25 V instead of
0.85 V), the coupling capacitors were enlarged so the gate swing smooths the
C-V curve, and the slices were resized. The spread is now about +-22 %.

7. Regime edge beyond the tail DAC
----------------------------------

The first inductance sweep had no constraint on the regime-edge current and
chose 1.0 nH. There the edge is near 8 mA while the headroom-limited DAC gives
at most 6.4 mA, so the trim could never find the edge. The sweep now requires
an edge at or below 5.5 mA and a preset current 10 % above the edge at tt, and
it chooses 1.6 nH.

8. Kit model bins stop near 1000 um
-----------------------------------

A single pfet_01v8 of 1040 um total width found no model bin in the sweep's
decks. The sweep splits wide devices into copies of at most 300 um.

9. Bench over its CPU budget at the fast corner
-----------------------------------------------

With an 8 ns settle and a 2 ns window the vco bench used 9.9 CPU minutes at the
fast corner, against a budget of 8. The settle was cut to 6 ns and the window
to 1.5 ns. A comparison on band 8 and band 0 moved the frequencies by about
0.1 % (the same at every control voltage), well under a tenth of a band step.

10. Start-up gain check blind to the planted fault
--------------------------------------------------

With a 50 uA bench source on itail the quarter-width NMOS pair still gave a
loop gain of 3.16 at slow, so startup_gain did not catch it. The bench now
takes the tail reference from the bias cell, which gives 39.5 uA at slow as the
real V/R leg does, and the patched copy fails at 2.95. The product was not
changed for this.
