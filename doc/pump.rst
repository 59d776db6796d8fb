.. ----------------------------------------------------------------------------
.. pump.rst  Phase detector and charge pump datasheet
.. ----------------------------------------------------------------------------

=====================================
Kisora phase detector and charge pump
=====================================

1 Design
========

The phase-frequency detector (``pfd``) compares the reference with the
divided clock and drives a current-steering charge pump (``cp``), which
charges the loop filter on vctrl. The filter has its own datasheet, Kisora
loop filter. The pump current is 180 uA times (code + 5), where the code is
icp2 icp1 icp0 in binary, so code 3 gives 1.44 mA. The reference current
iref comes from bias.ib_cp, a bandgap current over replicas of R1, so Icp x
R1 rests on resistor ratios and holds over the corners.

The idle switch nodes are held at vctrl by a class-AB rail-to-rail buffer
that sources and sinks 2 mA, which covers codes 0-6 (1.98 mA at code 6) but
not code 7 (2.16 mA). A feed-forward from
the detector's requests steps the buffer's output gates when a lone up or dn
request takes the pump current from the idle node or gives it, so the idle
node stays within a few tens of millivolts of vctrl through a long pulse.

The schematics ``cells/pfd.sch`` and ``cells/cp.sch`` are the design sources,
with the reason for each size beside the device. ``cells/cp.sch`` is drawn
with wires in signal-flow order: the code decoder on the left, the source
units above and the sink units below their steering pairs in the middle,
and the replica loop, the idle buffer and the feed-forward on the right.
The nets that return from the right-hand side to the steering pairs and the
units (idle, vbp, ga and gb) carry labels. Every figure here comes from the
schematics with the kit's junction areas and the estimated wire loads
(cw_*), at the corners of the specification. Nothing has been laid out.

2 Ports
=======

The detector's ports are listed below, in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - Reference clock from the multiplexer, rail to rail
   * - div
     - in
     - Divided clock (fdiv), rail to rail
   * - up, upb
     - out
     - Charge request and its complement, aligned for the steering switches
   * - dn, dnb
     - out
     - Discharge request and its complement
   * - slip
     - out
     - Cycle slip flag, defined in section 4.3
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

The pump's ports are listed below, in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - up, upb, dn, dnb
     - in
     - Steering inputs from the detector
   * - icp0, icp1, icp2
     - in
     - Current code, Icp = 180 uA x (code + 5), icp0 the least significant bit
   * - preset
     - in
     - High: pump off and vctrl held at vdd/2. Low: loop runs.
   * - vctrl
     - inout
     - Control voltage, to the filter and the oscillator
   * - iref
     - inout
     - Diode-connected NMOS that sinks about 67 uA from bias.ib_cp
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

3 Current code
==============

Five units of 180 uA are always on, and icp0, icp1 and icp2 add one, two and
four units. The codes are listed below with the current that the cpump bench
measures at tt, the mean of the up and dn currents into vctrl held at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 16 16

   * - Code
     - icp2 icp1 icp0
     - Units
     - Nominal (mA)
     - At tt (mA)
   * - 0
     - 0 0 0
     - 5
     - 0.900
     - 0.909
   * - 1
     - 0 0 1
     - 6
     - 1.080
     -
   * - 2
     - 0 1 0
     - 7
     - 1.260
     -
   * - 3
     - 0 1 1
     - 8
     - 1.440
     - 1.452
   * - 4
     - 1 0 0
     - 9
     - 1.620
     -
   * - 5
     - 1 0 1
     - 10
     - 1.800
     -
   * - 6
     - 1 1 0
     - 11
     - 1.980
     -
   * - 7
     - 1 1 1
     - 12
     - 2.160
     - 2.174

4 Phase-frequency detector
==========================

4.1 Flops and reset
-------------------

Each input clocks a static flop with its data tied high. The flop has an arm
node that is set while the clock is low and cleared by reset, and an output
that is set by the clock's rising edge while armed and cleared by reset.
Both are complex CMOS gates with no dynamic node, so a stopped reference
leaves the state intact. When both outputs are high, a NAND, two delay
inverters and a reset driver clear both flops. The two flops are instances
of one leaf cell, ``pfd_flop`` (clk, rst, q, vdd, vss), whose symbol writes
only its instance line into the pfd netlist, as dff's does.

