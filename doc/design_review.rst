.. ----------------------------------------------------------------------------
.. design_review.rst  Findings against the plan and their cover
.. ----------------------------------------------------------------------------

========================================
Kisora design review of the architecture
========================================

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
       per band). Resistor noise share: ``vco_noise`` bench, row
       vco_varactor_bias_noise.
   * - DR-2
     - blocker
     - Constant-gm pump current goes as 1/(mu R^2), moving Icp x R1 from 0.76x
       to 1.38x, so the crossover spans 1.8-4.2 MHz and the margin falls to
       54 degrees. Bandwidth was undefined.
     - Pump and tail references from a V/R leg matched to R1. Bandwidth is the
       open-loop unity-gain frequency, with the -3 dB point reported beside it.
     - ``bias`` bench (icp_r1_v at every corner) and ``cpump`` bench (Icp x R1).
       Margin and bandwidth rows: ``model`` bench at every corner.
   * - DR-3
     - major
     - With 20 % overlap a target 0.65 step from a band can lock against the
       rail after a nearest-band choice with a 256-cycle count.
     - Band span at least 2.5 steps at tt and 2.1 at every corner, landing
       zone 0.5-1.3 V, one band retry on a lock time-out.
     - ``vco`` bench (overlap_pct). Target swept across two band steps at both
       gate phases on the tt, slow and fast tables: ``logic`` bench.
   * - DR-4
     - major
     - A reference just beyond the last band passed the search and left the
       loop at the rail with no lock, no loss of lock and no error. The flow
       timed only 62.5 MHz.
     - cal_error on a miss beyond the reachable half-span, lock time-out with
       one retry, logic timed at 80 MHz.
     - ``logic`` bench cases at each coverage edge, out of range and with a
       lock retry. Flow at 80 MHz, *pending*.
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
       Recovery on the other input and power-up with only the other input:
       ``logic`` bench.
   * - DR-7
     - major
     - A preset at the tt current-limited edge is 0.52-0.62x at slow and cold,
       so the trim stops at once, and up to 2x at fast and hot, so it runs out
       of steps.
     - Tail DAC from the V/R leg, a preset that starts voltage-limited
       everywhere, defined outcomes for both ends, TAIL_PRESET in a register
       of its own.
     - ``startup`` bench at the preset code. Trim on transistors at every
       corner: ``trim`` bench. Both end outcomes: ``logic`` bench.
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
     - ``model`` bench lock_us at every corner with both references.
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
     - refmux override in the ``refpath`` bench. Sequence in the ``logic``
       bench (cases lost_a_high, lost_b_low and select_dead).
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
     - ``vco_noise`` bench at every corner (ISF from 32 kicks, .noise at 32
       bias points, frequency gain of the gate-bias nodes, the tail node, the
       tail's bias input and the supply); rows vco_phase_noise,
       vco_tail_line_noise and vco_varactor_bias_noise.

3 Changes after the review
==========================

Design work changed the plan in the places below. Each change is listed with the
case that forced it. The second review below read the built loop with both
changes in place and found the pump reference's Icp x R1 and the start-up gain
sound.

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


4 Second review, after the first closed loop
=============================================

The first closed loop was read as built (its netlists, benches, tests,
waveforms and one sign-off run) by reviewers who had no part in it, and
the plan was revised. No requirement was eased. Their findings, with the
bench or run that now covers each, are listed below. A cover marked
*pending* belongs to a later part and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-4
     - blocker
     - The varactor network hangs 2.6-3.3 pF behind 441-605 ohm on vctrl
       against a drawn C2 of 0.63 pF. With the measured blocks the crossover
       was 1.7-1.9 MHz and the margin 29-32 degrees at every corner.
     - The filter is sized around the load, which is counted as part of C2. The
       plan's hand design (R1 5.1 kohm, C1 46 pF, drawn C2 near zero, Icp 1.08
       mA at code 3) gave 49.3-53.8 degrees in the model, because Kvco spans up
       to 1.76:1 inside a band, so the filter was re-sized to R1 3.82 kohm and
       C1 99 pF with Icp 1.44 mA at code 3 (59.5, 56.5 and 62.0 degrees). Every
       loop calculation includes the measured control-input admittance.
     - ``model`` bench phase_margin, bandwidth_low and bandwidth_high over 16
       bands and 33 landing points a band, with the measured control-input R-C
       and the T/2 + t_pfd sampling delay; ``loop`` bench correction prediction
       with the load; planted fault lpf_r1_quarter.
   * - SR-5
     - blocker
     - The tail mirror multiplies its diode and the bias leg by up to 144 with
       no filter on the gate line, and the core pushes about 95 MHz per mA, so
       the tail line alone gives about -90 dBc/Hz at 1 MHz.
     - The tail code moves to the mirror's reference side and the fixed
       mirror's gate line is low-passed (corner at most 10 kHz), with tail_fast
       bypassing the filter resistor while the trim steps.
     - ``tail`` bench (line noise at 1 MHz as a share of the tail current,
       filter corner row) and ``vco_noise`` bench (row
       vco_tail_line_noise) at every corner; ``trim`` bench with the
       bypass.
   * - SR-6
     - major
     - The search ran at the preset tail code and the trim followed. The trim
       moves every band by 1.1-3.8 band steps, beyond a band's reachable half-
       span, so the loop could end in cal_error or lock late on a retried band.
     - Trim first, at band 8 with vctrl preset, then search at the trimmed
       code, in the same order after a restart. The model's VCO tables are
       measured at the trimmed code.
     - ``vco`` and ``model`` benches measure at the trimmed code from
       ``kisora.trim``; ``logic`` bench, every lock case and the sweep cases.
   * - SR-7
     - major
     - Writing ref_sel to the live input while ref_lost is still set picks the
       dead input (1 XOR 1), and holding lost_clr in reset keeps refmux on a
       dead strapped input, so either sequence stops clk_logic for good.
     - ref_sel is written and lost_clr pulsed on the same clk_logic edge, and
       lost_clr is never held in reset. The logic bench's refmux model stops
       clk_logic whenever the picked input is dead.
     - ``logic`` bench cases lost_a_high, lost_b_low, select_dead and
       power_up_other, with lost_clr monitored in every case; ``refpath``
       switch run and other_only case.
   * - SR-8
     - major
     - refmux had no defined power-up state. At slow the side not picked came
       up enabled and the handover dropped the second reference edge, so the
       transistor loop at slow failed.
     - refmux takes a reset from rst that holds the side not picked disabled,
       so the picked side passes its first whole pulse. The loop bench drops
       its pre-roll pulse.
     - ``refpath`` rows powerup_lost, powerup_runt and powerup_input at every
       corner (both, strap_only and other_only cases); ``loop`` bench without
       its pre-roll pulse.
   * - SR-9
     - major
     - The ten transistor cycles were not shown to start in lock, the
       prediction left out the VCO load, an open loop would have passed the
       correction row, and a loop held at a constant error would have passed
       the settled row.
     - The oscillator settles before the reference edges start, the drift
       before the step is printed with a row, the prediction includes the
       control-input admittance, the trace is compared with the model, and the
       settling run's static error has a bound.
     - ``loop`` rows lock_start_drift, lock_static_error, lock_correction and
       model_agreement at every corner.
   * - SR-10
     - major
     - The vco, divider, peakdet and cmlbuf benches fed their blocks from ideal
       50 uA sources, while the bias cell gives 39.5 uA at slow and 33-79 uA at
       the crossings.
     - Every block bench takes its bias from the bias cell at its corner.
     - ``vco``, ``startup``, ``divider``, ``cmlbuf``, ``peakdet``, ``trim``,
       ``cpump``, ``icp`` and ``pump`` benches with the bias cell at every
       corner.
   * - SR-11
     - major
     - The bandgap amplifier pair of 4/1 um has about 10 mV of offset per
       sigma, which moves Icp about 7.6 % per sigma against the +-5 % Icp x R1
       budget.
     - A larger amplifier pair, and Icp x R1 judged with mismatch samples.
     - ``icp`` row pump_icp_r1 and ``bias`` row bias_icp_r1, each with 10
       mismatch samples at every corner.
   * - SR-12
     - major
     - The pump's idle-node buffer sources or sinks at most its 50 uA tails, so
       a long acquisition pulse slews the idle node to a rail and kicks the
       undecoupled iref line.
     - A class-AB buffer good for 1.25 times the largest Icp, and iref
       decoupled.
     - ``cpump`` row pump_idle_swing (20 ns up and dn pulses over 0.4-1.4 V) at
       every corner.
   * - SR-13
     - major
     - The detector assumed a voltage-limited amplitude of 1.6 V while the VCO
       reaches 1.9 V, so the trim stopped near 4.5 mA against the 5.49 mA
       regime edge, and a 0.1 V common-mode shift moved the trip to 82-91 %.
     - The threshold tracks the measured voltage-limited amplitude and the
       detector is AC-coupled to its replica centre. A bench holds the trimmed
       code within one code of the regime edge.
     - ``peakdet`` trip rows at every corner; ``trim`` row trim_edge at every
       corner (met since ib_tail takes 35 uA from the constant-gm mirror).
   * - SR-14
     - major
     - The output buffer's current comes from the constant-gm leg and its
       stages have poles near 1.4-2.5 GHz, so its swing falls to about 0.52
       Vppd at ss and -40 C.
     - Bias from the V/R leg or a replica swing loop, gate bias at 0.66 vdd and
       less Miller load.
     - The buffer takes ib_clk, a bandgap-over-res_high_po current from the
       pump leg, through a mirror of equal 2/1 um units, with its gate bias at
       0.66 vdd and an LVT first pair. ``cmlbuf`` rows cmlbuf_swing and
       cmlbuf_power at tt, slow and fast, and ``make crossings BLOCKS=cmlbuf`` at the
       four crossings (least swing 0.664 Vppd at slow, 0.771 Vppd at the
       crossings, in the runs of ``doc/buffer.rst``).
   * - SR-15
     - major
     - An off bank switch sees about 2.5 V between gate and drain at the preset
       amplitude, and the varactors about 2.0-2.1 V, on 1.8 V devices.
     - Off plates biased near vdd/2 or the preset amplitude capped, with the
       worst terminal voltage of every tank device printed against a 1.95 V
       row.
     - ``vco`` bench row vco_device_voltage at every corner (every MOS device
       of the tank, bands 0 and 15, vctrl 0.4-1.4 V, preset code). Off plates
       biased at vdd/2 in vco_caps. The varactors still exceed the limit,
       *pending*.
   * - SR-16
     - minor
     - The varactor wells sit at vdd, so supply pushing equals -Kvco and 10 mV
       of ripple at the reference frequency gives about -44 to -47 dBc of spur.
     - The VCO keeps its own supply pin and the datasheet states its pushing
       from a bench figure.
     - ``vco`` bench figure pushing_mhz_v at the lock band, stated in the
       datasheet.
   * - SR-17
     - minor
     - The sign-off run took 82 CPU-minutes here against 254 on another
       machine, and the model, noise bench, drawn bank and flow still add
       120-155 CPU-minutes against a two-core machine's 120-minute limit.
     - Each bench's CPU time is measured and recorded, and faults are aimed at
       short benches.
     - CPU-time note, ``doc/cpu_time.rst``.
   * - SR-18
     - minor
     - The leaf schematics were written by Python scripts as grids of devices
       joined by labels, so the scripts and not the sheets were the design
       source.
     - The scripts are removed and the schematics are edited as schematics.
       Drawing the analog cells with wires in signal-flow order and a flip-flop
       cell of its own follow.
     - Scripts removed. vco_core and vco_caps drawn with wires in
       signal-flow order, and the dff leaf cell instanced in static_div2,
       band_counter, ref_watchdog and refmux. bias, cml_buf, cp, lpf, pfd,
       peakdet, cml_div2, cml2cmos, ref_watchdog and refmux are drawn with
       wires, the
       PFD's two flops are the pfd_flop leaf cell and refmux's four flops
       with set and reset the dffsr leaf cell. Each redrawn netlist was
       compared with the one before (netgen LVS and a device-by-device
       comparison of sizes), and the pfd, peakdet, divider and refpath
       benches printed the same figures at tt. dff and band_counter still
       join a few internal nets (clk_b, rst_b, en_b) by label.
   * - SR-19
     - blocker
     - The watchdog's counter and latch were cleared only by clk_logic pulses
       and lost_clr, so either could power up set, pick a dead input and hold
       the logic in reset for good, or lock to the wrong reference with lock
       asserted.
     - The rst pin also clears the counter and latch asynchronously (clear =
       lost_clr OR rst), and the logic's reset values keep the VCO and dividers
       running.
     - ``refpath`` cases set_one and set_both, with the counter and latch set
       by .ic, at every corner; ``logic`` cases power_up_latched and
       power_up_latched_one.
   * - SR-20
     - major
     - Kvco over the bands and the landing zone spans about 1.9:1, as wide as
       the 2-4 MHz window, and a slow high-Kvco point fell to 48.6 degrees with
       the direct vctrl parasitic and the PFD's sampling delay.
     - A 3-bit pump code set by the logic from the chosen band (a table in the
       RTL from the vco bench's Kvco by band, PUMP overrides it). The model
       counts the direct parasitic and the sampling delay.
     - ``vco`` bench Kvco by band at every corner; ``rtl/pump_codes.svh`` from
       ``make tables``; ``model`` bench over all bands and landing points at
       every corner.
   * - SR-21
     - major
     - With drawn C2 near zero a C2 four times too large moves the margin by
       only 2-3 degrees, so the planted filter fault would pass.
     - The planted filter fault is R1 drawn at a quarter of its length.
     - Planted fault lpf_r1_quarter on phase_margin.
   * - SR-22
     - major
     - Tail DAC switches on the filtered mirror line leak 2-8 nA at 125 C, so
       the tail current sags 1-8 % during the search and after lock once
       tail_fast falls.
     - No switch touches the filtered node, and a row holds the tail current
       five time constants after tail_fast falls within 1 % of its bypassed
       value.
     - ``tail`` bench row tail_settling at slow and at ff, 125 C, 1.71 V
       (run by the bench at the fast corner).
   * - SR-23
     - major
     - The plan's per-corner ceilings add up to 222 CPU-minutes before the
       block benches, and 250-285 with the model fault, over two hours on a
       two-core machine.
     - A ceiling of 190 CPU-minutes for the whole run, faults included, with
       each bench's time recorded.
     - CPU-time note, ``doc/cpu_time.rst``, with each bench's time from the
       sign-off run.

5 Changes after the second review
=================================

Design work after the second review changed the plan in the places below.
CH-3 has since had an independent review, which section 5.1 records, and
the design changes made after it are reviewed in section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CH-3
     - blocker
     - With the plan's filter (R1 5.1 kohm, C1 46 pF) the model gave 52.0,
       49.3 and 53.8 degrees at tt, slow and fast, because Kvco spans up to
       1.76:1 inside a band over the landing zone and the filter's peak
       margin with the VCO's load and the sampling delay is only 56 degrees.
     - R1 3.82 kohm and C1 99 pF (56 MIM units), the pump reference over
       five units of the new R1 (67 uA), so Icp is 1.44 mA at code 3 and
       Icp x R1 holds. The logic holds the preset for 128 cycles, because
       the larger C1 settles through the preset divider more slowly.
     - ``model`` bench phase_margin and bandwidth rows at every corner;
       ``logic`` bench on the new tables; ``icp`` and ``bias`` rows with
       samples. pump_preset, pump_mismatch at slow and bias_power are
       missed and listed.

5.1 Review of CH-3
------------------

CH-3 was reviewed against the plan, the specification and the second
review (SR-4, SR-11, SR-12, SR-20 and SR-21). The filter, pump, model,
loop, bias and review datasheets, the schematics ``cells/lpf.sch``,
``cells/cp.sch`` and ``cells/bias.sch``, the open-loop and step-response
code of ``kisora/loop.py``, the model bench, the preset hold in
``rtl/pll_ctrl.sv``, ``rtl/pump_codes.svh``, the logic bench's pump and
filter models and the README's results were read.

The open loop was recomputed by a separate script that shares no code with
``kisora/loop.py``. It reads the committed tables
(``tests/cases/vco_table_CORNER.txt``), takes Kvco as the slope of a cubic
spline through each band row and puts each band at its code from
``rtl/pump_codes.svh``. Every landing point from 0.5 V to 1.3 V in 25 mV
steps is included, with R1-C1 across C2, the control-input R-C and a delay
of T / 2 + t_pfd at 122.88 MHz. The model bench was run once, at slow
(``signoff sim signoff/kisora.toml model --corner slow``, a run made while
designing). It wrote a table equal to the committed one and printed
pm_deg = 56.82 at band 1 and 1.025 V, bw_min_mhz = 2.216, bw_max_mhz =
3.749 and lock_us = 23.56, the figures of the CI run of commit 5c7585a. Its
three control-input sweeps were fitted again in the same script as series R-C
(740, 733 and 737 ohm, 3.50, 3.34 and 3.13 pF at 0.5, 0.9 and 1.3 V).

The recomputed figures are listed below beside the documented ones.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 22

   * - Figure
     - tt
     - slow
     - fast
     - Documented
   * - Least margin, degrees (band, vctrl)
     - 59.54 (1, 0.85 V)
     - 56.45 (1, 1.05 V)
     - 62.02 (9, 0.85 V)
     - 59.5, 56.5, 62.0 at the same points
   * - Crossover, MHz
     - 2.112-3.875
     - 2.225-3.736
     - 2.266-3.771
     - 2.11-3.88, 2.23-3.74, 2.27-3.77
   * - Closed-loop -3 dB point, MHz
     - 3.22-6.75
     - 3.54-6.59
     - 3.42-6.33
     - 3.21-6.75, 3.54-6.58, 3.42-6.32
   * - Slow with the load following vctrl
     -
     - 56.81, 2.216-3.749 MHz
     -
     - 56.82, 2.216-3.749 MHz (bench)
   * - Pump codes of bands 0-15, chosen again from the three tables
     - 2 3 3 3 3 4 4 4 4 5 5 5 5 6 6 6
     -
     -
     - The same in ``rtl/pump_codes.svh``
   * - First build on its own tables (acbf9fe)
     - 52.03
     - 49.28
     - 53.82
     - 52.0, 49.3, 53.8
   * - 0.5 pF drawn C2
     - 57.5
     - 54.1
     - 60.4
     - 57.6, 54.2, 60.5
   * - Fault lpf_r1_quarter (R1 1.17 kohm at tt)
     - 33.7, 1.05-1.62 MHz
     - 39.9, 0.99-1.49 MHz
     - 29.7, 1.23-1.72 MHz
     - Must fail phase_margin
   * - Icp x R1 at code 3, V
     - 5.53
     - 5.51
     - 5.52
     - 5.52 V in the first build

The sizes were recomputed from the device sizes in the schematics and the
kit's sheet resistance and MIM density, with the arithmetic below. R1 is 0.230 kohm/um x 15.40 um +
0.28 kohm = 3.82 kohm, and RP1-RP5 in ``bias`` are the same res_high_po
body (W 1.41 um, L 15.40 um), so Icp x R1 rests on the ratio of like
units. C1 is 56 x 1.770 pF = 99.1 pF on 0.049 mm2 of MIM. R1 C1 moves
+34.0 % at slow and -26.0 % at fast, as the filter_rc_spread row states.
The pump mirror gives 8 x 2.7 x 67.1 uA = 1.45 mA at code 3, as measured.
lock_us follows from the cycle counts (1446, 1494 and 1510 cycles of
61.44 MHz at slow, tt and fast), which include the 128-cycle hold. The
reference spur was estimated for a 5 % up/down mismatch over the 317 ps
reset overlap, cancelled by a lone pulse. With C2 near zero this gives a
spike of about 40 mV on vctrl and a reference component of 330-640 uV,
-70 to -77 dBc by the pump bench's formula, against the bench's worst
samples of -71.2, -68.5 and -67.6 dBc in the CI run. The spur row keeps
more than 25 dB. The pump reference's headroom was estimated and not
simulated. The 20/2 um iref diode needs about 0.7-0.9 V at 56-80 uA,
inside the 0.6-1.2 V over which the bias datasheet gives ib_cp within
0.4 %.

The findings are listed below. None is a blocker. Each open one stands in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 8 8 54 30

   * - ID
     - Severity
     - Finding
     - Rests on
   * - CH3-1
     - major
     - The crossover uses almost all of the 2-4 MHz window. In every band
       the crossover farthest from 2.83 MHz, over the three corners and
       every landing point, lies a factor of 1.30-1.37 from it, against the
       1.41 that the window allows, because a pump code step is 11-14 % and
       Kvco spans 1.76:1 inside a band. Icp x R1 at the top of the icp bench's
       samples (5.69 V, +2.9 %) gives 3.98 MHz at tt, and the plan's
       +5 % budget gives 4.05 MHz. At -5 % bw_min falls to 2.01 MHz. The
       model takes Icp at 0.9 V, while bw_min falls at 1.3 V (tt and fast)
       and 0.5 V (slow), near the ends of the pump's range. It stands as
       loop_bandwidth_budget.
     - Recomputed open loop with Icp scaled by 0.95-1.05, ``icp`` bench
       samples in the pump datasheet.
   * - CH3-2
     - major
     - The transistor benches do not run the code that the calibrated loop
       uses. The pump and loop benches pick the lock band at the preset
       tail code (band 4, code 3, 1.44 mA at tt). At the trimmed code the
       tt and fast tables put both targets in bands 5-7, all at code 4
       (1.62 mA at tt, 1.94 mA at fast). The pump's units,
       switches and feed-forward were sized for 135 uA units and 1.08 mA,
       and at code 7 the mismatch reaches 13.1 % at slow and the idle swing
       78 mV. Spur, static phase error, up/down mismatch and the lock runs
       are therefore not measured at the code of the calibrated loop at tt
       and fast. It stands as loop_operating_code.
     - Band rows of the committed tables at 0.9 V, ``cpump`` figures,
       ``loop`` block figures.
   * - CH3-3
     - major
     - With drawn C2 near zero the pump drives R1 || load_r (446-629 ohm)
       at first, and Icp x (R1 || load_r) is 0.76-0.77 V at every corner.
       A lone pulse of 0.1 ns lifts vctrl by 0.48-0.61 V and one of 0.25 ns
       by 0.72-0.81 V. A phase error of a few hundred
       ps therefore takes the pump past its 0.4-1.4 V range for most of
       the pulse, which fits the correction ratios of 0.76-0.88 and the
       model_agreement miss. The logic bench's pump model has no
       compliance and its filter model limits vctrl only at 0 V and 1.8 V,
       so lock_us rests on an ideal pump during acquisition, which no
       transistor run covers. It stands as loop_large_signal.
     - Linear network with an ideal pulse, ``tb/models/pump_model.sv``,
       ``tb/models/filter_model.sv``, ``loop`` figures.
   * - CH3-4
     - minor
     - The least margin falls at 0.85 V and near 1.05 V, between the
       table's 125 mV points and near the varactors' C-V step, so it rests
       on interpolated Kvco. A quadratic through the three nearest points
       moves it to 55.94 degrees at slow and bw_min to 2.065 MHz at tt.
       The spline's Kvco departs from its band mean by up to 35.3 % at tt,
       while the vco bench prints 18.0 % for the same 25 % budget.
     - Recomputed open loop with both slopes, vco datasheet.
   * - CH3-5
     - minor
     - The T / 2 + t_pfd delay is conservative here. An exact sampled loop
       (charge Icp x error at t_pfd after each reference edge, divider
       timing read at the following edges) gives 64.8, 61.6 and 67.0
       degrees at the same worst points, because the load pole spreads the
       proportional kick over more than a reference period. The first
       build still gives 54.4 degrees at slow in it, so CH-3 was needed
       either way. No change is needed.
     - State-space sampled loop over one reference period.
   * - CH3-6
     - minor
     - vctrl settles through the preset divider and R1 into C1 with about
       0.63, 0.84 and 0.46 us, computed from the preset divider's resistance,
       R1 and C1 at each corner, and the cpump figures at 1 us and
       2 us fit 0.68, 0.92 and 0.47 us. The preset stays on through the
       trim and the search, so the 128-cycle hold decides only the start
       of a retried band, where it leaves up to 42 mV at slow. The logic
       bench presets through 10 kohm to 0.9 V, slower than the circuit and
       not at vdd/2. pump_preset stays listed.
     - ``rtl/pll_ctrl.sv`` states, ``cpump`` preset figures.
   * - CH3-7
     - minor
     - Several checks and texts predate the change. The bias cell's
       one-balance check and its crossing runs were made at 50 uA and
       5.10 kohm. The device texts in ``cells/cp.sch`` still give a 50 uA
       iref, 135 uA units, 0.675 mA at code 0 and a 0.4 us preset, and the
       pump bench table of the pump datasheet is from the 5.10 kohm build.
     - Reading.

CH-3 holds as built. The margin and crossover figures of ``make tables``
at tt, slow and fast and the bench's own figures at slow were recomputed
without the project's loop code and agree within 0.05 degrees and
0.01 MHz. The bench's tt and fast figures with the load following vctrl
(59.34 and 61.87 degrees) were not recomputed, because only the 0.9 V load
of those corners is recorded. The pump code table was chosen again with
the same result, and the planted filter fault still fails phase_margin.
The review found no blocker. CH3-1 to CH3-3 need design or bench work and
stand on the pending list.

5.2 Review of the changes after CH-3
------------------------------------

Four changes made after the review of CH-3 were checked against the plan,
the specification and the second review (SR-4 to SR-23). They are the drawn
C2 of 0.31 pF in ``lpf``, the 14 pF on the pump's vbp line (CBP1-CBP8) with
its 48 um code switches, the tail reference split in ``bias`` (35 uA of
ib_tail from the constant-gm mirror through MO_tailg, 16 uA from the
vdd-over-R leg) with the detector divider re-size in ``peakdet``, and the set
of refmux's picked side during reset. The schematics of these five cells,
their netlists, the refmux model of the logic bench, the pump, filter, bias,
detector, reference and loop datasheets, the failure notes, the
model-agreement and trim_edge attempt records, the pending list and the
figures of every bench in the CI run of commit fabb443 were read.

The following were recomputed by scripts that share no code with the
project and are not committed.

* The open loop over every band and 33 landing points from 0.5 V to 1.3 V,
  from the committed VCO tables (Kvco as the slope of a cubic spline through
  each band row), the pump codes of ``rtl/pump_codes.svh``, the tables' R1,
  C1, C2 and control-input R-C, the share of vctrl that reaches the
  varactors behind the load's resistance, and a delay of T / 2 + t_pfd at
  122.88 MHz. It was repeated without the drawn C2 and with Icp x R1 scaled.
* The step of vctrl under a lone pump pulse at code 3, from Icp, R1 in
  parallel with the load's resistance and the whole direct capacitance.
* The vbp pole and the kick of the code switches on vbp, estimated from the
  device sizes and the kit's oxide thickness and overlap capacitance.
* The capacitance that the wider code switches add on psrc, estimated from
  the device sizes and the kit's junction and overlap capacitance.
* ib_tail at each corner from the bias bench's constant-gm and tail-leg
  figures, and at the two crossings from the crossing figures of the bias
  datasheet.
* The detector's trip against the amplitude at code 12, and the trip's
  spread from the kit's threshold mismatch slopes (3.356 mV um for
  nfet_01v8 and 5.856 mV um for pfet_01v8) over the replica followers, the
  followers and the comparator pairs.
