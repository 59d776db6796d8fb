.. ----------------------------------------------------------------------------
.. reference.rst  Reference path, logic clock, counter and watchdog
.. ----------------------------------------------------------------------------

==============================================
Kisora reference path and counting cells
==============================================

1 Design
========

The reference path selects one of two reference inputs, divides it by two
for the logic and watches it. refmux passes ref_a or ref_b to ref, which
clocks the PFD and static_div2. static_div2 makes clk_logic (61.44 or
62.5 MHz). ref_watchdog counts fdiv2 and is cleared on every clk_logic edge,
so it sets ref_lost when the reference stops. band_counter counts fdiv2 over
the band search's windows.

All four cells are static CMOS of nfet_01v8 and pfet_01v8 devices. The
reference can stop at either level, and a dynamic node leaks away within about
a microsecond at 125 C, so no node of these cells is left floating. The
schematics in ``cells/`` are the design source and are edited as schematics.
They are drawn with wires in signal-flow order, with inputs on the left,
outputs on the right and the supplies at the top and bottom. In ref_watchdog,
refmux and dffsr every connection is a wire, except that ports and supplies
are joined by their labels, and so are the two enables of refmux (en_a, en_b)
where they return from the output gates to the request and timer gates. A
label on any other net of these cells only names it. dff and band_counter
also join their local inverted clock, enable and clear lines by label.

2 Flip-flops
============

static_div2, band_counter, ref_watchdog and the two starvation timers of
refmux instance one leaf cell, dff, a static master-slave flip-flop with an
active-high reset. Each latch is a transmission gate into a gate whose output
is fed back through an inverter and a second transmission gate, so the stored
level is always driven and the flop holds its state with the clock stopped at
125 C. The master is transparent while clk is low and the slave while it is
high, so q changes on the rising edge of clk. Local inverters make the
complementary clock and reset. The reset goes through a NAND in the master
and a NOR in the slave. The master then holds the state that gives q low, so
a reset released while the clock is high still leaves q low. A minimum
inverter keeps the output load off the slave, and q and qb are driven by
inverters of 1.0 and 2.0 um, with qb taken from q. The cell has 30 devices.

The ports of dff are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Rising edge loads d
   * - d
     - in
     - Data
   * - rst
     - in
     - High forces q low, asynchronously
   * - q, qb
     - out
     - State and its complement
   * - vdd, vss
     - supply
     -

The synchroniser and enable flip-flops of refmux are instances of a second
leaf cell, dffsr. They take a set (active high) as well as the reset, because
rst must hold the picked side set and the other side cleared at the same
time, and dff has a single asynchronous input. dffsr has the latches of dff,
and the set adds two devices to each of the two gates. The master's gate is an
OR-AND-invert gate with the set on its OR input, and the slave's gate is an
AND-OR-invert gate with the inverted set on its AND input. The reset is on the
outer input of both gates, so it wins over a set asserted at the same time.
During a set the master holds the state that gives q high, so a set released
while the clock is high leaves q high. Both clock phases and both polarities
of the set and the reset are ports. refmux makes the set and reset lines of a
side once for its two flip-flops, and a local inverter beside each flip-flop
makes its second clock phase. The enable flip-flops are the same cell with
clk and clk_b swapped, so they latch on the falling edge. q is taken from the
slave's gate without a buffer, because it drives only a transmission gate or
a minimum inverter. The cell has 24 devices.

The ports of dffsr are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk, clk_b
     - in
     - Clock and its complement, the rising edge of clk loads d
   * - d
     - in
     - Data
   * - set, set_b
     - in
     - High set forces q high, asynchronously, and set_b is its complement
   * - rst, rst_b
     - in
     - High rst forces q low, asynchronously, over a set, and rst_b is its
       complement
   * - q
     - out
     - State
   * - vdd, vss
     - supply
     -

Both symbols carry ``spice_primitive=true``, so xschem writes the instance
line of dff or dffsr into a parent's netlist but not its ``.subckt``. signoff
adds ``build/sch/dff.spice`` and ``build/sch/dffsr.spice`` to the cells of
every bench that uses a parent, and a second definition would clash with
them. The Makefile puts ``cells/`` on xschem's symbol path so that the parents
find ``dff.sym`` and ``dffsr.sym``.