The reset pulse is set by the delay inverters (0.205 um long, 4 um wide) and
by the NAND and driver (0.2 um long). Narrow and minimum-length devices were
avoided in this path because their delay spreads most over the corners. The
pulse moves by a factor of 1.53 between the fast and slow corners, against
the 1.6 that the 250-400 ps window allows, so the length of the delay
inverters was trimmed until the fast and slow corners kept about the same
margin. An RC delay of res_high_po and MIM spreads more (2.1) and is not
used.

4.2 Output drivers
------------------

Each flop output drives an inverter, then the true output (up, dn) is taken
through a pass gate held on and an inverter, and the complement (upb, dnb)
through a second inverter and an inverter of the same final size, so that
both edges cross within about 30 ps. Every one of the four outputs drives
64 um of steering gate in the pump, so the final inverters are 6/12 um and
the stages before them twice the first build's size. The dn driver's NMOS is
6.6 um against the up driver's 6 um, which brings the two reset pulse widths
within 1 ps of each other at fast.

4.3 Slip flag
-------------

A static master-slave flop samples (up OR dn) at every falling edge of ref
and holds it until the next falling edge. slip is therefore high for one
reference period after a falling edge of ref at which up or dn was still
high. With a reference of 50 % duty cycle this happens when the divided edge
is more than half a reference period early (dn already high), or more than
half a period less the reset pulse late (up still high). A missing divided
edge gives exactly one slip pulse of one reference period.

5 Charge pump
=============

5.1 Current sources and steering
--------------------------------

The iref diode (20/2 um, ten fingers of 2 um) is mirrored into NMOS units
of 27 fingers (54/2 um), so each unit carries 2.7 times iref. The 2 um
length keeps the mirror's share of the Icp spread small beside the bias
cell's, and Icp x R1 varies by 1.8 % per sigma over the icp bench's samples
at every corner. Each unit has
its own code switch, and the units are grouped as five always on (en0) and
one, two and four behind icp0, icp1 and icp2. The PMOS units (96/0.5 um)
mirror vbp in the same pattern, with an overdrive near 0.2 V that leaves
headroom at vctrl = 1.4 V at the slow corner's 1.71 V. Their code switches
are 48 um wide. With 24 um switches the units left saturation at 1.4 V at
slow and the mismatch there reached 5.5 %.

The vbp line carries eight MIM capacitors to vdd (about 14 pF) beside about
5 pF of gate. A long up pulse steps vctrl, and with it the unit drains, by
several hundred millivolts. Without the MIM the units' gate-drain
capacitance lifted vbp by about 15 mV at each such step and cut the up
current by about a sixth for the rest of the pulse. With 14 pF the replica
loop settles more slowly after a step of vctrl (tens of nanoseconds). A
step test at tt, run directly in ngspice, showed no ringing.

Each side feeds a pair of steering switches, 64 um wide on both sides so
that the detector sees the same gate load on all four requests. The switch
to vctrl is driven by up (PMOS gate upb) or dn, and the other switch takes
the current to the idle node while the request is low. Above about 1 V the
NMOS switches work as cascodes, and below about 0.8 V so do the PMOS
switches.

5.2 Replica loop
----------------

A replica branch holds one PMOS and one NMOS unit with their switches held
on, at an eighth of the steering width, which is the steering switches'
current density at code 3. An amplifier sets vbp so that the replica node
equals vctrl, which makes the up and down currents equal at the voltage the
output actually sees. The amplifier is two five-transistor stages with LVT
input pairs, so that one of them works anywhere in 0.4-1.4 V, summed at vbp.
vbp is loaded by a quarter-unit PMOS diode and a quarter-unit NMOS pull, so
the stages carry little net current at balance. A 19 kohm res_high_po
between the sources of each pair sets the stage transconductance, and
3.5 pF of MIM on the replica node sets the loop's dominant pole.

5.3 Idle buffer
---------------