* The reference ripple from each pump sample's static phase error, its
  reset width and the filter's impedance at 125 MHz.
* The refmux gates that carry the set and the clear, from the netlist. The
  pull-up and pull-down networks of the master and slave gates of all four
  flip-flops, the set NANDs and the clear gates were evaluated for every
  combination of their inputs.

Three benches were run here at the crossings that the bias datasheet uses,
each alone and once: ``signoff sim signoff/kisora.toml trim --corner slow
--at temp=-40`` (ss, 1.71 V, -40 C), ``signoff sim signoff/kisora.toml trim
--corner fast --at temp=125 --at vdd=1.71`` (ff, 1.71 V, 125 C) and
``signoff sim signoff/kisora.toml peakdet --corner slow --at temp=-40``. No
bench was run at a corner of the specification, the bias bench was not
run at the crossings, no mismatch sample of the detector was run and the
stability of the pump's replica loop was not simulated.

The recomputed figures are listed below beside those of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 22

   * - Figure
     - tt
     - slow
     - fast
     - CI run of fabb443
   * - Least margin, degrees (band, vctrl)
     - 58.31 (1, 0.875 V)
     - 55.51 (1, 0.875 V)
     - 60.91 (13, 0.850 V)
     - 58.20, 55.44, 60.68
   * - Crossover, MHz
     - 2.063-3.840
     - 2.205-3.609
     - 2.209-3.795
     - 2.071-3.838, 2.216-3.607, 2.217-3.792
   * - Least margin without the drawn C2, degrees
     - 59.54
     - 56.94
     - 61.88
     -
   * - Icp x R1 scale that takes the least margin to 55 degrees
     - 1.206
     - 1.027 (1.107 without the drawn C2)
     - 1.486
     -
   * - vctrl step of a 0.25 ns and a 1 ns lone pulse, V (without the drawn C2)
     - 0.49, 0.75 (0.73, 0.77)
     - 0.41, 0.73 (0.70, 0.76)
     - 0.57, 0.77 (0.75, 0.77)
     -
   * - ib_tail from 0.7 ib_div1 + 2 ivr, uA
     - 50.96
     - 48.74
     - 56.12
     - 51.16, 48.88, 56.38
   * - Trip less the amplitude at code 12, mV
     - -9
     - -12
     - -3
     -
   * - Reference ripple, estimate and printed, uV
     - 748-1246, 357-1515
     - 959-1788, 1459-2363
     - 502-982, 246-1240
     -

