.. ----------------------------------------------------------------------------
.. bias.rst  Bias cell datasheet
.. ----------------------------------------------------------------------------

==================
Kisora bias cell
==================

1 Design
========

The bias cell (``bias``) gives seven reference currents, each sourced from
vdd into a diode-connected NMOS in the receiving cell. Four of 50 uA come from
a constant-gm core and feed the two CML dividers, the converter and the
amplitude detector.

The VCO tail reference (ib_tail) adds 35 uA from the constant-gm mirror to
16 uA from a share of vdd across two res_high_po resistors, which gives
48.9 uA at slow and 56.4 uA at fast. A share of vdd alone fell 21 % at slow,
where the tank needs about its tt current to reach the same share of its
voltage limit (``doc/detector.rst``).

The pump reference (ib_cp, 67 uA) is a bandgap current formed across five
units of the loop filter's R1 and two longer resistors of the same width, so
Icp x R1 depends only on resistor ratios, VBE and dVBE. A share of vdd is used
for the tail alone, because on the pump it would move Icp x R1 by the
supply's whole 5 % tolerance and leave nothing for the other errors. The
output buffer's reference (ib_clk, 13.4 uA) is mirrored from the same leg. It
follows 1/R like the buffer's res_high_po loads, so the buffer's swing holds
at the corner crossings, where the constant-gm outputs move by a third.

The amplitude detector and the output buffer are described in their own
documents (``doc/detector.rst`` and ``doc/buffer.rst``).

The schematic ``cells/bias.sch`` is the design source, drawn with wires in
signal-flow order (core and start-up, constant-gm outputs, tail leg, pump leg,
pump outputs and the pump leg's start-up, from left to right), with the reason
for each size beside the device.

2 Ports
=======

The ports of the cell are listed below in subcircuit order.

=========  ==========  =========  =====================================================
Cell       Port        Direction  Function
=========  ==========  =========  =====================================================
bias       ib_div1     out        50 uA, constant-gm, first cml_div2
bias       ib_div2     out        50 uA, constant-gm, second cml_div2
bias       ib_c2c      out        50 uA, constant-gm, cml2cmos
bias       ib_pk       out        50 uA, constant-gm, peakdet
bias       ib_tail     out        51 uA at tt, 35 uA constant-gm plus 0.347 vdd
                                  over 77 kohm, x 2
bias       ib_cp       out        67 uA at tt, bandgap current over five R1 units
bias       ib_clk      out        13.4 uA at tt, 2 x the pump leg's branch, cml_buf
all        vdd, vss    supply
=========  ==========  =========  =====================================================

3 Design detail
===============

The constant-gm core runs 10 uA in each branch (MN2 four times MN1, RS of
36 um at W 1.41 um) and its PMOS mirror gives each output five units.
The start-up senses nb with an LVT NMOS against a 1.2 Mohm res_high_po
pull-up and, until nb is up, pulls pb towards vss. The tail leg forces
0.347 vdd (a res_high_po divider drawing 1.5 uA) across two 38.6 kohm
resistors in series with an LVT PMOS-input amplifier and a PMOS pass
device, and mirrors its 8 uA twice. Four 7/2 um PMOS on pb (MO_tailg) add
35 uA into the same output.

The pump leg is a current-mode bandgap. An amplifier holds the emitters of
QA (one pnp_05v5_W3p40L3p40) and of QB (eight) equal. Branch B carries
VBE / RCB plus dVBE / RP, ib_cp mirrors it ten times and ib_clk twice. RP is
five units of the loop filter's R1 in series (19.1 kohm), and RCA and RCB
are res_high_po of the same width, so ib_cp x R1 depends on resistor ratios,
VBE and dVBE alone. Its own start-up pulls the amplifier output down until
ea rises.

RCA is 10 % longer than RCB. With equal resistors the leg has a second
balance in which both pnps are nearly off and ea and eb sit at the same
VBE / RC level, above the start-up's threshold at -40 C (ngspice found it at
ff, -40 C, with ib_cp at 33 uA). With RCA longer, ea lies above eb wherever
the pnps are off, the amplifier then raises the branch currents, and the
working point is the only balance. The operating point was checked from
initial guesses of 0.3 V to 0.7 V on ea, eb and qe at tt, slow, fast and the
two crossings, and reached the working point every time. That check was
made on the build with a 5.10 kohm R1. RCA, RCB and RP have since been
shortened together to three quarters of their resistance, which keeps every
ratio of the leg and the 10 % step between RCA and RCB, and it has not been
repeated.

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
RVR1, RVR2     W 1.41, L 166 each         38.6 kohm each, 8 uA at tt
MPP, MO_tail   10/2, 2 x 10/2             8 uA leg, 16 uA output at a similar Vsd
MO_tailg       4 x 7/2                    35 uA of ib_tail from the core mirror
QA, QB         1 and 8 x W3p40L3p40       dVBE = Vt ln 8
MGA, MGB       20/4                       6.7 uA branches, mismatch
RP             5 x W 1.41, L 15.40        Five loop filter R1 units, dVBE / RP
RCA, RCB       W 1.41, L 906.4 and 824    CTAT share, one balance only, flattest Icp x R1
MGI1, MGI2     20/8 pfet_01v8_lvt         Offset, headroom at 1.71 V and -40 C
MGL1, MGL2     8/8                        Load mismatch below the pair's
MO_cp          10 x 20/4                  67 uA from a 6.7 uA branch
MO_clk         2 x 20/4                   13.4 uA, the output buffer's 1/R current
=============  =========================  ==============================================