The idle node is held at vctrl by a unity-gain buffer with two input stages,
an NMOS LVT pair (works above about 0.6 V) and a PMOS LVT pair (works below
about 1.2 V), each with a 50 uA tail. Each stage is a symmetrical OTA with
small diode loads, and both stages deliver their output current into both
output gates, ga (PMOS MPO, 40/0.15 um) and gb (NMOS LVT MNO, 12/0.15 um),
so that either pair alone can make the buffer source or sink. Each gate is
returned through 15 kohm to a diode replica of its output device, which sets
the output's rest current near 110 uA at tt. The gate can move by 0.75 V,
so the output sources 2 mA at vctrl = 1.4 V and sinks 2 mA at 0.4 V.
19.5 pF of MIM on the idle node is the buffer's dominant pole and carries
the first nanosecond of a pulse. The gate resistors keep the gate poles
near 100 MHz, so the buffer stays damped when a large output current raises
the output stage's gm.

5.4 Feed-forward
----------------

During a lone up request the sink units still take Icp from the idle node
while the source units feed vctrl, and a lone dn request does the reverse.
ffu = up AND NOT dn and ffd = dn AND NOT up are decoded from the requests.
Each steps both output gates at once through a 15 fF MIM and then holds them
with a switched 20 uA through the gate resistors, which is most of the gate
drive that 1.08 mA needs. The buffer's loop corrects the rest, so the idle
node moves by about 40 mV at code 3 (1.44 mA) instead of the 80-100 mV that the loop
alone allows. The switched currents have their own gate lines (vfn, vfp),
each decoupled by 0.8 pF, because switching them on the iref line moved
iref by 2 mV and the pump current by 1.5 % over a 20 ns pulse. In lock the
two requests rise within about 30 ps of each other, so ffu and ffd never
reach vdd/2 in the pump bench's lock runs and the feed-forward adds almost
no charge to vctrl.

5.5 Code and preset
-------------------

The code switches are driven by en0 = not preset, en1 = icp0 and not preset,
en2 = icp1 and not preset and en4 = icp2 and not preset, so preset turns
every unit off while the replica loop and the buffer keep running. During
preset, a pass gate connects vctrl to the middle of two 5 kohm res_high_po
resistors across vdd, and the divider draws current in preset only. The
filter's preset pin, on the same net, closes a switch across R1 (Kisora loop
filter, section 3), so the divider charges C1 directly and vctrl settles
towards vdd/2 with a time constant of about 0.22 us at tt, taken from the
preset figures at 1 us and 2 us. The divider's PMOS switch is 48 um against
the NMOS's 8 um, so the two switch resistances match and the divider lands
within 1 mV of vdd/2.

5.6 Power
---------

