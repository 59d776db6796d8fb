.. ----------------------------------------------------------------------------
.. loop.rst  Closed loop: parameters, lock and power
.. ----------------------------------------------------------------------------

=====================
Kisora closed loop
=====================

1 Design
========

Kisora is a type-II charge-pump loop with N = 32. The top level is the SPICE
subcircuit ``kisora`` in ``spice/kisora.spice``. It ties the supply pins of
``kisora_core`` together, and ``kisora_core`` gives each block group its own
supply pin, so a bench can read every group's current through its own
source. ``kisora_osc`` holds the VCO with the loads that hang on the tank
(the first cml_div2, cml_buf and peakdet). The logic clock divider
(static_div2) has its reset tied low, because the logic needs clk_logic
while rst is high.

The supply pins of ``kisora_core`` are listed below.

===========  =====================================================
Pin          Blocks
===========  =====================================================
vdd_bias     bias, including the currents it sends to other blocks
vdd_vco      vco_core and vco_caps
vdd_div      divider (both cml_div2, cml2cmos, four tspc_div2)
vdd_buf      cml_buf
vdd_pk       peakdet
vdd_pfd      pfd
vdd_cp       cp, with its unity-gain buffer
vdd_ref      refmux, static_div2, ref_watchdog, band_counter
===========  =====================================================

The closed loop is checked in two runs, because a whole settling run on
transistors would take several CPU hours a corner (see the CPU time note).
Both runs are in the ``loop`` bench (``kisora/benches/loop.py``), which first
measures the blocks at its corner and then fits the behavioural VCO and
divider to them.

2 Block measurements
====================

The bench measures the following at its corner, each from its own run:

* The VCO with its tank loads, bias from the bias cell and vctrl from a
  source. Bands 0, 5, 10 and 15 at 0.9 V give a first guess, and that band
  and its two neighbours are run at 0.5, 0.8, 1.1 and 1.4 V. The band
  whose 4.000 GHz point lies nearest 0.9 V is the lock band. A quadratic fit
  of that band gives the lock voltage and Kvco.
* The divider delay from the last tank edge to the fdiv edge, and the count
  of 32, at the lock point.
* The pump current into a held vctrl at the lock voltage, with up and then
  dn asserted (code 3).
* R1, C1 and C2 from an AC sweep of the lpf cell, fitted as R1-C1 across C2.
* The load that the VCO's control input puts on vctrl, fitted as a series
  R-C from an AC sweep at the lock point (small signal, tank not running).
* The delay of refmux into its loads.

3 Settling run
==============

The settling run uses the transistor bias, pfd, cp and lpf cells. The VCO and
divider are behavioural. A phase node integrates the fitted f(vctrl) less 32
times the reference, so the node holds only the excess phase, and the time
step follows the pump edges rather than 4 GHz. fdiv is a tanh of the divided
phase with 30 ps edges, fed through 50 ohm. The VCO follows the voltage on the
measured input capacitance, not vctrl itself. The 125 MHz reference comes
through 50 ohm with 30 ps edges.

The run starts from vctrl = 0.9 V with the divider 1 ns late and lasts
1.6 us (200 reference cycles). settled_ps is the peak deviation of the phase
error (divider edge less reference edge at the PFD pins, positive when the
divider is late) from its own mean over the last 32 reference cycles. The
plot below is the settling run at tt.

.. figure:: plots/lock_transient.png

   Phase error and vctrl in the settling run at tt, from
   ``signoff sim signoff/kisora.toml loop --corner tt``.

4 Transistor run
================

The transistor run simulates the whole of ``kisora_core`` with 250 fF between
clk_outp and clk_outn. The codes are tied by the bench: band from the block
measurements, tail at the preset code, icp code 3, preset low, ref_sel 0,
cnt_en low and cnt_clr high. Both reference inputs carry the same source, so
either multiplexer state passes it.

The run starts in lock. vctrl starts at the fitted lock voltage, which is
where the settling run ends to within a millivolt, the tank is held 30 mV
apart at the operating point so it starts at once, and the divider is held
in reset for 5 ns while it settles. A first run without reference edges
finds the divider's first edge after reset, and the second run places the
reference edges on it, less the multiplexer's delay. One pulse at 0.3 ns
takes the multiplexer out of its power-up state while the divider is still
in reset; where the multiplexer already passes ref_a, the pulse is left
out. From the third reference edge on, the reference is delayed by 250 ps.
The transistor run runs beside the settling run rather than after it, to
keep the bench within its 20 minutes, so it starts without the static phase
error (a few tens of ps) that the settling run finds.

