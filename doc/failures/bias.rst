.. ----------------------------------------------------------------------------
.. bias.rst  Design failures of the bias, detector and buffer
.. ----------------------------------------------------------------------------

=========================================
Bias, detector and buffer design failures
=========================================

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
