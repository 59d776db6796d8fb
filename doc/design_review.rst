.. ----------------------------------------------------------------------------
.. design_review.rst  Findings against the plan and their cover
.. ----------------------------------------------------------------------------

=======================================
Kisora design review of the architecture
=======================================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it step by step with hand calculations and
reported only faults they could show. The
plan was then fixed and no limit of the specification was eased. The table
below gives each failing case, its severity, the fix and the bench or run that
covers it. A cover marked *pending* belongs to a part that is not built yet and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocker
     - A varactor gated from the tank (near 0.9 V) inverts only for vctrl of
       1.7-1.9 V, above the 0.4-1.4 V window, so coverage, span and Kvco fail.
     - Varactor slices AC-coupled through MIM, gates biased through
       res_high_po so the C-V step falls mid-window. Bias resistor noise held
       10 dB under the core.
     - ``vco`` bench (16 bands x 9 points, vctrl of peak Kvco and Kvco spread
       per band). Resistor noise share: ``vco_noise`` bench, *pending*.
   * - DR-2
     - blocker
     - Constant-gm pump current goes as 1/(mu R^2), moving Icp x R1 from 0.76x
       to 1.38x, so the crossover spans 1.8-4.2 MHz and the margin falls to
       54 degrees. Bandwidth was undefined.
     - Pump and tail references from a V/R leg matched to R1. Bandwidth is the
       open-loop unity-gain frequency, with the -3 dB point reported beside it.
     - ``bias`` bench (icp_r1_v at every corner) and ``cpump`` bench (Icp x R1).
       Margin and bandwidth rows: ``model`` bench, *pending*.
   * - DR-3
     - major
     - With 20 % overlap a target 0.65 step from a band can lock against the
       rail after a nearest-band choice with a 256-cycle count.
     - Band span at least 2.5 steps at tt and 2.1 at every corner, landing
       zone 0.5-1.3 V, one band retry on a lock time-out.
     - ``vco`` bench (overlap_pct). Target sweep across two band steps: logic
       bench, *pending*.
   * - DR-4
     - major
     - A reference just beyond the last band passed the search and left the
       loop at the rail with no lock, no loss of lock and no error. The flow
       timed only 62.5 MHz.
     - cal_error on a miss beyond the reachable half-span, lock time-out with
       one retry, logic timed at 80 MHz.
     - Logic bench and flow, *pending*.
   * - DR-5
     - major
     - A TSPC ripple counter holds upper clocks static for up to 2 us, and at
       125 C a dynamic node droops about 1 V/us, so the count is off by 64-256.
     - band_counter and the watchdog latch built of static flip-flops.
     - ``counter`` bench at both temperature ends, 128 and 256-cycle windows,
       read after two cycles and after a 10 us hold.
   * - DR-6
     - major
     - Losing the selected reference stopped clk_logic and held the glitch-free
       multiplexer on the dead input. Power-up with only the other input never
       left reset.
     - refmux with a dead-input override from ref_lost, ref_sel reset value
       from a strap pin, watchdog cleared by pulses from each clk_logic edge.
     - ``refpath`` bench (refmux override, watchdog stopped high and low).
       Recovery sequence in the logic bench, *pending*.
   * - DR-7
     - major
     - A preset at the tt current-limited edge is 0.52-0.62x at slow and cold,
       so the trim stops at once, and up to 2x at fast and hot, so it runs out
       of steps.
     - Tail DAC from the V/R leg, a preset that starts voltage-limited
       everywhere, defined outcomes for both ends, TAIL_PRESET in a register
       of its own.
     - ``startup`` bench at the preset code. Trim at every corner: ``model``
       bench and logic bench, *pending*.
   * - DR-8
     - major
     - The power added up to about 37.8 mW against the 36 mW limit.
     - Sweep at a 5 mA tail budget, buffer floor 0.6 Vppd at 10 mW, dividers
       6.3 mW, 30.3 mW in all.
     - ``loop`` bench power_mw at tt with each block's current, ``cmlbuf``
       bench swing into 250 fF.
   * - DR-9
     - major
     - The CPU time with fault reruns came to about 286 CPU-minutes and the
       loop run sat near the 30-minute time-out.
     - Loop bench fits the VCO at the lock band only, every bench sets its
       minutes, a timed slice decides between the whole transistor loop and
       the two-run form.
     - Recorded slice and projection in the CPU-time note, signoff logs.
   * - DR-10
     - major
     - A regular-threshold unity-gain buffer has a dead band near
       0.6-0.84 V inside the window, where charge sharing exceeds the
       mismatch budget.
     - Rail-to-rail buffer with nfet_01v8_lvt and pfet_01v8_lvt pairs.
     - ``cpump`` bench over vctrl 0.4-1.4 V in 0.1 V steps, buffer offset and
       up/down mismatch.
   * - DR-11
     - minor
     - The lock-time table left out the waits and asserted lock at 30.2 us.
     - Lock time runs to the lock output, one 128-cycle confirmation window,
       23.8 us in all.
     - ``model`` bench lock_us, *pending*.
   * - DR-12
     - minor
     - CML swing is smallest at fast, yet the buffer was to be checked at slow
       only.
     - Buffer swing checked at every corner.
     - ``cmlbuf`` bench at tt, slow and fast.

