.. ----------------------------------------------------------------------------
.. pump.rst  Phase detector, charge pump and loop filter
.. ----------------------------------------------------------------------------

=============================================
Kisora phase detector, charge pump and filter
=============================================

1 Design
========

The phase-frequency detector (``pfd``) compares the reference with the
divided clock and drives a current-steering charge pump (``cp``), which
charges the passive second-order filter (``lpf``) on vctrl. The pump current
is 50 uA times (code + 1), where the code is icp1 icp0 in binary, so code 3
gives 200 uA. The reference current comes from the V/R leg of the bias cell,
a fraction of vdd across res_high_po of the same width as R1, so Icp x R1
stays nearly constant over the corners.

Every figure in this note comes from the schematics with the kit's junction
areas and the estimated wire loads (cw_*), at the corners of the
specification. Nothing here has been laid out.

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
     - Cycle slip flag, defined in section 3.2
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
   * - icp0, icp1
     - in
     - Current code, Icp = 50 uA x (code + 1)
   * - preset
     - in
     - High: pump off and vctrl held at vdd/2. Low: loop runs.
   * - vctrl
     - inout
     - Control voltage, to the filter and the oscillator
   * - iref
     - inout
     - Diode-connected NMOS that sinks 50 uA from bias.ib_cp
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

The filter has two ports, vctrl and vss.

3 Phase-frequency detector
==========================

3.1 Flops and reset
-------------------

Each input clocks a static flop with its data tied high. The flop has an arm
node that is set while the clock is low and cleared by reset, and an output
that is set by the clock's rising edge while armed and cleared by reset.
Both are complex CMOS gates with no dynamic node, so a stopped reference
leaves the state intact. When both outputs are high, a NAND, two delay
inverters and a reset driver clear both flops.

The reset pulse is set by the delay inverters (0.22 um long, 4 um wide) and
by the NAND and driver (0.2 um long). Narrow and minimum-length devices were
avoided in this path because their delay spreads most over the corners. The
pulse moves by a factor of 1.51 between the fast and slow corners, against
the 1.6 that the 250-400 ps window allows, so the tt value is centred near
318 ps. An RC delay of res_high_po and MIM spreads more (2.1) and is not
used.

The flop output drives one small inverter. The true output (up, dn) is taken
through a pass gate held on and an inverter, and the complement (upb, dnb)
through two inverters of the same final size, so that both edges cross within
about 25 ps.

3.2 Slip flag
-------------

A static master-slave flop samples (up OR dn) at every falling edge of ref
and holds it until the next falling edge. slip is therefore high for one
reference period after a falling edge of ref at which up or dn was still
high. With a reference of 50 % duty cycle this happens when the divided edge
is more than half a reference period early (dn already high), or more than
half a period less the reset pulse late (up still high). A missing divided
edge gives exactly one slip pulse of one reference period.

4 Charge pump
=============

4.1 Current sources and steering
--------------------------------

The iref diode (16/1 um) is mirrored into NMOS units of 50 uA. Unit 0 is on
outside preset, icp0 adds one unit and icp1 adds two, each through its own
code switch. The PMOS units (80/1 um) mirror vbp in the same pattern. The
long devices keep flicker noise and channel-length modulation low, and the
overdrive of about 0.15 V leaves headroom at vctrl of 0.4 V and 1.4 V.

Each source feeds a pair of steering switches. The switch to vctrl is driven
by up (PMOS gate upb) or dn, and the other switch takes the current to the
idle node while the request is low. Above about 1 V the NMOS switches work as
cascodes, and below about 0.8 V so do the PMOS switches, which keeps the
sources saturated over the whole window.

4.2 Replica loop
----------------

A replica branch holds one PMOS and one NMOS unit with their switches held
on. An amplifier sets vbp so that the replica node equals vctrl, which makes
the up and down currents equal at the voltage the output actually sees. The
amplifier is two five-transistor stages with LVT input pairs (NMOS and PMOS,
so that one of them works anywhere in 0.4-1.4 V). Their outputs are summed at
vbp, which is loaded by a full-size PMOS diode and a fixed 50 uA pull, so the
stages carry no net current at balance. A 40 kohm res_high_po between the
sources of each pair holds the stage transconductance near 45 uS, and a
2.5 pF MIM capacitor on the replica node sets the loop's dominant pole. The
replica node sits up to 80 mV from vctrl at the ends of the window because of
the stages' offset, which moves both replica currents together and does not
show as mismatch.