The trim and peakdet runs at the crossings gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
     - Row
   * - trim edge_code (edge_ma)
     - 10.44 (4.05 mA)
     - 11.53 (6.90 mA)
     -
   * - trim trip_code, trimmed_code
     - 15, 15 (trip at the preset)
     - 8, 9
     -
   * - trim edge_distance
     - +4.56
     - -2.53
     - -1 to +1
   * - trim trimmed_ma, trimmed_amp_v
     - 4.90 mA, 1.624 V
     - 6.09 mA, 1.550 V
     -
   * - peakdet vlim_v, trip_v
     - 1.761 V, 1.577 V
     -
     -
   * - peakdet trip_pct (both common-mode offsets)
     - 89.57
     -
     - 85-90

The findings are listed below. None is a blocker. A proposed key for the
pending list is given where design or bench work is needed.

.. list-table::
   :header-rows: 1
   :widths: 8 8 54 30

   * - ID
     - Severity
     - Finding
     - Rests on
   * - CH3R-1
     - major
     - The drawn C2 spends the margin that Icp x R1 needed at slow. It
       lowers the least margin there from 56.94 to 55.51 degrees (band 1,
       0.875 V), and the margin then falls with a higher pump current.
       55 degrees is reached at +2.7 % Icp x R1, against +10.7 % without the
       drawn C2. The icp bench's top sample at slow (5.70 V against 5.52 V)
       gives 54.9 degrees, and the plan's +5 % gives 54.6. The phase_margin
       row is judged at nominal Icp only, so it does not see this. Proposed
       key phase_margin_icp_spread.
     - Recomputed open loop with Icp scaled, icp samples in the pump
       datasheet.
   * - CH3R-2
     - major
     - The drawn C2 does not buy the model agreement that was its reason.
       With the other 0.15 pF on vctrl it gives a time constant of
       0.19-0.32 ns against R1 in parallel with the load, which cuts the
       step of a 0.25 ns pulse from 0.73 V to 0.49 V at tt but leaves a 1 ns
       pulse at 98 % of Icp x (R1 || load_r). The CI run of fabb443 gives
       model_agreement 26.2, 30.8 and 13.5 % at tt, slow and fast, against
       23.3, 13.2 and 20.04 % in the designing runs that the pending list
       and the loop datasheet quote. The lock point at slow (band 3) moved
       from 0.741 V to 1.051 V after the tail reference split, and
       lock_static_error there is -97.1 ps against its +-100 ps bound.
       loop_large_signal stands. Proposed key lock_static_error_margin.
     - vctrl step above, ``loop`` figures in the CI run.
   * - CH3R-3
     - major
     - The tail reference split departs from the plan, whose tail DAC
       takes its reference from the V/R leg (DR-7), and section 5 does not
       list it as a change. ib_tail now follows the constant-gm current for
       70 % of its value, about 37 uA at ss, 1.71 V, -40 C and 72 uA at
       ff, 1.71 V, 125 C by estimate (72 % and 141 % of tt). trim_edge is
       met at the three corners only. At the first crossing the trim trips
       at the preset (edge_distance +4.56) and leaves the core 0.85 mA above
       the edge. There the sine bench's trip rises to 89.6 % of V_lim, and
       the trim reads amp_low at 1.624 V, 2.7 % of V_lim above that trip
       against 0.5-1 % at the corners. At the second crossing the trim stops
       2.5 codes below the edge. The same change lets the quarter-width pair
       fault pass, which is listed. Proposed key trim_edge_crossings.
     - Crossing runs above, bias datasheet, plan sections 3 and 5.
   * - CH3R-4
     - major
     - trim_edge rests on a trip about 0.5-1 % of V_lim below the
       amplitude at code 12 on the VCO's own waveform (3-12 mV, 0.15-0.7 %,
       on the sine bench). The threshold mismatch of MUR (1.5/0.15 um, 7.1 mV), MLR (1/0.15 um,
       15.1 mV), the followers and the comparator pairs adds to about
       18 mV per sigma on the trip, 0.9-1.1 % of V_lim. A trip above code 12
       trims to code 13 and an edge distance of about 1.4. trim_edge and
       the detector rows have no mismatch samples. Proposed key
       trim_edge_mismatch.
     - Detector datasheet sections 5 and 6, kit mismatch slopes.
   * - CH3R-5
     - minor
     - The vbp line now has about 19 pF against the 1/gm of MPG (about
       2.5 kohm at 35 uA), so its pole moves from about 13 MHz to about
       3.3 MHz (48 ns, six reference periods) beside the replica node's
       3.5 pF. The replica loop's margin is not printed, and its stability
       rests on one step test at tt outside the benches. The code switches
       move only at preset release and on a PUMP write. At preset release
       every unit turns on at once, which kicks vbp by about 19 mV at code 3
       (about 74 mV before the change), and the pump conducts only a few
       percent of that recovery, so the error charge stays under 1 pC.
       Proposed key pump_replica_loop_margin.
     - Device sizes in ``cells/cp.sch``, kit oxide and overlap values.
   * - CH3R-6
     - minor
     - The 48 um code switches keep their drain junction (nf = 2) but add
       about 0.14 pF of channel and overlap on psrc at code 3. The pump
       datasheet derives pump_idle_swing's 60 mV from 0.27 pF on psrc. At
       about 0.41 pF, 60 mV is 5.7 % of the reset pulse's charge and the
       5 % budget allows about 53 mV. The CI swing (39.0-47.0 mV) is inside
       either. The bound's derivation needs the new capacitance.
     - ``cells/cp.sch`` sizes, pump datasheet section 6.2.
   * - CH3R-7
     - minor
     - The worst spur rose from -68.5 dBc at slow in the CI run of 5c7585a
       to -59.9 dBc in that of fabb443, and the pump datasheet still says
       that the pump bench was not run at slow and fast. The ripple is of
       the size that the static phase error alone gives with balanced
       charge (estimate and printed figures in the table above), so no
       other cause was looked for. ref_spur keeps 18 dB and the plan's
       -50 dBc at tt keeps 14 dB.
     - ``pump`` figures in the CI run, recomputed ripple.
   * - CH3R-8
     - minor
     - The refmux set is built as described. Every set and clear gate is
       complementary for every input combination, the clear wins over the
       set in master and slave, and during reset the picked side holds
       master and slave in the state that gives q high while the other is
       cleared. In the refmux model, set_a rises and clear_a falls in the
       same time step when the pick changes under rst, and the block may
       see the stale clear, leave the side cleared until its next edge and
       so differ from the circuit. No bench changes the pick under rst.
       Proposed key refmux_model_set_race.
     - Netlist gate evaluation, ``tb/models/refmux_model.sv``,
       ``refpath`` power-up figures in the CI run.
   * - CH3R-9
     - minor
     - Several records predate the CI run of fabb443. The filter datasheet
       credits the drawn C2 with 23.3 % model error at tt, and the loop
       datasheet's last table, the failure notes and the pending row on
       model_agreement quote the same designing runs. The reference datasheet gives refpath_hold
       at slow and fast from the cell before the set, which the CI run now
       meets at every corner. The bias datasheet's crossing table predates
       the tail reference split.
     - Reading, CI figures.

