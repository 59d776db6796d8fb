.. ----------------------------------------------------------------------------
.. bias.rst  Bias, amplitude detector and output buffer datasheet
.. ----------------------------------------------------------------------------

===================================================
Kisora bias, amplitude detector and output buffer
===================================================

1 Design
========

The bias cell (``bias``) gives seven 50 uA reference currents, each sourced
from vdd into a diode-connected NMOS in the receiving cell. Five come from a
constant-gm core and feed the CML dividers, the converter, the output buffer
and the amplitude detector. The VCO tail reference (ib_tail) is a share of
vdd across two 25 kohm res_high_po resistors, so the tail current follows
vdd over R. The pump reference (ib_cp) is a bandgap current formed across
five units of the loop filter's R1 and two longer resistors of the same
width, so Icp x R1 depends only on resistor ratios, VBE and dVBE. A share of
vdd is used for the tail alone, because on the pump it would move Icp x R1
by the supply's whole 5 % tolerance and leave nothing for the other errors.

The amplitude detector (``peakdet``) follows the upper and lower extremes of
the tank and compares their difference with a threshold taken from vdd. Its
output amp_low is high while the tank's differential peak is below 87.5 % of
the voltage-limited amplitude, which the tail trim uses to find the edge of
the current-limited regime.

The output buffer (``cml_buf``) is two CML stages, AC-coupled to the tank,
that drive the converter's clock pin (250 fF between outp and outn).

The schematics in ``cells/`` are the design source, with the reason for
each size beside the device.

2 Ports
=======

The ports of the three cells are listed below in subcircuit order.

=========  ==========  =========  =====================================================
Cell       Port        Direction  Function
=========  ==========  =========  =====================================================
bias       ib_div1     out        50 uA, constant-gm, first cml_div2
bias       ib_div2     out        50 uA, constant-gm, second cml_div2
bias       ib_c2c      out        50 uA, constant-gm, cml2cmos
bias       ib_buf      out        50 uA, constant-gm, cml_buf
bias       ib_pk       out        50 uA, constant-gm, peakdet
bias       ib_tail     out        50 uA at tt, 0.347 vdd over 50 kohm, x 4
bias       ib_cp       out        50 uA at tt, bandgap current over five R1 units
peakdet    tankp       in         Tank, positive side
peakdet    tankn       in         Tank, negative side
peakdet    amp_low     out        High while the amplitude is below the threshold
peakdet    ibias       in         50 uA into the cell's diode
cml_buf    inp, inn    in         Tank, AC-coupled inside the cell
cml_buf    outp, outn  out        To the converter's clock pin
cml_buf    ibias       in         50 uA into the cell's diode
all        vdd, vss    supply
=========  ==========  =========  =====================================================

3 Cells
=======

3.1 bias
--------

The constant-gm core runs 10 uA in each branch (MN2 four times MN1, RS of
36 um at W 1.41 um) and its PMOS mirror gives each output five units.
The start-up senses nb with an LVT NMOS against a 1.2 Mohm res_high_po
pull-up and, until nb is up, pulls pb towards vss. The tail leg forces
0.347 vdd (a res_high_po divider drawing 1.5 uA) across two 25 kohm
resistors in series with an LVT PMOS-input amplifier and a PMOS pass
device, and mirrors its 12.5 uA four times.

The pump leg is a current-mode bandgap. An amplifier holds the emitters of
QA (one pnp_05v5_W3p40L3p40) and of QB (eight) equal. Branch B carries
VBE / RCB plus dVBE / RP, and ib_cp mirrors it ten times. RP is five units
of the loop filter's R1 in series (25.5 kohm), and RCA and RCB are
res_high_po of the same width, so ib_cp x R1 depends on resistor ratios,
VBE and dVBE alone. Its own start-up pulls the amplifier output down until
ea rises.

RCA is 10 % longer than RCB. With equal resistors the leg has a second
balance in which both pnps are nearly off and ea and eb sit at the same
VBE / RC level, above the start-up's threshold at -40 C (ngspice found it at
ff, -40 C, with ib_cp at 33 uA). With RCA longer, ea lies above eb wherever
the pnps are off, the amplifier then raises the branch currents, and the
working point is the only balance. The operating point was checked from
initial guesses of 0.3 V to 0.7 V on ea, eb and qe at tt, slow, fast and the
two crossings, and reached the working point every time.

The amplifier pair is 20/8 um because every millivolt of offset adds to the
54 mV dVBE across RP and moves Icp by about 0.8 %. Its mirror loads are
8/8 um and the branch and output mirrors 20/4 um, so their mismatch stays
below the pair's.

The main sizes are listed below (L in um, res_high_po W in um).