4.3 Unity-gain buffer
---------------------

The idle node is held at vctrl by a rail-to-rail unity-gain buffer made of
two five-transistor stages with LVT input pairs and LVT mirrors, 50 uA in each
tail, and a 1 pF MIM capacitor on the idle node. The LVT mirrors keep the
input device on the diode side saturated at both ends of the window. Note
that the buffer can source or sink only about its tail current. When one
request stays high for more than a few nanoseconds (during acquisition), the
idle node moves towards a rail and the first edges after it carry extra
charge. In lock, both requests are high together during the reset pulse and
the idle node moves by a few millivolts.

4.4 Code and preset
-------------------

The code switches are driven by en0 = not preset, en1 = icp0 and not preset,
and en2 = icp1 and not preset, so preset turns every unit off while the
replica loop and the buffer keep running. During preset, a pass gate connects
vctrl to the middle of two 20 kohm res_high_po resistors across vdd, and the
divider draws current in preset only. vctrl settles towards vdd/2 (0.9 V at
1.8 V) with a time constant of about (10 kohm + R1) x C1, or 0.29 us.

5 Loop filter
=============

R1 is one res_high_po of 1.41 um width, the width of the R1 copies in the bias
cell's V/R leg, so that Icp x R1 tracks over the corners. C1 and C2 are
cap_mim_m3_1. The values at tt, as the cpump bench measures them, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20

   * - Element
     - Device
     - Value at tt
   * - R1
     - res_high_po W = 1.41 um, L = 107.2 um
     - 24.97 kohm
   * - C1
     - cap_mim_m3_1 64 x 64 um
     - 8.24 pF
   * - C2
     - cap_mim_m3_1 17.5 x 17.5 um
     - 0.631 pF

The open-loop gain is G(s) = Icp Kvco Z(s) / (N s), with Kvco in Hz/V and
Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))). With
b = C1/C2 and the crossover wc placed at the peak of the phase,

* phase margin = atan(b / (2 sqrt(1 + b))), which is 60 degrees for b = 13,
* C1 + C2 = Icp Kvco sqrt(1 + b) / (N wc^2),
* C2 = (C1 + C2) / (1 + b) and C1 = b C2,
* R1 = sqrt(1 + b) / (wc C1).

For Icp = 200 uA, Kvco = 120 MHz/V, N = 32 and 2.83 MHz these give
C1 = 8.24 pF, C2 = 0.634 pF and R1 = 25.5 kohm. To retune, R1 is changed by its
length at 1.41 um width (about 0.233 kohm per um), and C1 and C2 by their side
(about 2.0 fF per square um).

6 Benches
=========

6.1 Set-up
----------

Every bench runs the detector, the pump, the filter and the bias cell, which
sources iref. The other bias outputs go into diode loads. The clocks come
from PWL sources through 50 ohm with 30 ps edges and 10 fF of route, slip
drives 5 fF, and the pump runs at code 3.

* ``pfd`` runs 18 reference cycles at 125 MHz. The reset pulse is the width
  of up and dn with aligned inputs. The gain checks take the up width less
  the dn width with the divided clock 2 ns late, and the reverse 2 ns early.
  One divided edge is left out to raise slip.
* ``cpump`` holds vctrl with a source through 10 ohm at each of 0.4-1.4 V in
  0.1 V steps. A lone ref edge holds up high and a lone div edge holds dn
  high, each for 32 ns before the current into the held node is averaged over
  7 ns. The offset is the mean of the idle node less vctrl between aligned
  edges. R1, C1 and C2 are fitted to the admittance of a second filter
  instance from 1 kHz to 100 MHz in the same run. A last run holds preset
  high with up high and vctrl starting at 0 V, and reads vctrl after 1 us.
* ``pump`` measures the charge per cycle into vctrl held at 0.9 V with the
  divided clock on time and 100 ps late, and fits the offset at which the
  charge is zero (the static phase error). It then runs 40 cycles into the
  filter alone with the divided clock at that offset, starting from 0.9 V
  with both flop outputs forced low.