The refmux set holds as built, and the powerup rows and the late case are
met at every corner in the CI run. The vbp capacitors and the wider code
switches do what they were added for (pump_mismatch 4.25 % at slow), at the
cost of a slower replica loop whose margin is not shown. The drawn C2 and
the tail reference split each meet their rows at the three corners but
leave the phase margin at slow and the trim at the crossings and under
mismatch without room. The margin and crossover of the CI run were
recomputed without the project's loop code and agree within 0.23 degrees
and 0.011 MHz. No figure of a mismatch sample of the detector, of the bias
cell at the crossings or of the replica loop's stability was produced
here. The review found no blocker. CH3R-1 to CH3R-5 and CH3R-8 need design
or bench work. After the review the refmux model was changed to apply the
set again when clear falls while set is high, which closes CH3R-8 (``logic``
bench, 60 cases, no failure).


6 Third review
==============

The third review read the design at commit 2ef8508: one ``.ci/run`` on a
clean clone with an empty HOME, the trim sequence in the RTL, the VCO, bank
and filter netlists, the noise and tail benches and the model bench's
inputs. Its findings and the repairs made for them are listed below. The
figures in the last column are from the runs named there and from the CI
run recorded in doc/cpu_time.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-24
     - major
     - The trim returned its code and lowered tail_fast on the same
       clk_logic edge (TAIL_OVR the same), so the step reached the tail
       through the gate-line filter's 0.8-1.3 ms time constant, and the
       search, pump code and lock ran one code (0.30-0.50 %) above the
       tables. The preset was vdd/2 while the tables and the logic bench
       assumed 0.9 V.
     - tail_fast is held high for 32 clk_logic cycles (two trim steps)
       after the last code change, then falls, then the search starts.
       TAIL_OVR is applied at the start of the preset. The trim and the
       logic bench preset vctrl at vdd/2. The VCO model follows the code
       through a first-order gate line while tail_fast is low.
     - ``tail`` bench row tail_search_start (0.128, 0.211 and 0.130 % at
       tt, slow and fast while designing, against 1 %). ``logic`` bench
       checks on the tail_fast hold and the settled tail in the search,
       and the case tail_lag, whose monitor flags a code change with
       tail_fast low.
   * - SR-25
     - major
     - The tail node's voltage noise, taken with the tank held at 4-17
       ohm, was weighted by the running core's gain at about 69 ohm, so
       the tail line read 15 dB low and the total about 2.7 dB low.
     - Every tail-line source is weighted by its noise current into the
       held node times the pushing in Hz/A. The tail device is degenerated
       by 12 ohm and the mirror diode by 864 ohm at 1:72.
     - ``vco_noise`` rows vco_phase_noise and vco_tail_line_noise, and the
       known-answer tests of the weighting, which fail for a swapped unit
       or a factor of 2. The tail line stays less than 10 dB below the core
       and is listed.
   * - SR-26
     - major
     - The loop model kept the full Icp at every vctrl while the settling
       run lifts vctrl into the region where the pump's source units lose
       current, so model_agreement missed at every corner (24-32 %).
     - The model and loop benches measure the pump's up and dn currents
       against vctrl at the loop's code, and the model's time-domain path
       follows them and stops vctrl within the pump's reach. The margin and
       bandwidth stay small-signal. lock_us uses the same table in the
       logic bench's pump model.
     - ``loop`` row model_agreement, ``model`` row lock_time, and the
       tests of the pump table (a known cut-off gives a known step
       response, a missing or non-monotonic table fails).
   * - SR-27
     - major
     - The least phase margin at slow was 55.15 degrees against 55, and
       the icp bench's top Icp x R1 sample at slow gave 54.9, while the
       row was judged at nominal Icp only.
     - The model bench prints the least margin and the crossover range at
       Icp 5 % below and above nominal, the spread that pump_icp_r1
       admits, at every corner. No design change was made for it.
     - ``model`` project rows on the margin and bandwidth at both ends of
       the spread. The margin at slow with Icp 5 % high and the bandwidth
       at tt with Icp 5 % low miss and are listed.
   * - SR-28
     - major
     - The supply pushing is -405 to -475 MHz/V at the lock band, while
       the noise budget counted the supply as zero.
     - ``vco_noise`` prints the supply's share at a stated 10 nV/sqrt(Hz)
       at 1 MHz and the supply density that keeps the VCO within its
       row. The varactor wells stay at the VCO supply, for the reason given
       in the VCO datasheet.
     - ``vco_noise`` supply figures, the VCO datasheet and the pending
       list.
   * - SR-29
     - minor
     - The settling run's reference came straight from an ideal source,
       so its static error (-97.1 ps at slow) held an offset that the
       transistor loop does not have.
     - The settling run's reference passes refmux and static_div2 as in
       the ten-cycle run.
     - ``loop`` row on the static error.

7 Later finding
===============

The findings below came after the third review, from cases that no corner
or crossing had held.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-30
     - major
     - At 125 C and 1.89 V, which no corner pairs, band 0 topped out at
       3.88-3.96 GHz, so no band reached 4.000 GHz.
     - Fixed capacitors removed, coil 1.535 nH, varactor 7 % smaller.
     - ``vco_hot`` row range_high_hot; crossings.
   * - SR-31
     - major
     - At ss, 1.71 V, -40 C the search can pick a band peaking 3 MHz above
       4.000 GHz; lock from reset took 35.33 us.
     - Open after three attempts.
     - ``model`` row lock_time_slow_cold.