=============  =========================  ==============================================
Device         Size                       Reason
=============  =========================  ==============================================
MN1, MN2       4/2, 4 x 4/2               K = 4, L = 2 for matching
RS             W 1.41, L 36               10 uA a branch at tt
MP1, MP2, MO   8/2, outputs 5 x 8/2       Low overdrive, 50 uA per output
RSU            W 0.35, L 1200             1.5 uA pull-up, clears only near the working nb
MS3            0.42/1                     Pulls pb down without clamping it to nb
RVR1, RVR2     W 1.41, L 107.2 each       25 kohm each, 12.5 uA at tt
MPP, MO_tail   10/2, 4 x 10/2             12.5 uA leg, 50 uA output at a similar Vsd
QA, QB         1 and 8 x W3p40L3p40       dVBE = Vt ln 8
MGA, MGB       20/4                       5 uA branches, mismatch
RP             5 x W 1.41, L 20.94        Five loop filter R1 units, dVBE / RP
RCA, RCB       W 1.41, L 1210 and 1100    CTAT share, one balance only, flattest Icp x R1
MGI1, MGI2     20/8 pfet_01v8_lvt         Offset, headroom at 1.71 V and -40 C
MGL1, MGL2     8/8                        Load mismatch below the pair's
MO_cp          10 x 20/4                  50 uA from a 5 uA branch
=============  =========================  ==============================================

Each output stays within about 1 % of its value for a pin voltage from
0.6 V to 1.2 V at every corner (operating point into fixed voltages; ib_cp
within 0.4 % at tt, slow, fast and the two crossings). The loop filter's R1
must stay one res_high_po of W 1.41 um and L 20.94 um, the unit of RP. The
pump's own mirror must not add a supply dependence of its own, because
ib_cp is already free of one.

3.2 peakdet
-----------

Two NMOS followers hold the upper extreme of tankp and tankn on node u and
two PMOS followers hold the lower extreme on node l, each on a 0.45 pF MIM
with a 5 uA bias. A replica NMOS follower (gate g1) and a replica PMOS
follower (gate g2) with the same bias sit on a res_high_po divider from
vdd. Two NMOS pairs sharing one mirror load compare u - l with ur - lr, so
the followers' gate-source drops cancel and the trip depends on the tank's
peak-to-peak swing, whatever its common mode. The replicas are half the
followers' width. Their higher current density lowers the threshold as the
temperature rises, which offsets the rectifying followers' extra drop (they
conduct only near the crest, and that drop grows with temperature). All
followers have their body at the source, so the NMOS followers need a deep
n-well and every PMOS follower its own n-well.

The divider was set by simulation for a trip near 87.5 % of the
voltage-limited amplitude at tt, slow, fast and the two crossings. The
detector draws 38 uA at tt besides its 50 uA reference. Its input is
about 26 fF on each tank node at 4 GHz (small-signal, inputs at 1.0 V,
which overstates it because the followers are off for most of a cycle).

3.3 cml_buf
-----------

The inputs are AC-coupled through 0.2 pF MIM capacitors and biased at
0.6 vdd through 20 kohm res_high_po. The first stage (8 um pairs, 1.2 mA,
about 920 ohm loads) drives the second (28 um LVT pairs, 4.3 mA, about
215 ohm loads, W 20 um for the current they carry). LVT in the second pair
keeps its tail mirror out of triode at the slow corner. The buffer's input
is about 13 fF and 58 uS on each tank node at 4 GHz (small-signal, tt).

4 Verification
==============

4.1 Benches
-----------

Three command benches run at every corner. Each prints only the figures
listed below.

=========  =======================================================  ==============================================
Bench      What it runs                                             Figures
=========  =======================================================  ==============================================
bias       Operating point with a 5/1 um diode NMOS on every        ib_*_ua, ivr_ua, r1_kohm, icp_r1_v,
           output and 1 V sources on replicas of R1 and RVR1,       startup_fast, startup_slow, idd_ua, power_mw,
           then supply ramps of 1 ns and 10 us                      power_own_mw
peakdet    Differential 4 GHz sine through 50 ohm per side,         vlim_v, trip_v, trip_pct, trip_pct_cm_low,
           stepped down in 1 % steps of the voltage-limited         trip_pct_cm_high, power_mw
           amplitude (20 ns a step), at three common modes
cmlbuf     Differential 4.05 GHz sine of 1.1 V peak through 50 ohm  swing_vppd, power_mw
           per side, 250 fF between outp and outn
=========  =======================================================  ==============================================

The following definitions are used by the benches.

* icp_r1_v is ib_cp times the resistance of a replica of the loop filter's
  R1, measured in the same run. The bench reads the replica's W and L from
  the lpf subcircuit in the netlist, and RVR1's from the bias subcircuit.
  The row asks for 0.255 V (50 uA x 5.1 kohm) within 5 % at tt, slow and
  fast, in each of ten mismatch samples at each corner.