The pump's supply current at tt, split by branch, is listed below. It was
taken from an operating point with the pump idle at code 3 and vctrl held at
0.9 V, from the drain current of every PMOS that returns to vdd (ngspice
``op`` on the cpump bench's tt netlists of commit ff4826e, 2026-12-23). The
branches add up to 2.32 mA of the 2.34 mA that the pump and detector
supplies carry in that state (4.21 mW). The cpump bench's 4.49 mW is taken
over aligned reference cycles, so the other 0.28 mW is the detector's and
the steering switches' switching.

========================================  ==========  ======
Branch                                    uA          mW
========================================  ==========  ======
Pump units, code 3 (8 units)              1445        2.60
Replica branch (MPR to MNR)               181         0.33
vbp diode and pull (MPG, MNF)             48          0.09
Replica amplifier, both stages            53          0.10
Idle buffer input stages and mirrors      358         0.64
Output stage gate bias (MQP0 to MQN1)     76          0.14
Output stage rest current (MPO, MNO)      142         0.26
Feed-forward bias (MFB1 to MFB4)          22          0.04
========================================  ==========  ======

The pump current flows from vdd to vss at every moment, through vctrl or
through the idle node, and it is set by the loop. Icp x R1 must stay at
5.5 V for the crossover, and a smaller Icp with a larger R1 needs a smaller
C1 for the same zero, which lowers C1 / C2 against the VCO's 3 pF load and
costs margin (Kisora loop filter, section 1). The 1.5 mW row would need Icp
under about 0.8 mA with no other current at all, so it cannot be met with
this filter and load. The other branches were cut one at a time on copies
of the design, with the cpump bench at tt. The attempts are listed below.

========================================  =========  ===========================
Cut                                       power_mw   Effect on the pump rows
========================================  =========  ===========================
None (commit ff4826e)                     4.488
Buffer input stages at half current       4.150      swing 38.9 to 45.8 mV
Replica branch at a third of a unit       4.271      none at tt and slow
Output stage rest current halved          4.410      swing 38.9 to 43.7 mV
========================================  =========  ===========================

The replica cut was also run at slow (3.403 mW) and fast (5.444 mW), where
the mismatch rose from 1.95 % to 2.28 %. None of the cuts was kept. The
buffer and output-stage cuts spend the idle-swing margin that the code 0
and code 7 swings already exceed. The replica cut lowers the replica loop's
gain, whose margin no bench measures, and it saves 5 % of a row that is
missed by a factor of three. The attempts are recorded as pump_power
attempts 1-3.

5.7 Reference line
------------------

The iref line runs along every NMOS unit and carries about 10 pF of gate.
3.5 pF of MIM is added on it, so the drain swing of a unit that leaves
saturation during a long pulse cannot move the mirror.

6 Benches
=========

6.1 Set-up
----------

Every bench runs the detector, the pump, the filter and the bias cell, which
sources iref. The other bias outputs go into diode loads. In the cpump, icp
and pump benches vctrl also carries a vco_caps instance, the oscillator's
control input, with its tank pins held at the tank's common mode from an
operating point of the whole oscillator at the same band (band 8 in cpump
and icp, the lock band in pump). The clocks come from PWL sources through
50 ohm with 30 ps edges and 10 fF of route, and slip drives 5 fF.

* ``pfd`` runs 18 reference cycles at 125 MHz into vctrl held at vdd/2. The
  reset pulse is the width of up and dn with aligned inputs. The gain checks
  take the up width less the dn width with the divided clock 2 ns late, and
  the reverse 2 ns early. One divided edge is left out to raise slip.
* ``cpump`` holds vctrl with a source through 10 ohm at each of 0.4-1.4 V in
  0.1 V steps at code 3, and at 0.4, 0.9 and 1.4 V at codes 0 and 7. A lone
  ref edge holds up high for 20 ns and a lone div edge holds dn high for
  20 ns. The current into the held node is averaged over the last 7 ns of
  each pulse, and the idle node's worst distance from vctrl is taken over
  each whole pulse. The offset is the mean of the idle node less vctrl
  between aligned edges, and turn_on_ps is the time from the request's
  crossing of vdd/2 until the current reaches 90 % of its settled value.
  R1, C1 and C2 are fitted to the admittance of a second filter instance
  from 1 kHz to 100 MHz in the same run. A last run holds preset high with
  up high and vctrl starting at 0 V, and reads vctrl after 1 us and 2 us.
* ``icp`` is the 0.9 V point of cpump at code 3 with the filter fit, one
  78 ns transient, so that Icp x R1 can run its ten mismatch samples at
  every corner in about 8 CPU-seconds a sample.
* ``pump`` first measures the oscillator with its dividers, buffer and
  detector on the tank, at the preset tail code: bands 0, 7 and 15 at
  0.9 V for 3.5 ns each, then the band that the log-frequency interpolation
  picks at 0.5, 0.95 and 1.4 V for 6.5 ns each, moving one band when
  4.0 GHz does not land inside 0.5-1.3 V. A quadratic through the three
  points gives the lock voltage and Kvco there. The detector and pump then run into vctrl held at the lock
  voltage with the divided clock on time and 100 ps late, and the offset at
  which the charge per cycle is zero is the static phase error. A last run of
  16 cycles into the filter and the vco_caps load at the lock band starts
  from the lock voltage with the divided clock at that offset.

The spur is computed from the component of vctrl at the reference frequency,
fitted over cycles 8-16 together with a straight line and the first eight
harmonics on a grid of 2048 points a period: spur_dbc = 20 log10(Kvco A /
(2 fref)), where A is that component's amplitude and Kvco the measured gain.
The component is taken at the vctrl pin, ahead of the varactor network's
0.5 kohm and 3 pF, so the figure overstates the spur at the varactors by
about 3.5 dB.

6.2 Project rows
----------------

The rows that the benches are held to are listed below, beside the locked
ref_spur and static_phase_error rows.

.. list-table::
   :header-rows: 1
   :widths: 20 24 12 40

   * - Row
     - Figure
     - Limit
     - Reason
   * - pfd_reset_short, pfd_reset_long
     - pfd.reset_min_ps, pfd.reset_max_ps
     - 250-400 ps
     - Covers the pump's turn-on (turn_on_ps) without adding noise time
   * - pfd_lag_gain, pfd_lead_gain
     - pfd.lag_ps, pfd.lead_ps
     - 1900-2100 ps
     - Catches a swapped or lost request
   * - pfd_slip_seen, pfd_slip_false
     - pfd.slip_events, pfd.slip_false
     - 1, 0
     - One slip for one missing edge, none otherwise
   * - pump_mismatch
     - cpump.mismatch_pct
     - 5 %
     - The budget over 0.4-1.4 V at code 3
   * - pump_buffer_offset
     - cpump.offset_mv
     - 25 mV
     - See below
   * - pump_idle_swing
     - cpump.swing_mv
     - 60 mV
     - See below
   * - pump_icp_r1
     - icp.icp_r1_v
     - 5.24-5.78 V, 10 samples
     - Icp x R1 within 5 % of 1.44 mA x 3.82 kohm = 5.51 V
   * - pump_power
     - cpump.power_mw
     - 1.5 mW at tt
     - The first power budget

The offset bound follows from charge sharing. Each switching moves a
steering pair's source node by the offset, and the larger of the two nodes
(psrc) carries about 0.27 pF (junctions, overlaps and the on switch's
channel, an estimate from the device sizes). At 25 mV this is under 7 fC a
cycle, 1.6 % of the 432 fC that the 300 ps reset pulse carries at code 3.

The idle swing bound follows from the mismatch budget. At the end of a lone
pulse the reset pulse brings the source node that sat on the idle node back
to vctrl, and it carries 0.27 pF times the idle node's distance from vctrl
into the filter. At 60 mV that charge is 3.8 % of the reset pulse's 432 fC
at code 3, inside the 5 % up/down budget. The bound also keeps the sink
units saturated at vctrl = 0.4 V, where they have about 95 mV of margin at
the slow corner, so a long acquisition pulse cannot kick the iref line.

Both estimates date from the 24 um code switches. The 48 um switches add
about 0.14 pF on psrc, so at about 0.41 pF the 5 % budget allows an idle
swing of about 53 mV. The idle swing at code 3 of 39-47 mV in the CI run
of commit fabb443 is inside it. At codes 0 and 7 the same run gave
50-79 mV, outside it, which the pending row loop_operating_code covers.

7 Results
=========

The figures below were printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER`` on the schematics, with ``--samples 0`` for pfd and
cpump, and with the rows' 10 mismatch samples for icp and pump, whose
columns give the range over the samples. The cpump and icp figures are from
the pump with 48 um code switches and the vbp capacitors, and the filter
with a 3.82 kohm R1, a 0.31 pF drawn C2 and a 67 uA ib_cp. The pfd figures
are from the build with a 5.10 kohm R1 and a 50 uA ib_cp (the pfd bench at
tt on the present build gave reset pulses of 315.2 ps and 318.8 ps, lag and
lead of 2010.3 ps and 2011.3 ps, one slip and no false slip). The pump
figures are from that older build too, and the pump bench was not run
again.

The detector's figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - reset_min_ps
     - 316.5
     - 387.1
     - 253.6
     - >= 250
   * - reset_max_ps
     - 319.0
     - 392.3
     - 254.3
     - <= 400
   * - updn_skew_ps
     - 7.6
     - 10.8
     - 5.1
     -
   * - comp_skew_ps
     - 25.8
     - 30.1
     - 23.2
     -
   * - lag_ps
     - 2011.2
     - 2013.1
     - 2010.8
     - 1900-2100
   * - lead_ps
     - 2010.3
     - 2017.1
     - 2006.9
     - 1900-2100
   * - slip_events
     - 1
     - 1
     - 1
     - 1
   * - slip_false
     - 0
     - 0
     - 0
     - 0

The pump's figures from cpump are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - mismatch_pct
     - 1.55
     - 4.25
     - 1.95
     - <= 5
   * - mismatch_code0_pct
     - 1.30
     - 1.45
     - 1.55
     -
   * - mismatch_code7_pct
     - 3.71
     - 11.31
     - 1.58
     -
   * - offset_mv
     - 7.6
     - 8.1
     - 9.0
     - <= 25
   * - swing_mv
     - 38.9
     - 40.8
     - 47.0
     - <= 60
   * - swing_code0_mv
     - 58.8
     - 49.8
     - 63.8
     -
   * - swing_code7_mv
     - 73.9
     - 79.2
     - 75.5
     -
   * - icp_ua
     - 1449
     - 1208
     - 1730
     -
   * - icp_code0_ua
     - 907
     - 757
     - 1083
     -
   * - icp_code7_ua
     - 2167
     - 1805
     - 2591
     -
   * - turn_on_ps
     - 79
     - 83
     - 56
     -
   * - r1_kohm
     - 3.82
     - 4.57
     - 3.20
     -
   * - icp_r1_v
     - 5.54
     - 5.52
     - 5.54
     -
   * - power_mw
     - 4.49
     - 3.58
     - 5.72
     - <= 1.5 at tt
   * - preset_1us_mv
     - 33.2
     - 70.6
     - 9.7
     -
   * - preset_2us_mv
     - 0.32
     - 5.29
     - 1.35
     - <= 10

power_mw counts the detector's and the pump's supplies with aligned inputs,
not the 67 uA that the bias cell sends into iref. The pump current itself
flows from vdd to vss through the idle node at every moment (2.60 mW at tt, section 5.6),
and the replica, its amplifier, the idle buffer and the detector take the
other 1.88 mW. The code 0 and code 7 swings exceed the code 3 bound because the
feed-forward is sized for code 3. They reach 79 mV at code 7, and the sink
units' saturation at that swing has not been checked.

At tt and slow the worst mismatch is at vctrl = 1.4 V, where the source
units have the least headroom, and at fast it is at 0.6 V. At slow it was
5.12 % with 24 um code switches and is 4.25 % with 48 um.

The preset figures are from ``signoff sim signoff/kisora.toml cpump
--corner CORNER --samples 0`` at commit 3542462, 2026-12-23, with the
filter's preset switch. Without it the preset reached C1 only through R1,
and the same bench gave 20.6, 41.9 and 6.4 mV at 2 us (pump_preset,
attempt 1). The other cpump figures of that run equal those in the table
within the last digit. At the release of preset, with vctrl settled at tt,
vctrl moves by -0.04 mV with the switch and by +0.13 mV without it (an
ngspice run of the cpump bench's preset deck with preset falling after
8 us), so the switch's charge injection is negligible beside the loop's
acquisition.

Icp x R1 from the icp bench over its 10 mismatch samples is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - icp_ua
     - 1421 to 1495
     - 1185 to 1243
     - 1704 to 1778
     -
   * - r1_kohm
     - 3.81 to 3.85
     - 4.55 to 4.60
     - 3.19 to 3.23
     -
   * - icp_r1_v
     - 5.46 to 5.74
     - 5.44 to 5.70
     - 5.48 to 5.72
     - 5.24-5.78

The pump bench's figures over its 10 mismatch samples are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - spur_dbc
     - -93.9 to -76.5
     - -91.7 to -72.6
     - -81.5 to -66.9
     - <= -42
   * - phase_error_ps
     - 19.2 to 41.7
     - 18.2 to 50.7
     - 17.3 to 36.8
     - <= 60 (stretch)
   * - ripple_uv
     - 46 to 364
     - 55 to 490
     - 202 to 1035
     -
   * - drift_mv
     - -0.43 to 0.47
     - -0.76 to 0.48
     - -2.46 to -0.31
     -
   * - band
     - 4
     - 3
     - 4
     -
   * - vlock_v
     - 0.88 to 1.09
     - 0.77 to 0.94
     - 0.78 to 1.00
     -
   * - kvco_mhz_v
     - 103 to 114
     - 115 to 122
     - 104 to 111
     -

In every sample the divided clock locks early (offset_ps is negative), so
the up side delivers slightly more charge than the dn side at zero phase
error. In these runs drift_mv is the change of vctrl over cycles 8-24 of the
lock run. The lock run now stops after 16 cycles, so drift_mv covers cycles
8-16 and reads about half as large.

The pump bench at tt on the present build (48 um code switches, vbp
capacitors, drawn C2), run the same way, gave spur_dbc of -74.6 to
-65.3 dBc, phase_error_ps of 18.3 to 42.1 ps and ripple_uv of 426 to
1323 uV over its 10 samples, with band 4. The CI run of commit 5c7585a gave
a worst spur of -71.2 dBc at tt, so the spur rose by about 6 dB while still
meeting its row. The cause was not investigated, and the bench was not run
at slow and fast while designing.

The CI run of commit fabb443, on the same pump with the new tail reference,
gave the ranges over the 10 samples listed below. The lock band is 4 at
tt, 3 at slow and 4 or 5 at fast, and the lock voltage spans 0.82-1.15,
0.99-1.16 and 0.80-1.16 V, against 0.77-0.94 V at slow in the table above.
The spur at slow rose by about 9 dB against the CI run of commit 5c7585a
and still meets its row by 18 dB. The cause was not isolated.

==================  ==================  ==================  ==================
Figure              tt                  slow                fast
==================  ==================  ==================  ==================
spur_dbc            -75.5 to -64.4      -63.8 to -59.9      -79.5 to -66.2
phase_error_ps      23.7 to 37.8        26.6 to 47.3        18.1 to 32.8
ripple_uv           357 to 1515         1459 to 2363        246 to 1240
==================  ==================  ==================  ==================

The pump and icp benches with the filter's preset switch and the 12.0 um C2
(``signoff sim signoff/kisora.toml pump --corner CORNER`` and ``signoff
sim signoff/kisora.toml icp --corner CORNER`` at commit 3542462,
2026-12-23, 10 mismatch samples each) gave the ranges listed below. The
lock band is 0 or 1, as it was at commit 884da5c without the switch (pump
bench at tt with no samples), against 3-5 in the runs above.

==================  ==================  ==================  ==================
Figure              tt                  slow                fast
==================  ==================  ==================  ==================
spur_dbc            -74.0 to -64.7      -73.2 to -64.2      -78.8 to -70.3
phase_error_ps      21.1 to 42.1        31.3 to 57.6        21.0 to 36.9
ripple_uv           416 to 1446         469 to 1332         261 to 741
icp_r1_v            5.45 to 5.72        5.43 to 5.65        5.45 to 5.69
==================  ==================  ==================  ==================

The slow corner's static phase error reaches 57.6 ps in one sample, against
47.3 ps in the CI run of commit fabb443. The switch does not cause it. With
no mismatch samples the pump bench at slow gave 38.99 ps and -66.89 dBc
without the switch (commit 884da5c) and 38.99 ps and -66.97 dBc with it
(commit 3542462), at the same lock voltage of 0.903 V in band 0.

The CPU time of each bench, from the runs above, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18

   * - Bench
     - tt
     - slow
     - fast
   * - pfd
     - 57 s
     - 48 s
     - 55 s
   * - cpump
     - 90 s
     - 82 s
     - 113 s
   * - icp, 10 samples
     - 73 s
     - 79 s
     - 124 s
   * - pump, 10 samples
     - 900 s
     - 772 s
     - 889 s

8 Limits of this design
=======================

* The detector and pump draw 4.49 mW at tt, over the 1.5 mW row and over
  the 3.0 mW that the power budget gives the detector, pump and buffer. The
  pump current alone is 2.60 mW of it, and it is held by Icp x R1 and the
  filter (section 5.6). The best cut tried, the replica branch at a third
  of a unit, gave 4.27 mW and was not kept.
* At the slow corner the preset leaves 5.3 mV of the 10 mV row, because the
  preset divider's 3 kohm with C1 now sets the settling.
* The feed-forward is sized for 1.08 mA. At codes 0 and 7 the idle node
  moves by up to 79 mV.
* At the slow corner the mismatch is 4.25 % at code 3 and 11.3 % at code 7,
  both at vctrl = 1.4 V.
* Above about 1.45 V at tt the source units lose current. A 1 ns phase
  error at a 0.96 V lock point drives vctrl to 1.70 V (see the loop note).
* The idle buffer's 2 mA is below the 2.16 mA of code 7.
* The preset holds vctrl at vdd/2, which is 0.855 V at the slow corner and
  0.945 V at the fast corner, not 0.9 V.
* The spur is taken at the vctrl pin, not at the varactors.