2 Second reading of the plan
============================

A second reading of the plan and the specification found three more cases.
Each held for the plan as written. They are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - major
     - ref_a stops while locked, ref_lost moves refmux to ref_b, and the logic
       clears ref_lost without changing ref_sel. refmux then selects the dead
       ref_a again and the PLL never relocks. Writing ref_sel to an undriven
       input enters the same loop.
     - The logic sets ref_sel to the surviving input before it clears
       ref_lost. refmux follows sel XOR ref_lost as the circuit does, and the
       logic bench models it that way.
     - refmux override in the ``refpath`` bench. Sequence in the logic bench,
       *pending*.
   * - SR-2
     - major
     - clk_logic came from a TSPC divider on a reference that may stop. At
       125 C its floating node drifts through mid-rail for 10 us and noise
       gives bursts of edges closer than the 12.5 ns the logic is timed for.
     - clk_logic is made by static_div2, a static master-slave divider.
     - ``refpath`` bench with the reference stopped high and low for 10 us at
       both temperature ends.
   * - SR-3
     - major
     - One transient with charge kicks gives the ISF of the tank alone. Two
       100 kohm varactor bias resistors at 125 C give about -111.5 dBc/Hz at
       1 MHz through the varactors, so the true total can miss -110 dBc/Hz
       while the bench reports about -113.
     - The noise bench also measures the frequency sensitivity at the varactor
       gate-bias nodes, the tail node and the tail's bias input, and weights
       each source by the sensitivity of its own node.
     - ``vco_noise`` bench, *pending*.

3 Changes after the review
==========================

Design work changed the plan in the places below. Each change is listed with the
case that forced it. These changes have not been through an independent review
yet, so they stand on the pending list until they have.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CH-1
     - major
     - The pump reference taken as a share of vdd over an R1 replica moves
       Icp x R1 by the supply tolerance alone, -5.0 % at slow and +5.05 % at
       fast, so the +-5 % budget is spent before any other error.
     - ib_cp comes from a bandgap voltage over R1 replicas. ib_tail keeps the
       share of vdd.
     - ``bias`` bench icp_r1_v and ``cpump`` bench Icp x R1 at every corner.
   * - CH-2
     - major
     - A 1.0 nH coil puts the regime-edge current near 8 mA, beyond the 6.4 mA
       that the tail DAC can deliver with its headroom, so the trim could never
       find the edge.
     - The sweep also requires an edge current of at most 5.5 mA and a preset
       current of at least 1.1 times the edge. It chooses 1.6 nH.
     - ``make sweep`` and the ``startup`` bench.