The spur is computed from the component of vctrl at the reference frequency,
fitted over cycles 8-40 together with a straight line and the first eight
harmonics: spur_dbc = 20 log10(Kvco A / (2 fref)), where A is that
component's amplitude. Kvco is taken as 120 MHz/V, a constant of the bench,
not a measured gain. phase_error_ps is the magnitude of the offset at which
the fitted charge per cycle is zero.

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
     - Covers the pump's turn-on without adding noise time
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
     - The plan's budget over 0.4-1.4 V
   * - pump_buffer_offset
     - cpump.offset_mv
     - 25 mV
     - See below
   * - pump_icp_r1
     - cpump.icp_r1_v
     - 4.75-5.25 V
     - Icp x R1 within 5 % of 5.0 V
   * - pump_power
     - cpump.power_mw
     - 1.5 mW at tt
     - The plan's power budget

The offset bound follows from charge sharing. Each switching moves the
source node of a steering pair by the offset, and that node carries about
150 fF (switch junctions and overlaps, an estimate from the device sizes).
At 25 mV this is under 4 fC a cycle, a third of the 12 fC that a static phase
error of 60 ps at 200 uA represents.

7 Results
=========

The figures below were printed by ``signoff sim signoff/kisora.toml BENCH
--corner CORNER`` for each bench and corner, on the schematics. The pump bench
ran the specification's 10 mismatch samples at each corner, and its columns
give the worst sample. The other benches ran without mismatch.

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
     - 316.4
     - 383.6
     - 258.9
     - >= 250
   * - reset_max_ps
     - 321.3
     - 391.5
     - 262.1
     - <= 400
   * - updn_skew_ps
     - 9.4
     - 12.3
     - 7.4
     -
   * - comp_skew_ps
     - 24.4
     - 26.6
     - 23.6
     -
   * - lag_ps
     - 2005.1
     - 2005.1
     - 2004.8
     - 1900-2100
   * - lead_ps
     - 2010.5
     - 2015.8
     - 2007.9
     - 1900-2100
   * - slip_events
     - 1
     - 1
     - 1
     - 1
   * - slip_width_ns
     - 7.98
     - 7.98
     - 7.99
     -
   * - slip_false
     - 0
     - 0
     - 0
     - 0

The pump's figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - mismatch_pct
     - 0.65
     - 2.39
     - 0.43
     - <= 5
   * - offset_mv
     - 15.1
     - 19.5
     - 14.6
     - <= 25
   * - icp_ua
     - 201.1
     - 166.3
     - 242.8
     -
   * - r1_kohm
     - 24.97
     - 29.92
     - 20.85
     -
   * - c1_pf
     - 8.24
     - 9.21
     - 7.31
     -
   * - c2_pf
     - 0.631
     - 0.712
     - 0.555
     -
   * - icp_r1_v
     - 5.02
     - 4.98
     - 5.06
     - 4.75-5.25
   * - crossover_mhz
     - 2.80
     - 2.68
     - 2.93
     -
   * - margin_deg
     - 60.1
     - 59.4
     - 59.2
     -
   * - power_mw
     - 0.96
     - 0.78
     - 1.20
     - <= 1.5 at tt
   * - preset_1us_mv
     - 9.3
     - 21.2
     - 2.5
     -
   * - preset_2us_mv
     - 1.2
     - 0.7
     - 0.8
     - <= 10

crossover_mhz and margin_deg use the measured Icp, R1, C1 and C2 with Kvco
taken as 120 MHz/V and N = 32. They show the filter and the pump together,
and the loop's own rows come from the model bench. power_mw counts the
detector's and the pump's supplies, not the 50 uA that the bias cell sends
into iref.

The pump bench's figures are listed below, as the worst of the 10 mismatch
samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - spur_dbc
     - -68.4
     - -66.8
     - -68.2
     - <= -42
   * - phase_error_ps
     - 33.4
     - 42.5
     - 27.1
     - <= 60 (stretch)
   * - ripple_uv
     - 788
     - 953
     - 815
     -
   * - drift_mv
     - 3.9
     - 4.9
     - 4.6
     -

In every sample the divided clock locks early (offset_ps is negative), so the
up side delivers slightly more charge than the dn side at zero phase error.
drift_mv is the change of vctrl over cycles 8-40 of the lock run. A drift of
5 mV over 32 cycles is about 1.4 fC a cycle, or 7 ps of residual phase error
at 200 uA.

8 Limits of this design
=======================

* The buffer holds the idle node only against about 50 uA. A request held for
  tens of nanoseconds (acquisition) pulls the idle node to a rail, and the
  first edges after it carry extra charge.
* The preset holds vctrl at vdd/2, which is 0.855 V at the slow corner and
  0.945 V at the fast corner, not 0.9 V.
* The pump bench runs at vctrl = 0.9 V alone, and its Kvco is a constant.