The device sizes are listed below. Speed is not a concern at 72 MHz, so
devices are near minimum to keep the load on ref and fdiv2 small.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - W / L (um)
     - Reason
   * - Inverter N, P
     - 0.42, 0.84 / 0.15
     - Minimum, P twice N
   * - NAND series N
     - 0.84 / 0.15
     - Series pair doubled
   * - NOR series P
     - 1.26 / 0.15
     - Series pair, three times N
   * - Set gates in dffsr, series P and series N
     - 1.26, 0.84 / 0.15
     - As the NOR and NAND
   * - Transmission gate N, P
     - 0.42, 0.84 / 0.15
     - Minimum
   * - Output drivers (q, qb, clear lines, ref_lost)
     - 1.0, 2.0 / 0.15
     - Next block and wire
   * - refmux output stages
     - 0.84, 1.68 then 2.0, 4.0 / 0.15
     - Sharp edges into the PFD
   * - Watchdog delay chain
     - 0.42, 0.84 / 1.0
     - Sets the clear pulse

3 Cells
=======

The cells are listed below with their size. Devices are the transistors
drawn in the cell itself, without those of its flip-flop instances.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Cell
     - Devices
     - dff instances
     - dffsr instances
   * - dff
     - 30
     - 0
     - 0
   * - dffsr
     - 24
     - 0
     - 0
   * - static_div2
     - 0
     - 1
     - 0
   * - band_counter
     - 10
     - 9
     - 0
   * - ref_watchdog
     - 34
     - 3
     - 0
   * - refmux
     - 88
     - 6
     - 4

3.1 static_div2
---------------

static_div2 is one dff whose qb output feeds its d input. It
toggles on each rising edge of clk, and rst (high) holds q low. An inverter
pair drives q (clk_logic) and qb.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - ref from refmux
   * - rst
     - in
     - High forces q low
   * - q, qb
     - out
     - clk_logic and its complement
   * - vdd, vss
     - supply
     -

3.2 band_counter
----------------

band_counter is a 9-bit ripple counter. The first bit takes its data through
a transmission-gate multiplexer, which feeds back its own state while en is
low. The clock therefore never needs gating, and en may change at any time
relative to fdiv2. Each further bit is clocked by the inverted output of the
bit below. clr (high) clears every bit through a buffered clear line. The
count is read as static data two logic cycles after en falls.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - fdiv2, up to 72 MHz
   * - en
     - in
     - Counts while high
   * - clr
     - in
     - Clears while high
   * - count0 to count8
     - out
     - Count, count0 the LSB
   * - vdd, vss
     - supply
     -

3.3 ref_watchdog
----------------

Each edge of clk_logic produces a clear pulse. The pulse is the exclusive OR
of clk_logic and a copy delayed by four long-channel inverters. The pulse
clears a 3-bit ripple counter clocked by fdiv2. When the counter reaches four,
its top bit sets a NOR latch that drives ref_lost. The latch holds until clr
(high) clears it, and clr wins over a set. While the reference runs, fdiv2
can deliver at most two rising edges between clk_logic edges, even across a
refmux handover, so a count of four is never reached. When the reference
stops, ref_lost sets after the fourth fdiv2 edge.

rst (high) clears the counter and the latch asynchronously. It enters the
counter's clear line through a NOR with the edge pulse and the latch through
a third input of its NOR, beside clr. ref_lost is therefore low during reset
whatever state the counter and latch power up in, and it can set again only
after rst falls.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - fdiv2
     - in
     - Counted clock
   * - clk_logic
     - in
     - Both edges clear the counter
   * - clr
     - in
     - Clears ref_lost while high
   * - rst
     - in
     - High clears the counter and ref_lost
   * - ref_lost
     - out
     - Sticky, set when clk_logic has stopped
   * - vdd, vss
     - supply
     -

3.4 refmux
----------

refmux is a glitch-free two-input multiplexer. The effective select is sel
XOR ref_lost, so a set ref_lost picks the other input. Each side has a
synchroniser flip-flop on its own rising edge and an enable flip-flop on its
own falling edge. A side requests its enable only when it is picked and the
other side's enable is low. An enable therefore changes only while its own
input is low, and ref (the NAND-NAND OR of the gated inputs) carries only
whole pulses.