* ivr_ua is the tail leg's current, taken as the voltage across RVR1 and
  RVR2 over twice the measured replica of RVR1.
* startup_fast and startup_slow are 1 when every output lies within 3 % of
  its operating-point value from 1.5 us after the end of the ramp on.
* The voltage-limited amplitude is taken as vdd - 0.2 V, the tank's
  differential peak when each node swings from vdd down to a tail node
  that needs 0.2 V to stay in saturation. A short transient of the VCO of
  this revision at tail code 15 (band 8, vctrl 0.9 V), run outside the
  benches, reached about 1.5 V at tt, so the core is not fully
  voltage-limited at the preset code.
* trip_pct is the trip amplitude, the midpoint between the last step with
  amp_low low and the first with amp_low high, over the voltage-limited
  amplitude. The tank common mode is vdd / 2 + 0.15 V, and 0.1 V lower and
  higher for the two other figures.
* power_mw of the detector and the buffer leaves out their 50 uA reference.
  power_mw of the bias includes the seven delivered currents.

4.2 Results
-----------

The figures below were printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER`` for each bench and corner, with the schematics of this
revision.

==================  ========  ========  ========  ===============
Figure              tt        slow      fast      Row
==================  ========  ========  ========  ===============
ib_div1_ua (all 5)  49.72     51.27     51.14     45-55
ib_tail_ua          49.61     39.43     62.38     45-55 at tt
ib_cp_ua            50.06     41.70     59.73     45-55 at tt
ivr_ua              12.44     9.889     15.64
r1_kohm             5.100     6.098     4.267
icp_r1_v            0.2553    0.2543    0.2548    0.24225-0.26775
icp_r1_v, least     0.2495    0.2487    0.2489    0.24225-0.26775
icp_r1_v, most      0.2598    0.2585    0.2596    0.24225-0.26775
startup_fast        1         1         1         1
startup_slow        1         1         1         1
bias power_mw       0.721     0.659     0.826     <= 0.73 at tt
trip_pct            87.38     87.39     87.37     85-90
trip_pct_cm_low     88.38     88.39     88.37     85-90
trip_pct_cm_high    85.38     85.39     85.37     85-90
peakdet power_mw    0.0680    0.0633    0.0752    <= 0.07 at tt
swing_vppd          0.823     0.752     0.835     >= 0.6
cmlbuf power_mw     9.55      8.49      10.34     <= 10 at tt
==================  ========  ========  ========  ===============

Every row is met at every corner. The least and most icp_r1_v are over the ten
mismatch samples that the same command runs at each corner, and the
start-up figures are 1 in every sample. Icp x R1 stays
within -0.4 % and 0 % of its typical value over the corners, and within
-2.5 % and +1.9 % of 0.255 V over the samples. The bias and the detector
draw 0.789 mW together at tt, against their 0.8 mW budget. The trip figures are midpoints between 1 %
steps, so each lies within 0.5 % of the printed value.

4.3 Crossings
-------------

The benches were also run once outside sign-off, through the same scripts
with corner files for ss at -40 C and ff at 125 C, both at 1.71 V (res and
cap high and low as at slow and fast). The results are listed below.

==================  ====================  ====================
Figure              ss, -40 C, 1.71 V     ff, 125 C, 1.71 V
==================  ====================  ====================
ib_div1_ua          33.09                 79.39
ib_tail_ua          42.58                 51.74
ib_cp_ua            45.10                 54.72
icp_r1_v            0.2526                0.2541
startup_fast/slow   1 / 1                 1 / 1
trip_pct            88.38                 86.38
trip_pct_cm_low     88.38                 89.38
trip_pct_cm_high    91.37                 82.39
swing_vppd          0.792                 0.745
==================  ====================  ====================

The bias rows were run with the current bias cell. Icp x R1 holds at both
crossings (-1.1 % at ss and -40 C, -0.5 % at ff and 125 C, against tt). The
bias bench was also run with passives against transistors, ss with res and
cap low at 125 C and 1.71 V, and ff with res and cap high at -40 C and
1.89 V. There icp_r1_v is 0.2534 V and 0.2553 V and both start-up figures
are 1. Two results fall outside the corners' behaviour and are listed as
open items:

* The constant-gm outputs move to 33 uA and 79 uA, as a constant-gm
  current does when mobility and sheet resistance move the same way. With
  passives against transistors they reach 83.6 uA (ss, res low) and
  32.8 uA (ff, res high). The CML stages fed from them see the same
  spread.
* The detector meets its window at the nominal common mode at both
  crossings, but with the common mode 0.1 V higher it trips at 91.4 % cold
  and 82.4 % hot. The cause has not been traced yet.