Each output other than ib_clk stays within about 1 % of its value for a
pin voltage from 0.6 V to 1.2 V at every corner (operating point into fixed
voltages; ib_cp within 0.4 % at tt, slow, fast and the two crossings).
ib_clk, whose pin sits near 0.82 V in the buffer, stays within 0.7 % over the
same range at tt, slow, fast and the two crossings (operating points into a
swept source, run outside the benches at commit e2eca57). The loop filter's R1
must stay one res_high_po of W 1.41 um and L 15.40 um, the unit of RP. The
pump's own mirror must not add a supply dependence of its own, because
ib_cp is already free of one.

4 Verification
==============

4.1 Benches
-----------

The bias bench runs at every corner and prints only the figures listed
below.

=========  =======================================================  ==============================================
Bench      What it runs                                             Figures
=========  =======================================================  ==============================================
bias       Operating point with a 5/1 um diode NMOS on every        ib_*_ua, ivr_ua, r1_kohm, icp_r1_v,
           output and 1 V sources on replicas of R1 and RVR1,       startup_fast, startup_slow, idd_ua, power_mw,
           then supply ramps of 1 ns and 10 us                      power_own_mw
=========  =======================================================  ==============================================

The following definitions are used by the bench.

* icp_r1_v is ib_cp times the resistance of a replica of the loop filter's
  R1, measured in the same run. The bench reads the replica's W and L from
  the lpf subcircuit in the netlist, and RVR1's from the bias subcircuit.
  The row asks for 0.255 V (66.7 uA x 3.82 kohm) within 5 % at tt, slow and
  fast, in each of ten mismatch samples at each corner.
* ivr_ua is the tail leg's current, taken as the voltage across RVR1 and
  RVR2 over twice the measured replica of RVR1.
* startup_fast and startup_slow are 1 when every output lies within 3 % of
  its operating-point value from 1.5 us after the end of the ramp on.
* power_mw includes the seven delivered currents.

4.2 Results
-----------

The figures below were printed by ``signoff sim signoff/kisora.toml bias
--corner CORNER`` at commit 0040512 on 2026-12-23.

==================  ========  ========  ========  ===============
Figure              tt        slow      fast      Row
==================  ========  ========  ========  ===============
ib_div1_ua (all 4)  49.72     51.27     51.14     45-55
ib_tail_ua          51.16     48.88     56.38     45-55 at tt
ib_cp_ua            67.10     56.04     79.93     60.0-73.4 at tt
ib_clk_ua           13.44     11.23     16.00
ivr_ua              8.081     6.425     10.16
r1_kohm             3.825     4.568     3.202
icp_r1_v            0.2566    0.2560    0.2559    0.24225-0.26775
icp_r1_v, least     0.2519    0.2517    0.2509    0.24225-0.26775
icp_r1_v, most      0.2591    0.2588    0.2583    0.24225-0.26775
startup_fast        1         1         1         1
startup_slow        1         1         1         1
bias power_mw       0.687     0.630     0.784     <= 0.73 at tt
==================  ========  ========  ========  ===============