A dead input cannot release its own enable. Each side therefore has a
starvation timer, a 3-bit counter on the picked input that runs while the
other side still holds its enable. At four rising edges it clears both
flip-flops of the other side. A live input lets go within 1.5 of its own
periods, which is always earlier, so the timer clears only a dead side. This
handles the switch that ref_lost forces and a dead side that powers up
enabled. The timer assumes that the other input runs above half the picked
input's frequency, which both references meet.

While rst is high, the picked side is held enabled and the other side
disabled. An AND-OR-invert gate on each side's clear line adds rst AND (that
side not picked) to the timer's output, so the synchroniser and enable
flip-flops of the side not picked are held cleared. A NAND of rst and the
pick, with an inverter, drives the set of the picked side's synchroniser and
enable flip-flops, which are held set. The state of both sides is then fixed
by rst alone, whatever the operating point or the order in which the supply
comes up. ref carries the picked input from the supply ramp on, and
static_div2 runs clk_logic for the logic's synchronous reset release. The
first pulse of the picked input after rst falls reaches ref whole, also when
the input did not run during reset, so no pulse is spent on the enable.

The set and the clear act asynchronously, so the events below were checked
for glitches on ref.

* Set while the picked input is high. At power-up rst is high while the
  supply ramps, so the set takes hold during the ramp and any partial pulse
  on ref lies inside it. A set asserted later is met only when the pick
  changes while rst is high (see below).