The figures of this run are defined below.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
count_error        Largest departure from 32 of the tank cycles counted
                   between consecutive fdiv edges, after reset
correction_ratio   Least-squares scale from the predicted to the measured
                   change of vctrl after the step, sampled a quarter period
                   before each reference edge. The prediction integrates the
                   tri-state detector, the measured Icp, R1, C1 and C2 and the
                   fitted Kvco with the applied step (``kisora/loop.py``)
power_mw           vdd times the sum of the group currents, averaged over ten
                   whole reference cycles
i_GROUP_ma         Each group's mean supply current over the same cycles
=================  ==========================================================

5 Results
=========

All figures are from the schematic netlists.

The loop parameters are listed below for each corner. Kvco and the lock
voltage are from the fitted lock band, Icp is the mean of the up and dn
currents at the lock voltage, and the crossover and margin come from the
open loop with R1, C1 and C2 alone.

======================  =======  =======  =======
Parameter               tt       slow     fast
======================  =======  =======  =======
Lock band               4        3        4
Lock vctrl (V)          0.972    0.845    0.900
Kvco (MHz/V)            110      123      111
Icp up / dn (uA)        195/202  162/166  232/244
Icp x R1 (V)            4.95     4.91     4.96
R1 (kohm)               25.0     29.9     20.9
C1 (pF)                 8.24     9.21     7.31
C2 (pF)                 0.631    0.712    0.555
VCO input C (pF)        2.86     3.28     2.63
VCO input R (ohm)       514      605      441
Crossover (MHz)         2.56     2.70     2.68
Phase margin (deg)      59.9     59.4     58.4
settled_ps              1.44     2.69     0.20
Static error (ps)       -29      -31      -21
======================  =======  =======  =======

The tt column is from ``signoff sim signoff/kisora.toml loop --corner tt``
with a 1.6 us settling run. The slow and fast columns are from a whole
``signoff run signoff/kisora.toml`` with an earlier setting of the bench that
ran the settling run for 2 us (at tt that run gave settled_ps = 0.77). In
that whole run the transistor run timed out at tt and fast and stopped on
the multiplexer's pre-roll at slow, so no transistor figures exist yet at
slow and fast.

The transistor-run figures at tt are listed below, from the same
``signoff sim`` run as the tt column.

=================  ==========  ===============
Figure             Value       Limit
=================  ==========  ===============
count_error        0           0
correction_ratio   0.615       0.5 to 2.0
power_mw           28.17       36
=================  ==========  ===============

The block currents at tt are listed below against the power budget.

=========  ==========  ===========
Group      mA          Budget (mW)
=========  ==========  ===========
vco        5.97        9.9
div        3.38        7.8 (with the reference path)
buf        5.29        10.0
cp         0.461       1.5 (with pfd)
bias       0.401       0.8 (with peakdet)
pfd        0.072
pk         0.034
ref        0.041
Total      15.65       30.3
=========  ==========  ===========

The total of 15.65 mA is 28.17 mW at 1.8 V.

6 Findings
==========

The VCO's control input loads vctrl with about 2.9 pF at tt (the varactor
gates behind their bias resistors), 4.5 times the filter's C2. With that load
counted as part of C2 the crossover falls to 1.7-1.9 MHz and the phase
margin to 30-32 degrees at the three corners, against the specification's 2-4 MHz and 55
degrees. The transistor run shows it as a correction ratio of 0.615: vctrl
moves as a ramp, without the step that C2 alone would give after each pump
pulse. The settling run includes the measured load, and it still settles to
within 3 ps, with more ringing (see the plot). A crossover near 2.8 MHz with
C2 of 3 pF would need R1 near 5 kohm and about 1 mA of pump current, so the
load must be cut at the VCO rather than absorbed by the filter.

The static phase error of about -25 ps (divider early) follows from the
pump's up current being 3 to 5 % below its dn current.
