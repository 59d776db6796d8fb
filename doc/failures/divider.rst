Divider design failures
=======================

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