* Release of rst. Before rst falls, the picked side's request is high
  (the other side's enable is held low) and both of its flip-flops already
  hold the state that gives q high in master and slave. The release therefore
  changes no node of the picked side and makes no edge on ref, also while
  the input is high. The side not picked stays cleared, because its request
  is low while the picked side's enable is high, and both timers are
  still cleared (last item).
* sel or ref_lost changing. While rst is low the set is off, and a switch
  is the handover of the first paragraph. While rst is high, a change of the
  pick swaps the set and the clear between the sides at once, so ref can
  carry a cut pulse, a runt or, for a few gate delays, both inputs. At the
  top level the pick changes under rst only as rst is asserted (rst clears
  ref_lost, and the logic's reset returns ref_sel to the strap), when the
  logic is already in reset (section 5). sel and ref_lost must otherwise be
  held while rst is high.
* Starvation timers. While rst is high both timers are held cleared,
  because each runs only while the other side holds its enable, and the
  side not picked is held disabled. A timer therefore never clears the side
  that is held set. Were both asserted, the clear would win in both latches.

A dead picked input holds ref at its own level during reset. After rst
falls, ref_lost and the starvation timer move ref to the other input, and
the timer's clear gives ref one falling edge when the dead input stopped
high.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - ref_a, ref_b
     - in
     - Reference inputs
   * - sel
     - in
     - 0 picks ref_a
   * - ref_lost
     - in
     - From ref_watchdog, picks the other input
   * - rst
     - in
     - High holds the picked side enabled and the other side disabled
   * - ref
     - out
     - To the PFD and static_div2
   * - vdd, vss
     - supply
     -

The logic must change sel and clear ref_lost in the same clk_logic cycle, so
that the effective select stays on the live input. The skew between the two
can then make a glitch on the effective select. The synchronisers filter it
or, at worst, delay ref by one period. It never causes a short pulse.

4 Verification
==============

4.1 Benches
-----------

The benches are command benches in ``kisora/benches``. Every input is driven
from a PWL source through 50 ohm with 30 ps edges. ref carries 10 fF for the
PFD input and wire, clk_logic 30 fF for the logic's clock tree and each
count output and ref_lost 5 fF for a logic input. The measurements are in
``kisora/reference.py`` and are tested in ``tests/test_reference.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Run
   * - refpath_hold
     - refmux and static_div2 on ref_a at 125 MHz with ref_b dead from power-up.
       ref_a stops high for 10 us, runs 200 ns, stops low for 10 us and runs
       again. Prints the worst excursion of clk_logic and its complement from
       their rail during the stops (excursion_pct) and the clk_logic edges not
       paired one to one with rising edges of ref (logic_errors). Runs at
       -40 C and 125 C at every corner.
   * - refpath
     - refmux, static_div2 and ref_watchdog together, ref_a at 125 MHz, ref_b
       at 122.88 MHz, fdiv2 at 71.875 MHz. sel switches to B and back. ref_a
       then stops high, ref_lost sets and ref moves to B. sel and the clear of
       ref_lost then change together, ref_a restarts and ref_b stops low.
       Prints the fdiv2 cycles from the last reference edge to ref_lost
       (lost_cycles_high, lost_cycles_low), the sets of ref_lost while both
       clocks run (false_lost), the shortest pulse on ref around each switch as
       a share of the longer half period (switch_pulse_min), the rising edges
       of ref not paired with the live input once settled (follow_errors), the
       clk_logic edges not paired with ref (logic_errors) and the supply power
       of the three cells with their loads (power_uw). It then runs the
       power-up cases of section 4.2, one deck each.
   * - counter
     - band_counter on fdiv2 at 71.875 MHz. Windows of exactly 128 and 256
       rising edges, each read two logic cycles (32.6 ns) after en falls and
       again after a 10 us hold. fdiv2 keeps running for 200 ns after en
       falls and is then stopped, so every node holds still for the rest of
       the hold. Prints the count error of each read and their maximum
       (count_error). Runs at -40 C and 125 C at every corner.

4.2 Power-up cases
------------------

Each power-up case runs refmux, static_div2 and ref_watchdog with the loads
of section 4.1. The supply ramps from 0 to vdd in 10 ns, and rst follows the
supply and falls at 100 ns. static_div2 has its reset tied low, as at the top
level. In the two set cases the supply is up from the start, and .ic lines
set every bit of the watchdog's counter and its latch, so ref_lost starts
high. The bench fails if it does not. Since the counter moved into dff, the
lines reach only each bit's outputs (w0_q and w0_nq, for example) and the
latch. The nodes inside the flip-flops are now under xdog.xw0 to xdog.xw2
with other names, so ngspice ignores those lines with a warning. rst is high
from the first time step in both cases and clears the counter at once. The
cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Case
     - Strap
     - ref_a
     - ref_b
     - Watchdog
     - fdiv2 (MHz)
     - Right input
   * - both
     - ref_a
     - 125 MHz
     - 122.88 MHz
     - from ramp
     - 62.5
     - ref_a
   * - strap_only
     - ref_b
     - stopped low
     - 122.88 MHz
     - from ramp
     - 71.875
     - ref_b
   * - other_only
     - ref_a
     - stopped high
     - 122.88 MHz
     - from ramp
     - 71.875
     - ref_b
   * - set_one
     - ref_a
     - 125 MHz
     - stopped low
     - set
     - 71.875
     - ref_a
   * - set_both
     - ref_b
     - 125 MHz
     - 122.88 MHz
     - set
     - 62.5
     - ref_b
   * - late
     - ref_a
     - 125 MHz from 100.5 ns
     - 122.88 MHz
     - from ramp
     - 71.875
     - ref_a

The right input is the strapped input when it runs. When the strapped input
is dead, the right input is the other one, reached through ref_lost. Only
other_only needs the logic's answer, which a source gives: sel moves to ref_b
and clr is high for one clk_logic period, both 1 ns after the first ref_b
rising edge past 240 ns, as the logic does on one clk_logic edge. The other
cases keep clr low, so only rst clears the watchdog there. other_only runs to
360 ns and the others to 240 ns.

From the end of the ramp, the bench finds the input whose rising edges those
of ref follow within 1.5 ns (powerup_CASE_input, 0 for ref_a, 1 for ref_b and
-1 for neither or a stopped ref). It counts the edges of that input missing or
extra on ref from the first edge of ref that follows it to the end
(powerup_CASE_lost), and the pulses on ref narrower than 3 ns, 0.75 of the
125 MHz half period (powerup_CASE_runts). A stopped ref counts every edge of
the right input as lost. The rows take the sums over the six cases
(powerup_lost, powerup_runts) and the number of cases that follow a wrong
input (powerup_wrong). Pulses while the supply ramps are not counted.

In the late case ref_a is low during reset and its first rising edge comes
0.5 ns after rst falls, close to the 0.7 ns of the loop bench's
transistor run. There the
lost count starts at that edge, so a first pulse spent on the enable counts
as one lost edge. In the both and set_one cases rst falls 2.7 ns into a high
half period of ref_a, which covers the release of the set while the picked
input is high.

With a dead input stopped high, ref rises once to the input's level as the
supply comes up. Before the set was added, this edge came 0.4 ns after the
ramp at ss and -40 C, so the lost count starts at the first edge of ref that
follows an input edge in every case but late.

4.3 Results
-----------

The table below lists the figures from ``signoff sim signoff/kisora.toml
BENCH --corner CORNER`` on the schematics, run one corner at a time, with the
limits of the project's rows. Where a row runs at both temperatures the worse
figure is given. The power figures have no row. Every row is met.

The refpath figures are from runs of the cell with the set, at all three
corners. refpath_hold was run again with the set at tt only (0.027 % at
-40 C and 0.107 % at 125 C) while designing. The CI run of commit fabb443,
with the set at every corner, gave the same figures as the table to its
last digit. band_counter did not change, and the counter figures are
from its earlier runs.

ref_watchdog and refmux were later redrawn with wires, and the four
flip-flops with set and reset of refmux became instances of dffsr. The new
netlists, with the dffsr instances flattened, were compared with those from
before the redrawing by netgen LVS and device by device. They hold the same
devices, sizes and connections, and the ports keep their order. refpath and
refpath_hold were then run at tt on the redrawn cells (``signoff sim
signoff/kisora.toml refpath --corner tt`` and the same for refpath_hold, at
commit 30a963a, 2026-12-23). Every figure they print equals that of the CI
run of commit 7b1a4fe to its last digit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - refpath_hold.excursion_pct (%)
     - <= 10
     - 0.107
     - 0.095
     - 0.080
   * - refpath_hold.logic_errors
     - 0
     - 0
     - 0
     - 0
   * - refpath.switch_pulse_min
     - >= 0.4
     - 0.981
     - 0.981
     - 0.982
   * - refpath.follow_errors
     - 0
     - 0
     - 0
     - 0
   * - refpath.logic_errors
     - 0
     - 0
     - 0
     - 0
   * - refpath.lost_cycles_high
     - <= 8
     - 3.83
     - 3.85
     - 3.81
   * - refpath.lost_cycles_low
     - <= 8
     - 3.87
     - 3.89
     - 3.85
   * - refpath.false_lost
     - 0
     - 0
     - 0
     - 0
   * - refpath.run_count_max
     - <= 3
     - 2
     - 2
     - 2
   * - refpath.powerup_lost
     - 0
     - 0
     - 0
     - 0
   * - refpath.powerup_runts
     - 0
     - 0
     - 0
     - 0
   * - refpath.powerup_wrong
     - 0
     - 0
     - 0
     - 0
   * - refpath.power_uw
     -
     - 78.5
     - 71.6
     - 84.9
   * - counter.count_error
     - 0
     - 0
     - 0
     - 0
   * - counter.power_uw
     -
     - 13.9
     - 10.7
     - 24.8

The four cells then moved to the dff leaf cell. The table below compares
``signoff sim signoff/kisora.toml BENCH --corner tt`` for counter, refpath
and refpath_hold on commit 913d309 (before) and commit 68d433d (with dff).
Figures not listed are equal. The slow and fast columns of the main table
are from before the change.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at tt
     - Before
     - With dff
     - Limit
   * - refpath.lost_cycles_high
     - 3.8326
     - 3.8447
     - <= 8
   * - refpath.lost_cycles_low
     - 3.8736
     - 3.8857
     - <= 8
   * - refpath.switch_pulse_min
     - 0.98164
     - 0.98162
     - >= 0.4
   * - refpath.power_uw
     - 78.3
     - 85.0
     -
   * - refpath_hold.excursion_pct, -40 C (%)
     - 0.027
     - 0.070
     - <= 10
   * - refpath_hold.excursion_pct, 125 C (%)
     - 0.107
     - 0.074
     - <= 10
   * - counter.power_uw, -40 C
     - 10.5
     - 12.9
     -
   * - counter.power_uw, 125 C
     - 13.9
     - 16.8
     -

The watchdog's ripple clock and its latch input now come from the flop's
output drivers, two and three inverters later than the internal nodes used
before, which adds about 0.17 ns (0.012 fdiv2 cycles) to lost_cycles. Every
flop now drives q and qb with 1.0/2.0 um inverters, which costs the power.
The hold excursion is a ringing of about 1.3 mV that alternates sign at
each time step and decays over some microseconds after the reference stops.
It sits on clk_logic_b, which now also drives the master's transmission gate
of static_div2, and it moved between the two stops and temperatures with
that load.

The power-up cases gave the same figures at tt, slow and fast, listed below,
from ``signoff sim signoff/kisora.toml refpath --corner CORNER``. The shortest
pulse on ref after the ramp was 3.99 ns at tt. In the late case the first
edge of ref came 0.20 ns after the first edge of ref_a at tt. The same case
on the cell before the set gave 1 lost edge at tt, because the first pulse
was spent on the enable (see the failure notes).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Case
     - input
     - lost
     - runts
   * - both
     - 0 (ref_a)
     - 0
     - 0
   * - strap_only
     - 1 (ref_b)
     - 0
     - 0
   * - other_only
     - 1 (ref_b)
     - 0
     - 0
   * - set_one
     - 0 (ref_a)
     - 0
     - 0
   * - set_both
     - 1 (ref_b)
     - 0
     - 0
   * - late
     - 0 (ref_a)
     - 0
     - 0

The switching run covers both stop levels at each corner's own temperature
(slow at 125 C, fast at -40 C). It holds no node long enough for leakage to
matter, so it is not repeated at the other temperatures.

5 Use at the top level
======================

At the top level rst drives refmux and ref_watchdog, and static_div2 has its
reset tied low. clk_logic therefore runs from the picked input while rst is
high, and the logic can release its own reset synchronously. rst must be
high while the supply ramps. lost_clr is pulsed by the logic and is never
held in reset.

An rst asserted later, while ref runs on the input that is not strapped, can
cut one pulse on ref and make a runt. rst clears ref_lost and the logic's
reset returns ref_sel to the strap, so the running side is no longer picked.
rst then disables it and sets the strapped side at once, whatever the level
of either input. The logic is in reset by then, so the cut pulse or runt is
harmless.

With the strapped input dead, ref holds that input's level until rst falls.
The watchdog then sets ref_lost after four fdiv2 cycles, which needs the VCO
and dividers running from the logic's reset values, and refmux moves to the
other input. In the other_only case at tt, ref_lost set 54.8 ns after rst
fell and ref followed ref_b 43.9 ns later, after four ref_b cycles of the
starvation timer and the handover. The logic must then write ref_sel to the
surviving input and pulse lost_clr on the same clk_logic edge, so that the
effective select never passes through the dead input.

ref_lost forces the other input without any help from the dead side, through
the starvation timer. From the last edge of a stopped reference to the first
edge of the other input on ref took about 100 ns at tt (four fdiv2 cycles to
ref_lost, four cycles of the timer and the handover).

The forced switch at tt is shown below, drawn from the refpath run's data by
``python3 -m kisora.benches.refpath_plot``.

.. figure:: plots/refmux_switch.png

   ref_a stopped high at 450 ns. ref_lost sets four fdiv2 cycles later, the
   timer releases ref_a's enable after four ref_b cycles, and ref follows ref_b.

6 Crossings
===========

The benches were also run once outside CI at the crossings of the
specification's ranges. The cells contain no resistor or MIM capacitor, so the
crossing of passives against transistors does not apply. The table below
lists the figures, from ``signoff sim signoff/kisora.toml refpath --corner
slow --at temp=-40`` and ``signoff sim signoff/kisora.toml refpath
refpath_hold --corner fast --at vdd=1.71 --at temp=125``. band_counter did
not change with the reset, so its figures are from the earlier run of
``counter`` at the same crossings. Every row is met. The refpath and
refpath_hold figures are from runs of the cell with the set, six power-up
cases included, and match the earlier runs to their last digit. The
excursion at ss and -40 C is from the slow corner's earlier run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
   * - refpath_hold.excursion_pct (%)
     - 0.038 (from the slow corner's run)
     - 0.072
   * - refpath.switch_pulse_min
     - 0.980
     - 0.982
   * - refpath.lost_cycles_high, low
     - 3.85, 3.89
     - 3.82, 3.86
   * - refpath.false_lost, run_count_max
     - 0, 2
     - 0, 2
   * - refpath.follow_errors, logic_errors
     - 0, 0
     - 0, 0
   * - refpath.powerup_lost, runts, wrong
     - 0, 0, 0
     - 0, 0, 0
   * - counter.count_error
     - 0 (from the slow corner's run)
     - 0

The refpath, refpath_hold and counter benches were run again at these two
crossings and at both crossings of passives against transistors by ``make
crossings``, and every row was met (Kisora corner crossings, section 4).