Every row is met at every corner where it applies.

A fifth constant-gm output (ib_buf) fed the output buffer until the buffer
moved to ib_clk, and after that nothing on the chip loaded it. It was removed
at commit 0040512 with its mirror MO_buf, its route capacitor and its row.
The same command at commit e40d7ae, before the removal, printed every other
output and icp_r1_v with the same digits as above, so the remaining outputs
are unaffected. The power figures of the two runs are compared below.

==================  ========  ========  ========
bias power_mw       tt        slow      fast
==================  ========  ========  ========
with ib_buf         0.777     0.718     0.880
without ib_buf      0.687     0.630     0.784
==================  ========  ========  ========

The saving at tt is the 49.7 uA that ib_buf delivered into the bench's
diode, at 1.8 V.

The least and most icp_r1_v are over the ten mismatch samples that the same
command runs at each corner, and the start-up figures are 1 in every sample.
Icp x R1 stays within -0.3 % and 0 % of its typical value over the corners.
Over the samples it lies within -1.6 % and +1.6 % of 0.255 V, against
-3.1 % and +4.2 % at commit e40d7ae. ngspice draws each device's mismatch in
netlist order, and removing MO_buf shifts the draws of every device listed
after it, so the two runs do not hold the same samples of the same devices.
Ten samples cannot resolve the spread to better than this, and the wider
figure of commit e40d7ae is the better guide to the margin of bias_icp_r1.

4.3 Netlist check of the drawing
--------------------------------

The schematic was redrawn with wires at commit 1128225 before ib_clk was
added. The netlist that xschem wrote from it held the same 58 lines as the
netlist of commit 7b1a4fe once both were sorted (every device, its nets and
its parameters, and the port list), so the drawing gives the same circuit.
At commit 7f42761 the netlist differs from that of commit 7b1a4fe only by the
port ib_clk, MO_clk and its route capacitor cw_ib_clk.
At commit 0040512 the netlist differs from that of commit e40d7ae only by the
removed port ib_buf, MO_buf and its route capacitor cw_ib_buf.

4.4 Crossings
-------------

The bias bench now runs at the four crossings with every other block under
``make crossings`` (Kisora corner crossings, section 4). On the current
cells it gives 33.1, 79.4, 83.7 and 32.8 uA from the constant-gm outputs at
ss and -40 C, ff and 125 C at 1.71 V, ss with low passives and ff with high
passives, and icp_r1_v stays within 0.2536-0.2563 V with both start-up
figures at 1. The earlier runs below are kept for their history.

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
==================  ====================  ====================

These runs were made on the build with a 5.10 kohm R1 and a 50 uA ib_cp,
and have not been repeated since RP, RCA and RCB were shortened or since
ib_tail took 35 uA from the constant-gm mirror. Icp x R1 held at both
crossings (-1.1 % at ss and -40 C, -0.5 % at ff and 125 C, against tt). The
bias bench was also run with passives against transistors, ss with res and
cap low at 125 C and 1.71 V, and ff with res and cap high at -40 C and
1.89 V. There icp_r1_v is 0.2534 V and 0.2553 V and both start-up figures
are 1. One result falls outside the corners' behaviour and is listed as
an open item:

* The constant-gm outputs move to 33 uA and 79 uA, as a constant-gm
  current does when mobility and sheet resistance move the same way. With
  passives against transistors they reach 83.6 uA (ss, res low) and
  32.8 uA (ff, res high). The CML stages fed from them see the same
  spread, and so does 70 % of ib_tail.

The bias bench has not been run at the crossings since ib_clk was added. The
cmlbuf crossing runs of commit 4702fd2 (``doc/buffer.rst``) measured ib_clk
into the buffer's diode at 12.06 uA (ss, -40 C, res high), 14.68 uA (ff,
125 C, res low), 14.88 uA (ss, 125 C, res low) and 11.99 uA (ff, -40 C,
1.89 V, res high), against 13.41 uA at tt in the same bench. The output
buffer no longer sees the constant-gm spread.
