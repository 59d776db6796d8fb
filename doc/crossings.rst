.. ----------------------------------------------------------------------------
.. crossings.rst  Block benches at the corner crossings
.. ----------------------------------------------------------------------------

===========================
Kisora corner crossings
===========================

1 Cases
=======

The sign-off corners pair slow transistors with the hot end, the low supply
and high passives, and fast transistors with the cold end, the high supply and
low passives. The specification's ranges (1.71-1.89 V, -40 to 125 C, res and
cap low or high) also allow the other pairings. Before the corners count as
closed, each block's shortest bench is run once at the crossings listed
below, outside CI, and judged against the rows that read its figures. The
first four cross the corners' pairings. The last six hold the supply and
temperature ends that no corner pairs, hot at the high supply and cold at
the low supply, where the VCO's tuning range sits lowest and highest.

==================  ====  ======  ======  ===========  ============================
Case                FETs  vdd     temp    res and cap  Crossing
==================  ====  ======  ======  ===========  ============================
slow_cold           ss    1.71 V  -40 C   high         slow and cold
fast_hot_low        ff    1.71 V  125 C   low          fast and hot at low supply
slow_passive        ss    1.71 V  125 C   low          passives against transistors
fast_passive        ff    1.89 V  -40 C   high         passives against transistors
typical_hot_high    tt    1.89 V  125 C   typical      hot at high supply
slow_hot_high       ss    1.89 V  125 C   high         hot at high supply
fast_hot_high       ff    1.89 V  125 C   low          hot at high supply
fast_hot_high_cap   ff    1.89 V  125 C   high         hot at high supply, passives
typical_cold_low    tt    1.71 V  -40 C   typical      cold at low supply
fast_cold_low       ff    1.71 V  -40 C   low          cold at low supply
==================  ====  ======  ======  ===========  ============================

Every run is nominal, except the two benches marked with one sample in
section 2, which draw the kit's mismatch with the seed of the first sample
that signoff gives a sampled row.

2 Benches
=========

The bench chosen for each block is listed below. It is the shortest
command bench that holds the block with its bias cell and its next stage.

===============  ============  ======  =================================================
Block            Bench         Sample  Reason
===============  ============  ======  =================================================
VCO start-up     startup               Operating point and AC loop gain, seconds
VCO tail line    tail                  Mirror line and its filter, seconds
VCO noise        vco_noise             ISF and .noise at the lock band, about 2 minutes
Dividers         divider               Only bench with the CML chain and cml2cmos
TSPC stage       tspc                  1.3 GHz toggle and reset, seconds
Band counter     counter               Counts over 128 and 256 cycles
refmux, div2     refpath_hold          clk_logic with the reference stopped
Watchdog         refpath               Only bench with switching and power-up
PFD              pfd                   Reset pulse, gain and slip
Pump             cpump                 Mismatch, offset, idle swing and preset
Pump and R1      icp           1       Row pump_icp_r1 is judged on samples only
Spur             pump          1       Rows ref_spur and static_phase_error, samples
Bias             bias                  Operating point and supply ramps
Detector         peakdet               Trip against the voltage-limited amplitude
Trim             trim                  Trim sequence on the transistor VCO
Output buffer    cmlbuf                Swing into 250 fF, seconds
===============  ============  ======  =================================================

The loop filter has no bench of its own. Its R1 and C1 are measured in cpump
(r1_kohm, c1_pf) and icp, and a replica of R1 in the bias bench.

The following benches are not in the default set:

* vco (the bank range, Kvco and amplitude rows) has no short form. It sweeps
  16 bands at 9 control points in about 5-6.5 CPU-minutes a case, and is run
  with ``make crossings BENCHES=vco``.
* model rests on every block above and takes about 8-12 CPU-minutes a case.
  Its runs at the ten cases are in section 5.5.
* loop takes 11-12 CPU-minutes a corner and was not run at the crossings.
* logic runs at no corner, and the caps bench belongs to the vco_caps
  configuration, so neither has a crossing.

3 Running
=========

``make crossings`` builds the netlists and the drawn bank, runs the default
benches at the ten cases two runs at a time, writes
``build/crossings/results.txt`` and rewrites the tables of section 4 from it
with ``python3 -m kisora.crossings doc``. A subset is picked with
``BLOCKS=`` (block names of ``kisora/crossings.py``, for example
``make crossings BLOCKS=cmlbuf``), ``BENCHES=`` or ``CASES=``, and its
records replace those of the same case and bench in the results file, so the
other tables stay as they were. One line a run is printed on stderr. The
target is not called by CI, and its exit status is non-zero when a binding
row is missed or a run fails.

Each run has its own folder under ``build/crossings/CASE/BENCH/``. The runner
writes the case's header from the kit's library section for the
transistors, with the res and cap files swapped for the case's, as signoff
does for its own corners, and the netlist that signoff would give the bench
(the extracted and finger-joined vco_caps, then each schematic after the
library cells it instantiates). It gives ngspice the start-up file that
signoff writes for this kit, sets the SIGNOFF variables and runs the bench's
command from the project root. The slow corner run this way gave the same
cmlbuf figures as ``signoff sim signoff/kisora.toml cmlbuf --corner slow``
to the last printed digit (0.765077 Vppd, 8.65153 mW).

Every figure is judged against the rows of the locked limits and the project
rows that read it, with the limits read from ``signoff/kisora.toml`` and its
includes. Where a figure is printed more than once, the worst value is
judged. A row set at the typical corner alone is printed as typical only and
is not judged. A stretch row is judged and marked, and gates nothing. A bench
that exits non-zero or passes its time limit fails every row it feeds, and so
does a figure that is not printed or is not a finite number.

The default set took 3599 CPU-seconds (60.0 CPU-minutes, 3554 s user and
45 s system, from ``/usr/bin/time`` around ``make crossings``) and 31.9
minutes of wall time at commit 644953b, on a machine shared with other runs.
``make crossings BENCHES=vco`` took 1190 CPU-seconds (10.0 minutes of wall
time) at the same commit, and ``make crossings BENCHES=model`` 931
CPU-seconds at commit 15a6383. ``make crossings BLOCKS=cmlbuf`` takes about
4 CPU-seconds. The vco and startup benches took 5.8 CPU-minutes a case on
average at commit e944d05 (section 4.1).

The tail bench reads the committed VCO table of its corner by name, so it
runs with SIGNOFF_CORNER set to the sign-off corner of the same transistors
(slow for ss, fast for ff). At fast it runs its settling case itself at
125 C and 1.71 V, which fast_hot_low equals and fast_passive does not
(settle_temp_c and settle_vdd_v in its figures).

4 Results
=========

The tables of this section are generated from ``build/crossings/results.txt``
by ``python3 -m kisora.crossings doc``, which ``make crossings`` runs.

The vco and startup benches were run at all ten cases on the cells of
commit e944d05, whose VCO is the committed one. The change beside that
commit was the VCO and pump tables being rewritten by ``make tables``, which
neither bench reads. The other benches ran at the first four cases only, on
the cells of the commits that their row of section 4.1 names, and were not
run at the last six. The cpump, bias and cmlbuf runs were made on the final
pump, bias and buffer cells. The rest ran before the output buffer took
ib_clk, the bias cell lost ib_buf and the filter gained its preset switch,
and those that hold the VCO (tail, vco_noise, cpump, icp, pump, peakdet and
trim) ran on the VCO before its fixed capacitors were removed and its coil
and varactors changed. The records of those runs were carried over from the
tables of the previous revision of this document.

.. begin generated tables

4.1 Runs
--------

The runs below were made by ``make crossings`` between 2026-12-23 12:59 and
2026-12-24 04:55 UTC. Each cell holds the run's CPU seconds, ngspice included,
or the word failed.

============  =========  ============  ============  ============  ================  =============  =============  =================  ================  =============  ===============
Bench         slow_cold  fast_hot_low  slow_passive  fast_passive  typical_hot_high  slow_hot_high  fast_hot_high  fast_hot_high_cap  typical_cold_low  fast_cold_low  Commit
============  =========  ============  ============  ============  ================  =============  =============  =================  ================  =============  ===============
startup       7          2             2             7             2                 2              2              2                  6                 6              e944d05+changes
tail          4          2             3             4             not run           not run        not run        not run            not run           not run        644953b
vco_noise     123        failed        148           134           not run           not run        not run        not run            not run           not run        644953b
divider       290        277           221           227           not run           not run        not run        not run            not run           not run        644953b
tspc          3          4             4             5             not run           not run        not run        not run            not run           not run        644953b
counter       51         45            49            55            not run           not run        not run        not run            not run           not run        644953b
refpath_hold  18         15            19            18            not run           not run        not run        not run            not run           not run        644953b
refpath       150        134           141           189           not run           not run        not run        not run            not run           not run        644953b
pfd           46         46            44            48            not run           not run        not run        not run            not run           not run        644953b
cpump         90         62            59            94            not run           not run        not run        not run            not run           not run        d6f6657+changes
icp           failed     6             7             8             not run           not run        not run        not run            not run           not run        644953b
pump          30         failed        28            33            not run           not run        not run        not run            not run           not run        644953b
bias          2          2             2             2             not run           not run        not run        not run            not run           not run        2eec6f6+changes
peakdet       failed     107           105           failed        not run           not run        not run        not run            not run           not run        644953b
trim          81         67            66            77            not run           not run        not run        not run            not run           not run        644953b
cmlbuf        1          1             1             1             not run           not run        not run        not run            not run           not run        2eec6f6+changes
vco           337        354           372           340           331               323            323            303                378               390            e944d05+changes
model         failed     failed        failed        failed        not run           not run        not run        not run            not run           not run        15a6383
============  =========  ============  ============  ============  ================  =============  =============  =================  ================  =============  ===============

The failed runs ended as follows, with the last line of each run's log.

* slow_cold, icp: timed out after 3 minutes

* slow_cold, peakdet: bench exited with 1

* slow_cold, model: bench exited with 1

* fast_hot_low, vco_noise: bench exited with 1

* fast_hot_low, pump: bench exited with 1

* fast_hot_low, model: bench exited with 1

* slow_passive, model: bench exited with 1

* fast_passive, peakdet: bench exited with 1

* fast_passive, model: bench exited with 1

4.2 ss, 1.71 V, -40 C, res and cap high
---------------------------------------

The rows below were judged at slow_cold (ss, 1.71 V, -40 C, res and cap high).

=======================  =============================  ========  ====================  ==================================
Row                      Figure                         Value     Limit                 Result
=======================  =============================  ========  ====================  ==================================
startup_gain             startup.loop_gain              3.001     >= 3                  met
tail_settling            tail.settle_share_pct          0.18524   -1 to 1 %             met
tail_filter_corner       tail.corner_hz                 127.92    <= 10000 Hz           met
tail_search_start        tail.search_start_error_pct    0.256     <= 1 %                met
vco_phase_noise          vco_noise.pn_1mhz_dbc          -116.3    <= -110 dBc/Hz        met
vco_tail_line_noise      vco_noise.tail_line_margin_db  2.4061    >= 10 dB              missed
vco_varactor_bias_noise  vco_noise.varactor_margin_db   16.77     >= 10 dB              met
divider_count_3p5        divider.div_error_3p5          0         <= 0                  met
divider_count_4p0        divider.div_error_4p0          0         <= 0                  met
divider_count_4p6        divider.div_error_4p6          0         <= 0                  met
divider_half_count_3p5   divider.div2_error_3p5         0         <= 0                  met
divider_half_count_4p0   divider.div2_error_4p0         0         <= 0                  met
divider_half_count_4p6   divider.div2_error_4p6         0         <= 0                  met
c2c_duty_low             divider.c2c_duty_pct           49.936    >= 45 %               met
c2c_duty_high            divider.c2c_duty_pct           49.936    <= 55 %               met
divider_power            divider.power_mw_4p0           3.8288    <= 6.8 mW             typical only
tspc_toggle              tspc.tspc_error_1p3            0         <= 0                  met
tspc_reset               tspc.tspc_reset_q_v            0.000678  <= 0.1 V              met
band_count               counter.count_error            0         <= 0                  met
clk_logic_hold           refpath_hold.excursion_pct     0.046026  <= 10 %               met
clk_logic_hold_edges     refpath_hold.logic_errors      0         <= 0                  met
refmux_pulse             refpath.switch_pulse_min       0.97972   >= 0.4                met
refmux_follow            refpath.follow_errors          0         <= 0                  met
refpath_logic_edges      refpath.logic_errors           0         <= 0                  met
powerup_lost             refpath.powerup_lost           0         <= 0 edges            met
powerup_runt             refpath.powerup_runts          0         <= 0 pulses           met
powerup_input            refpath.powerup_wrong          0         <= 0 cases            met
watchdog_stop_high       refpath.lost_cycles_high       3.8798    <= 8 cycles           met
watchdog_stop_low        refpath.lost_cycles_low        3.9211    <= 8 cycles           met
watchdog_quiet           refpath.false_lost             0         <= 0                  met
watchdog_margin          refpath.run_count_max          2         <= 3 edges            met
pfd_reset_short          pfd.reset_min_ps               405.2     >= 250 ps             met
pfd_reset_long           pfd.reset_max_ps               408.42    <= 400 ps             missed
pfd_lag_gain             pfd.lag_ps                     2014      1900 to 2100 ps       met
pfd_lead_gain            pfd.lead_ps                    2011.3    1900 to 2100 ps       met
pfd_slip_seen            pfd.slip_events                1         1 to 1                met
pfd_slip_false           pfd.slip_false                 0         <= 0                  met
pump_mismatch            cpump.mismatch_pct             5.7157    <= 5 %                missed
pump_buffer_offset       cpump.offset_mv                12.358    <= 25 mV              met
pump_idle_swing          cpump.swing_mv                 39.107    <= 60 mV              met
pump_power               cpump.power_mw                 3.5805    <= 1.5 mW             typical only
pump_preset              cpump.preset_2us_mv            19.807    <= 10 mV              missed
pump_icp_r1              icp.icp_r1_v                   -         5.24 to 5.78 V        failed (timed out after 3 minutes)
ref_spur                 pump.spur_dbc                  -85.177   <= -42 dBc            met
static_phase_error       pump.phase_error_ps            27.624    <= 60 ps              met (stretch)
bias_div1_current        bias.ib_div1_ua                33.113    45 to 55 uA           missed
bias_div2_current        bias.ib_div2_ua                33.113    45 to 55 uA           missed
bias_c2c_current         bias.ib_c2c_ua                 33.113    45 to 55 uA           missed
bias_pk_current          bias.ib_pk_ua                  33.113    45 to 55 uA           missed
bias_tail_current        bias.ib_tail_ua                37.204    45 to 55 uA           typical only
bias_pump_current        bias.ib_cp_ua                  60.359    60 to 73.4 uA         typical only
bias_icp_r1              bias.icp_r1_v                  0.2536    0.24225 to 0.26775 V  met
bias_startup_fast        bias.startup_fast              1         >= 1                  met
bias_startup_slow        bias.startup_slow              1         >= 1                  met
bias_power               bias.power_mw                  0.48085   <= 0.73 mW            typical only
peakdet_trip             peakdet.trip_pct               -         85 to 90 %            failed (bench exited with 1)
peakdet_trip_cm_low      peakdet.trip_pct_cm_low        -         85 to 90 %            failed (bench exited with 1)
peakdet_trip_cm_high     peakdet.trip_pct_cm_high       -         85 to 90 %            failed (bench exited with 1)
peakdet_power            peakdet.power_mw               -         <= 0.07 mW            failed (bench exited with 1)
trim_edge                trim.edge_distance             4.4533    -1 to 1 codes         missed
cmlbuf_swing             cmlbuf.swing_vppd              0.77062   >= 0.6 Vppd           met
cmlbuf_power             cmlbuf.power_mw                7.8887    <= 10 mW              typical only
range_low                vco.f_low_ghz                  3.6098    <= 3.9 GHz            met
range_high               vco.f_high_ghz                 4.5241    >= 4.05 GHz           met
band_overlap             vco.overlap_pct                30.503    >= 20 %               met
vco_coverage_low         vco.f_low_ghz                  3.6098    <= 3.6 GHz            typical only
vco_coverage_high        vco.f_high_ghz                 4.5241    >= 4.4 GHz            typical only
vco_amplitude            vco.amp_min_v                  1.501     >= 1.1 V              met
vco_band_step_low        vco.band_step_min_pct          1.046     >= 1 %                met
vco_band_step_high       vco.band_step_max_pct          1.7077    <= 1.4 %              missed
vco_band_span_typical    vco.span_steps_min             1.4374    >= 2.5                typical only
vco_band_span            vco.span_steps_min             1.4374    >= 2.1                missed
vco_kvco_low             vco.kvco_min_mhz_v             81.507    >= 80 MHz/V           met
vco_kvco_high            vco.kvco_max_mhz_v             133.13    <= 160 MHz/V          met
vco_kvco_flatness        vco.kvco_spread_max_pct        76.491    <= 25 %               missed
vco_kvco_peak_low        vco.kvco_peak_v_min            0.725     >= 0.5 V              met
vco_kvco_peak_high       vco.kvco_peak_v_max            0.725     <= 1.3 V              met
vco_device_voltage       vco.device_v_max               1.9634    <= 1.95 V             missed
jitter                   model.jitter_ps                -         <= 1.5 ps             failed (bench exited with 1)
jitter_stretch           model.jitter_ps                -         <= 1.1 ps             failed (bench exited with 1)
phase_margin             model.pm_deg                   -         >= 55 deg             failed (bench exited with 1)
bandwidth_low            model.bw_min_mhz               -         >= 2 MHz              failed (bench exited with 1)
bandwidth_high           model.bw_max_mhz               -         <= 4 MHz              failed (bench exited with 1)
lock_time                model.lock_us                  -         <= 30 us              failed (bench exited with 1)
phase_margin_icp_low     model.pm_icp_low_deg           -         >= 55 deg             failed (bench exited with 1)
phase_margin_icp_high    model.pm_icp_high_deg          -         >= 55 deg             failed (bench exited with 1)
bandwidth_low_icp_low    model.bw_min_icp_low_mhz       -         >= 2 MHz              failed (bench exited with 1)
bandwidth_high_icp_high  model.bw_max_icp_high_mhz      -         <= 4 MHz              failed (bench exited with 1)
=======================  =============================  ========  ====================  ==================================

4.3 ff, 1.71 V, 125 C, res and cap low
--------------------------------------

The rows below were judged at fast_hot_low (ff, 1.71 V, 125 C, res and cap
low).

=======================  =============================  ========  ====================  ============================
Row                      Figure                         Value     Limit                 Result
=======================  =============================  ========  ====================  ============================
startup_gain             startup.loop_gain              7.508     >= 3                  met
tail_settling            tail.settle_share_pct          0.019655  -1 to 1 %             met
tail_filter_corner       tail.corner_hz                 187.94    <= 10000 Hz           met
tail_search_start        tail.search_start_error_pct    0.090693  <= 1 %                met
vco_phase_noise          vco_noise.pn_1mhz_dbc          -         <= -110 dBc/Hz        failed (bench exited with 1)
vco_tail_line_noise      vco_noise.tail_line_margin_db  -         >= 10 dB              failed (bench exited with 1)
vco_varactor_bias_noise  vco_noise.varactor_margin_db   -         >= 10 dB              failed (bench exited with 1)
divider_count_3p5        divider.div_error_3p5          0         <= 0                  met
divider_count_4p0        divider.div_error_4p0          0         <= 0                  met
divider_count_4p6        divider.div_error_4p6          0         <= 0                  met
divider_half_count_3p5   divider.div2_error_3p5         0         <= 0                  met
divider_half_count_4p0   divider.div2_error_4p0         0         <= 0                  met
divider_half_count_4p6   divider.div2_error_4p6         0         <= 0                  met
c2c_duty_low             divider.c2c_duty_pct           48.986    >= 45 %               met
c2c_duty_high            divider.c2c_duty_pct           48.986    <= 55 %               met
divider_power            divider.power_mw_4p0           8.4138    <= 6.8 mW             typical only
tspc_toggle              tspc.tspc_error_1p3            0         <= 0                  met
tspc_reset               tspc.tspc_reset_q_v            0.001359  <= 0.1 V              met
band_count               counter.count_error            0         <= 0                  met
clk_logic_hold           refpath_hold.excursion_pct     0.064827  <= 10 %               met
clk_logic_hold_edges     refpath_hold.logic_errors      0         <= 0                  met
refmux_pulse             refpath.switch_pulse_min       0.98189   >= 0.4                met
refmux_follow            refpath.follow_errors          0         <= 0                  met
refpath_logic_edges      refpath.logic_errors           0         <= 0                  met
powerup_lost             refpath.powerup_lost           0         <= 0 edges            met
powerup_runt             refpath.powerup_runts          0         <= 0 pulses           met
powerup_input            refpath.powerup_wrong          0         <= 0 cases            met
watchdog_stop_high       refpath.lost_cycles_high       3.8307    <= 8 cycles           met
watchdog_stop_low        refpath.lost_cycles_low        3.872     <= 8 cycles           met
watchdog_quiet           refpath.false_lost             0         <= 0                  met
watchdog_margin          refpath.run_count_max          2         <= 3 edges            met
pfd_reset_short          pfd.reset_min_ps               314.12    >= 250 ps             met
pfd_reset_long           pfd.reset_max_ps               318.37    <= 400 ps             met
pfd_lag_gain             pfd.lag_ps                     2009.7    1900 to 2100 ps       met
pfd_lead_gain            pfd.lead_ps                    2012.6    1900 to 2100 ps       met
pfd_slip_seen            pfd.slip_events                1         1 to 1                met
pfd_slip_false           pfd.slip_false                 0         <= 0                  met
pump_mismatch            cpump.mismatch_pct             6.6407    <= 5 %                missed
pump_buffer_offset       cpump.offset_mv                15.613    <= 25 mV              met
pump_idle_swing          cpump.swing_mv                 60.856    <= 60 mV              missed
pump_power               cpump.power_mw                 4.8369    <= 1.5 mW             typical only
pump_preset              cpump.preset_2us_mv            30.064    <= 10 mV              missed
pump_icp_r1              icp.icp_r1_v                   5.5994    5.24 to 5.78 V        met
ref_spur                 pump.spur_dbc                  -         <= -42 dBc            failed (bench exited with 1)
static_phase_error       pump.phase_error_ps            -         <= 60 ps              failed (bench exited with 1)
bias_div1_current        bias.ib_div1_ua                79.359    45 to 55 uA           missed
bias_div2_current        bias.ib_div2_ua                79.359    45 to 55 uA           missed
bias_c2c_current         bias.ib_c2c_ua                 79.359    45 to 55 uA           missed
bias_pk_current          bias.ib_pk_ua                  79.359    45 to 55 uA           missed
bias_tail_current        bias.ib_tail_ua                72.71     45 to 55 uA           typical only
bias_pump_current        bias.ib_cp_ua                  73.459    60 to 73.4 uA         typical only
bias_icp_r1              bias.icp_r1_v                  0.25568   0.24225 to 0.26775 V  met
bias_startup_fast        bias.startup_fast              1         >= 1                  met
bias_startup_slow        bias.startup_slow              1         >= 1                  met
bias_power               bias.power_mw                  0.93434   <= 0.73 mW            typical only
peakdet_trip             peakdet.trip_pct               84.097    85 to 90 %            missed
peakdet_trip_cm_low      peakdet.trip_pct_cm_low        84.097    85 to 90 %            missed
peakdet_trip_cm_high     peakdet.trip_pct_cm_high       84.097    85 to 90 %            missed
peakdet_power            peakdet.power_mw               0.10634   <= 0.07 mW            typical only
trim_edge                trim.edge_distance             -1.4287   -1 to 1 codes         missed
cmlbuf_swing             cmlbuf.swing_vppd              0.84507   >= 0.6 Vppd           met
cmlbuf_power             cmlbuf.power_mw                9.4504    <= 10 mW              typical only
range_low                vco.f_low_ghz                  3.5891    <= 3.9 GHz            met
range_high               vco.f_high_ghz                 4.22      >= 4.05 GHz           met
band_overlap             vco.overlap_pct                48.119    >= 20 %               met
vco_coverage_low         vco.f_low_ghz                  3.5891    <= 3.6 GHz            typical only
vco_coverage_high        vco.f_high_ghz                 4.22      >= 4.4 GHz            typical only
vco_amplitude            vco.amp_min_v                  1.4649    >= 1.1 V              met
vco_band_step_low        vco.band_step_min_pct          0.75555   >= 1 %                missed
vco_band_step_high       vco.band_step_max_pct          1.1491    <= 1.4 %              met
vco_band_span_typical    vco.span_steps_min             1.9292    >= 2.5                typical only
vco_band_span            vco.span_steps_min             1.9292    >= 2.1                missed
vco_kvco_low             vco.kvco_min_mhz_v             76.322    >= 80 MHz/V           missed
vco_kvco_high            vco.kvco_max_mhz_v             109.73    <= 160 MHz/V          met
vco_kvco_flatness        vco.kvco_spread_max_pct        29.251    <= 25 %               missed
vco_kvco_peak_low        vco.kvco_peak_v_min            0.85      >= 0.5 V              met
vco_kvco_peak_high       vco.kvco_peak_v_max            1.075     <= 1.3 V              met
vco_device_voltage       vco.device_v_max               1.9728    <= 1.95 V             missed
jitter                   model.jitter_ps                -         <= 1.5 ps             failed (bench exited with 1)
jitter_stretch           model.jitter_ps                -         <= 1.1 ps             failed (bench exited with 1)
phase_margin             model.pm_deg                   -         >= 55 deg             failed (bench exited with 1)
bandwidth_low            model.bw_min_mhz               -         >= 2 MHz              failed (bench exited with 1)
bandwidth_high           model.bw_max_mhz               -         <= 4 MHz              failed (bench exited with 1)
lock_time                model.lock_us                  -         <= 30 us              failed (bench exited with 1)
phase_margin_icp_low     model.pm_icp_low_deg           -         >= 55 deg             failed (bench exited with 1)
phase_margin_icp_high    model.pm_icp_high_deg          -         >= 55 deg             failed (bench exited with 1)
bandwidth_low_icp_low    model.bw_min_icp_low_mhz       -         >= 2 MHz              failed (bench exited with 1)
bandwidth_high_icp_high  model.bw_max_icp_high_mhz      -         <= 4 MHz              failed (bench exited with 1)
=======================  =============================  ========  ====================  ============================

4.4 ss, 1.71 V, 125 C, res and cap low
--------------------------------------

The rows below were judged at slow_passive (ss, 1.71 V, 125 C, res and cap
low).

=======================  =============================  =========  ====================  ============================
Row                      Figure                         Value      Limit                 Result
=======================  =============================  =========  ====================  ============================
startup_gain             startup.loop_gain              6.304      >= 3                  met
tail_settling            tail.settle_share_pct          0.069849   -1 to 1 %             met
tail_filter_corner       tail.corner_hz                 201.02     <= 10000 Hz           met
tail_search_start        tail.search_start_error_pct    0.13448    <= 1 %                met
vco_phase_noise          vco_noise.pn_1mhz_dbc          -113.52    <= -110 dBc/Hz        met
vco_tail_line_noise      vco_noise.tail_line_margin_db  2.5501     >= 10 dB              missed
vco_varactor_bias_noise  vco_noise.varactor_margin_db   14.206     >= 10 dB              met
divider_count_3p5        divider.div_error_3p5          0          <= 0                  met
divider_count_4p0        divider.div_error_4p0          0          <= 0                  met
divider_count_4p6        divider.div_error_4p6          0          <= 0                  met
divider_half_count_3p5   divider.div2_error_3p5         0          <= 0                  met
divider_half_count_4p0   divider.div2_error_4p0         0          <= 0                  met
divider_half_count_4p6   divider.div2_error_4p6         0          <= 0                  met
c2c_duty_low             divider.c2c_duty_pct           47.972     >= 45 %               met
c2c_duty_high            divider.c2c_duty_pct           47.972     <= 55 %               met
divider_power            divider.power_mw_4p0           7.878      <= 6.8 mW             typical only
tspc_toggle              tspc.tspc_error_1p3            0          <= 0                  met
tspc_reset               tspc.tspc_reset_q_v            0.0009402  <= 0.1 V              met
band_count               counter.count_error            0          <= 0                  met
clk_logic_hold           refpath_hold.excursion_pct     0.079812   <= 10 %               met
clk_logic_hold_edges     refpath_hold.logic_errors      0          <= 0                  met
refmux_pulse             refpath.switch_pulse_min       0.98101    >= 0.4                met
refmux_follow            refpath.follow_errors          0          <= 0                  met
refpath_logic_edges      refpath.logic_errors           0          <= 0                  met
powerup_lost             refpath.powerup_lost           0          <= 0 edges            met
powerup_runt             refpath.powerup_runts          0          <= 0 pulses           met
powerup_input            refpath.powerup_wrong          0          <= 0 cases            met
watchdog_stop_high       refpath.lost_cycles_high       3.87       <= 8 cycles           met
watchdog_stop_low        refpath.lost_cycles_low        3.9111     <= 8 cycles           met
watchdog_quiet           refpath.false_lost             0          <= 0                  met
watchdog_margin          refpath.run_count_max          2          <= 3 edges            met
pfd_reset_short          pfd.reset_min_ps               385.15     >= 250 ps             met
pfd_reset_long           pfd.reset_max_ps               391.64     <= 400 ps             met
pfd_lag_gain             pfd.lag_ps                     2011.9     1900 to 2100 ps       met
pfd_lead_gain            pfd.lead_ps                    2018.7     1900 to 2100 ps       met
pfd_slip_seen            pfd.slip_events                1          1 to 1                met
pfd_slip_false           pfd.slip_false                 0          <= 0                  met
pump_mismatch            cpump.mismatch_pct             10.8       <= 5 %                missed
pump_buffer_offset       cpump.offset_mv                14.64      <= 25 mV              met
pump_idle_swing          cpump.swing_mv                 72.535     <= 60 mV              missed
pump_power               cpump.power_mw                 4.5978     <= 1.5 mW             typical only
pump_preset              cpump.preset_2us_mv            5.5901     <= 10 mV              met
pump_icp_r1              icp.icp_r1_v                   5.5653     5.24 to 5.78 V        met
ref_spur                 pump.spur_dbc                  -63.073    <= -42 dBc            met
static_phase_error       pump.phase_error_ps            38.076     <= 60 ps              met (stretch)
bias_div1_current        bias.ib_div1_ua                83.669     45 to 55 uA           missed
bias_div2_current        bias.ib_div2_ua                83.669     45 to 55 uA           missed
bias_c2c_current         bias.ib_c2c_ua                 83.669     45 to 55 uA           missed
bias_pk_current          bias.ib_pk_ua                  83.669     45 to 55 uA           missed
bias_tail_current        bias.ib_tail_ua                75.843     45 to 55 uA           typical only
bias_pump_current        bias.ib_cp_ua                  74.44      60 to 73.4 uA         typical only
bias_icp_r1              bias.icp_r1_v                  0.2551     0.24225 to 0.26775 V  met
bias_startup_fast        bias.startup_fast              1          >= 1                  met
bias_startup_slow        bias.startup_slow              1          >= 1                  met
bias_power               bias.power_mw                  0.97489    <= 0.73 mW            typical only
peakdet_trip             peakdet.trip_pct               86.593     85 to 90 %            met
peakdet_trip_cm_low      peakdet.trip_pct_cm_low        86.593     85 to 90 %            met
peakdet_trip_cm_high     peakdet.trip_pct_cm_high       86.593     85 to 90 %            met
peakdet_power            peakdet.power_mw               0.099399   <= 0.07 mW            typical only
trim_edge                trim.edge_distance             -3.4533    -1 to 1 codes         missed
cmlbuf_swing             cmlbuf.swing_vppd              0.81805    >= 0.6 Vppd           met
cmlbuf_power             cmlbuf.power_mw                9.3176     <= 10 mW              typical only
range_low                vco.f_low_ghz                  3.6913     <= 3.9 GHz            met
range_high               vco.f_high_ghz                 4.3657     >= 4.05 GHz           met
band_overlap             vco.overlap_pct                53.154     >= 20 %               met
vco_coverage_low         vco.f_low_ghz                  3.6913     <= 3.6 GHz            typical only
vco_coverage_high        vco.f_high_ghz                 4.3657     >= 4.4 GHz            typical only
vco_amplitude            vco.amp_min_v                  1.4337     >= 1.1 V              met
vco_band_step_low        vco.band_step_min_pct          0.7754     >= 1 %                missed
vco_band_step_high       vco.band_step_max_pct          1.1769     <= 1.4 %              met
vco_band_span_typical    vco.span_steps_min             2.1285     >= 2.5                typical only
vco_band_span            vco.span_steps_min             2.1285     >= 2.1                met
vco_kvco_low             vco.kvco_min_mhz_v             90.515     >= 80 MHz/V           met
vco_kvco_high            vco.kvco_max_mhz_v             129.29     <= 160 MHz/V          met
vco_kvco_flatness        vco.kvco_spread_max_pct        24.26      <= 25 %               met
vco_kvco_peak_low        vco.kvco_peak_v_min            0.85       >= 0.5 V              met
vco_kvco_peak_high       vco.kvco_peak_v_max            0.95       <= 1.3 V              met
vco_device_voltage       vco.device_v_max               1.9672     <= 1.95 V             missed
jitter                   model.jitter_ps                -          <= 1.5 ps             failed (bench exited with 1)
jitter_stretch           model.jitter_ps                -          <= 1.1 ps             failed (bench exited with 1)
phase_margin             model.pm_deg                   -          >= 55 deg             failed (bench exited with 1)
bandwidth_low            model.bw_min_mhz               -          >= 2 MHz              failed (bench exited with 1)
bandwidth_high           model.bw_max_mhz               -          <= 4 MHz              failed (bench exited with 1)
lock_time                model.lock_us                  -          <= 30 us              failed (bench exited with 1)
phase_margin_icp_low     model.pm_icp_low_deg           -          >= 55 deg             failed (bench exited with 1)
phase_margin_icp_high    model.pm_icp_high_deg          -          >= 55 deg             failed (bench exited with 1)
bandwidth_low_icp_low    model.bw_min_icp_low_mhz       -          >= 2 MHz              failed (bench exited with 1)
bandwidth_high_icp_high  model.bw_max_icp_high_mhz      -          <= 4 MHz              failed (bench exited with 1)
=======================  =============================  =========  ====================  ============================

4.5 ff, 1.89 V, -40 C, res and cap high
---------------------------------------

The rows below were judged at fast_passive (ff, 1.89 V, -40 C, res and cap
high).

=======================  =============================  =========  ====================  ============================
Row                      Figure                         Value      Limit                 Result
=======================  =============================  =========  ====================  ============================
startup_gain             startup.loop_gain              7.292      >= 3                  met
tail_settling            tail.settle_share_pct          0.19803    -1 to 1 %             met
tail_filter_corner       tail.corner_hz                 119.51     <= 10000 Hz           met
tail_search_start        tail.search_start_error_pct    0.17458    <= 1 %                met
vco_phase_noise          vco_noise.pn_1mhz_dbc          -113.96    <= -110 dBc/Hz        met
vco_tail_line_noise      vco_noise.tail_line_margin_db  1.3033     >= 10 dB              missed
vco_varactor_bias_noise  vco_noise.varactor_margin_db   16.324     >= 10 dB              met
divider_count_3p5        divider.div_error_3p5          0          <= 0                  met
divider_count_4p0        divider.div_error_4p0          0          <= 0                  met
divider_count_4p6        divider.div_error_4p6          0          <= 0                  met
divider_half_count_3p5   divider.div2_error_3p5         0          <= 0                  met
divider_half_count_4p0   divider.div2_error_4p0         0          <= 0                  met
divider_half_count_4p6   divider.div2_error_4p6         0          <= 0                  met
c2c_duty_low             divider.c2c_duty_pct           52.761     >= 45 %               met
c2c_duty_high            divider.c2c_duty_pct           52.761     <= 55 %               met
divider_power            divider.power_mw_4p0           4.3917     <= 6.8 mW             typical only
tspc_toggle              tspc.tspc_error_1p3            0          <= 0                  met
tspc_reset               tspc.tspc_reset_q_v            0.0008752  <= 0.1 V              met
band_count               counter.count_error            0          <= 0                  met
clk_logic_hold           refpath_hold.excursion_pct     0.069273   <= 10 %               met
clk_logic_hold_edges     refpath_hold.logic_errors      0          <= 0                  met
refmux_pulse             refpath.switch_pulse_min       0.98247    >= 0.4                met
refmux_follow            refpath.follow_errors          0          <= 0                  met
refpath_logic_edges      refpath.logic_errors           0          <= 0                  met
powerup_lost             refpath.powerup_lost           0          <= 0 edges            met
powerup_runt             refpath.powerup_runts          0          <= 0 pulses           met
powerup_input            refpath.powerup_wrong          0          <= 0 cases            met
watchdog_stop_high       refpath.lost_cycles_high       3.8205     <= 8 cycles           met
watchdog_stop_low        refpath.lost_cycles_low        3.8615     <= 8 cycles           met
watchdog_quiet           refpath.false_lost             0          <= 0                  met
watchdog_margin          refpath.run_count_max          2          <= 3 edges            met
pfd_reset_short          pfd.reset_min_ps               253.45     >= 250 ps             met
pfd_reset_long           pfd.reset_max_ps               254.27     <= 400 ps             met
pfd_lag_gain             pfd.lag_ps                     2010.7     1900 to 2100 ps       met
pfd_lead_gain            pfd.lead_ps                    2007       1900 to 2100 ps       met
pfd_slip_seen            pfd.slip_events                1          1 to 1                met
pfd_slip_false           pfd.slip_false                 0          <= 0                  met
pump_mismatch            cpump.mismatch_pct             1.4346     <= 5 %                met
pump_buffer_offset       cpump.offset_mv                8.2369     <= 25 mV              met
pump_idle_swing          cpump.swing_mv                 59.534     <= 60 mV              met
pump_power               cpump.power_mw                 4.4781     <= 1.5 mW             typical only
pump_preset              cpump.preset_2us_mv            3.2931     <= 10 mV              met
pump_icp_r1              icp.icp_r1_v                   5.6636     5.24 to 5.78 V        met
ref_spur                 pump.spur_dbc                  -80.455    <= -42 dBc            met
static_phase_error       pump.phase_error_ps            27.167     <= 60 ps              met (stretch)
bias_div1_current        bias.ib_div1_ua                32.798     45 to 55 uA           missed
bias_div2_current        bias.ib_div2_ua                32.798     45 to 55 uA           missed
bias_c2c_current         bias.ib_c2c_ua                 32.798     45 to 55 uA           missed
bias_pk_current          bias.ib_pk_ua                  32.798     45 to 55 uA           missed
bias_tail_current        bias.ib_tail_ua                38.412     45 to 55 uA           typical only
bias_pump_current        bias.ib_cp_ua                  60.071     60 to 73.4 uA         typical only
bias_icp_r1              bias.icp_r1_v                  0.25634    0.24225 to 0.26775 V  met
bias_startup_fast        bias.startup_fast              1          >= 1                  met
bias_startup_slow        bias.startup_slow              1          >= 1                  met
bias_power               bias.power_mw                  0.53412    <= 0.73 mW            typical only
peakdet_trip             peakdet.trip_pct               -          85 to 90 %            failed (bench exited with 1)
peakdet_trip_cm_low      peakdet.trip_pct_cm_low        -          85 to 90 %            failed (bench exited with 1)
peakdet_trip_cm_high     peakdet.trip_pct_cm_high       -          85 to 90 %            failed (bench exited with 1)
peakdet_power            peakdet.power_mw               -          <= 0.07 mW            failed (bench exited with 1)
trim_edge                trim.edge_distance             3.5248     -1 to 1 codes         missed
cmlbuf_swing             cmlbuf.swing_vppd              0.79638    >= 0.6 Vppd           met
cmlbuf_power             cmlbuf.power_mw                8.9648     <= 10 mW              typical only
range_low                vco.f_low_ghz                  3.4974     <= 3.9 GHz            met
range_high               vco.f_high_ghz                 4.3231     >= 4.05 GHz           met
band_overlap             vco.overlap_pct                37.508     >= 20 %               met
vco_coverage_low         vco.f_low_ghz                  3.4974     <= 3.6 GHz            typical only
vco_coverage_high        vco.f_high_ghz                 4.3231     >= 4.4 GHz            typical only
vco_amplitude            vco.amp_min_v                  1.6134     >= 1.1 V              met
vco_band_step_low        vco.band_step_min_pct          0.98996    >= 1 %                missed
vco_band_step_high       vco.band_step_max_pct          1.5556     <= 1.4 %              missed
vco_band_span_typical    vco.span_steps_min             1.6039     >= 2.5                typical only
vco_band_span            vco.span_steps_min             1.6039     >= 2.1                missed
vco_kvco_low             vco.kvco_min_mhz_v             80.113     >= 80 MHz/V           met
vco_kvco_high            vco.kvco_max_mhz_v             126.55     <= 160 MHz/V          met
vco_kvco_flatness        vco.kvco_spread_max_pct        20.707     <= 25 %               met
vco_kvco_peak_low        vco.kvco_peak_v_min            0.85       >= 0.5 V              met
vco_kvco_peak_high       vco.kvco_peak_v_max            0.85       <= 1.3 V              met
vco_device_voltage       vco.device_v_max               2.2151     <= 1.95 V             missed
jitter                   model.jitter_ps                -          <= 1.5 ps             failed (bench exited with 1)
jitter_stretch           model.jitter_ps                -          <= 1.1 ps             failed (bench exited with 1)
phase_margin             model.pm_deg                   -          >= 55 deg             failed (bench exited with 1)
bandwidth_low            model.bw_min_mhz               -          >= 2 MHz              failed (bench exited with 1)
bandwidth_high           model.bw_max_mhz               -          <= 4 MHz              failed (bench exited with 1)
lock_time                model.lock_us                  -          <= 30 us              failed (bench exited with 1)
phase_margin_icp_low     model.pm_icp_low_deg           -          >= 55 deg             failed (bench exited with 1)
phase_margin_icp_high    model.pm_icp_high_deg          -          >= 55 deg             failed (bench exited with 1)
bandwidth_low_icp_low    model.bw_min_icp_low_mhz       -          >= 2 MHz              failed (bench exited with 1)
bandwidth_high_icp_high  model.bw_max_icp_high_mhz      -          <= 4 MHz              failed (bench exited with 1)
=======================  =============================  =========  ====================  ============================

4.6 tt, 1.89 V, 125 C, res and cap typical
------------------------------------------

The rows below were judged at typical_hot_high (tt, 1.89 V, 125 C, res and cap
typical).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        6.97     >= 3          met
range_low              vco.f_low_ghz            3.475    <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.1495   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          32.258   >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.475    <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.1495   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.642    >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.84337  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.3009   <= 1.4 %      met
vco_band_span_typical  vco.span_steps_min       1.4943   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.4943   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       61.056   >= 80 MHz/V   missed
vco_kvco_high          vco.kvco_max_mhz_v       92.905   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  45.557   <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      1.075    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      1.225    <= 1.3 V      met
vco_device_voltage     vco.device_v_max         2.2203   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

4.7 ss, 1.89 V, 125 C, res and cap high
---------------------------------------

The rows below were judged at slow_hot_high (ss, 1.89 V, 125 C, res and cap
high).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        5.888    >= 3          met
range_low              vco.f_low_ghz            3.4213   <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.1935   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          26.747   >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.4213   <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.1935   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.6365   >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.96287  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.5137   <= 1.4 %      missed
vco_band_span_typical  vco.span_steps_min       1.3828   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.3828   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       62.95    >= 80 MHz/V   missed
vco_kvco_high          vco.kvco_max_mhz_v       102.73   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  43.365   <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      1.075    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      1.225    <= 1.3 V      met
vco_device_voltage     vco.device_v_max         2.2142   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

4.8 ff, 1.89 V, 125 C, res and cap low
--------------------------------------

The rows below were judged at fast_hot_high (ff, 1.89 V, 125 C, res and cap
low).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        8.078    >= 3          met
range_low              vco.f_low_ghz            3.491    <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.0767   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          33.801   >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.491    <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.0767   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.7398   >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.74447  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.1312   <= 1.4 %      met
vco_band_span_typical  vco.span_steps_min       1.5307   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.5307   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       55.387   >= 80 MHz/V   missed
vco_kvco_high          vco.kvco_max_mhz_v       81.242   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  48.51    <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      1.225    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      1.35     <= 1.3 V      missed
vco_device_voltage     vco.device_v_max         2.2235   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

4.9 ff, 1.89 V, 125 C, res and cap high
---------------------------------------

The rows below were judged at fast_hot_high_cap (ff, 1.89 V, 125 C, res and
cap high).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        5.952    >= 3          met
range_low              vco.f_low_ghz            3.3665   <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.0921   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          21.4     >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.3665   <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.0921   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.5674   >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.93565  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.4554   <= 1.4 %      missed
vco_band_span_typical  vco.span_steps_min       1.2908   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.2908   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       55.708   >= 80 MHz/V   missed
vco_kvco_high          vco.kvco_max_mhz_v       88.001   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  49.189   <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      1.225    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      1.225    <= 1.3 V      met
vco_device_voltage     vco.device_v_max         2.2132   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

4.10 tt, 1.71 V, -40 C, res and cap typical
-------------------------------------------

The rows below were judged at typical_cold_low (tt, 1.71 V, -40 C, res and cap
typical).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        5.15     >= 3          met
range_low              vco.f_low_ghz            3.6464   <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.4574   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          36.636   >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.6464   <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.4574   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.5967   >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.93858  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.488    <= 1.4 %      missed
vco_band_span_typical  vco.span_steps_min       1.5734   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.5734   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       80.056   >= 80 MHz/V   met
vco_kvco_high          vco.kvco_max_mhz_v       128.27   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  65.158   <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      0.725    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      0.725    <= 1.3 V      met
vco_device_voltage     vco.device_v_max         1.9674   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

4.11 ff, 1.71 V, -40 C, res and cap low
---------------------------------------

The rows below were judged at fast_cold_low (ff, 1.71 V, -40 C, res and cap
low).

=====================  =======================  =======  ============  ============
Row                    Figure                   Value    Limit         Result
=====================  =======================  =======  ============  ============
startup_gain           startup.loop_gain        7.631    >= 3          met
range_low              vco.f_low_ghz            3.7535   <= 3.9 GHz    met
range_high             vco.f_high_ghz           4.4771   >= 4.05 GHz   met
band_overlap           vco.overlap_pct          49.385   >= 20 %       met
vco_coverage_low       vco.f_low_ghz            3.7535   <= 3.6 GHz    typical only
vco_coverage_high      vco.f_high_ghz           4.4771   >= 4.4 GHz    typical only
vco_amplitude          vco.amp_min_v            1.5125   >= 1.1 V      met
vco_band_step_low      vco.band_step_min_pct    0.81783  >= 1 %        missed
vco_band_step_high     vco.band_step_max_pct    1.2595   <= 1.4 %      met
vco_band_span_typical  vco.span_steps_min       1.9628   >= 2.5        typical only
vco_band_span          vco.span_steps_min       1.9628   >= 2.1        missed
vco_kvco_low           vco.kvco_min_mhz_v       90.677   >= 80 MHz/V   met
vco_kvco_high          vco.kvco_max_mhz_v       134.16   <= 160 MHz/V  met
vco_kvco_flatness      vco.kvco_spread_max_pct  61.72    <= 25 %       missed
vco_kvco_peak_low      vco.kvco_peak_v_min      0.725    >= 0.5 V      met
vco_kvco_peak_high     vco.kvco_peak_v_max      0.725    <= 1.3 V      met
vco_device_voltage     vco.device_v_max         1.9696   <= 1.95 V     missed
=====================  =======================  =======  ============  ============

.. end generated tables

5 Misses
========

The divider chain, the TSPC stage, the band counter, the reference path and
watchdog and the tail line meet every binding row at every case. The misses
and failures below are listed by block, with their cause as far as the runs
show it. Rows marked pending are already on the pending list at the
sign-off corners, and the crossings only widen them.

5.1 VCO
-------

* range_low, range_high and band_overlap are met at all ten cases. The
  highest band 0 reaches least is 4.077 GHz at fast_hot_high, the lowest
  band 15 reaches most is 3.754 GHz at fast_cold_low, and the least overlap
  is 21.4 % at fast_hot_high_cap, so both targets lie inside the range at
  every case.
* startup_gain reads 3.001 at slow_cold against 3, met with no margin. At
  ss and -40 C the two pairs take most of the 1.71 V supply at the start-up
  operating point, so the tail device sits in triode and the mirror does
  not set the current.
* vco_kvco_low reads 55.4, 55.7, 61.1 and 63.0 MHz/V at fast_hot_high,
  fast_hot_high_cap, typical_hot_high and slow_hot_high, and 76.3 MHz/V at
  fast_hot_low, against 80. vco_kvco_peak_high reads 1.35 V at
  fast_hot_high against 1.3 V. The varactor wells sit at vdd and the
  threshold falls with temperature, so at 125 C and 1.89 V the C-V step
  moves up to the top of the landing zone and the gain at its bottom falls.
  The crossover falls with the gain, so bandwidth_low most likely misses in
  some bands there, which no run shows, since the model bench does not run
  at a crossing (section 5.5).
* vco_kvco_flatness reads 76.5 % at slow_cold, 61.7-65.2 % at the cold,
  low-supply cases, 43.4-49.2 % at the hot, high-supply cases and 29.3 % at
  fast_hot_low. The step moves down at -40 C and up at 125 C, so the landing
  zone of 0.5-1.3 V holds most of it at either end.
* vco_band_step_low, vco_band_step_high, vco_band_span and
  vco_device_voltage are missed at the cases listed in section 4 for the
  causes that their pending rows give (pending).
* vco_tail_line_noise reads 1.3-2.6 dB against 10 dB where vco_noise ran
  (pending).

5.2 PFD and pump
----------------

* pfd_reset_long reads 408 ps at slow_cold against 400 ps (392 ps at the
  slow corner). The reset path's delay grows at ss and -40 C, and
  reset_min_ps is 405 ps there, so the delay could be shortened by about
  10 ps and still cover the pump's turn-on (84 ps).
* pump_mismatch reads 5.7 %, 6.6 % and 10.8 % at slow_cold, fast_hot_low
  and slow_passive, and pump_idle_swing 60.9 mV and 72.5 mV at fast_hot_low
  and slow_passive. In each case the up current falls at the top of the
  window (at slow_passive 1431 uA against 1595 uA down at vctrl 1.4 V, and
  within 1 % up to 1.2 V). The source units lose their headroom at 1.71 V,
  and the pump current follows 1 / R1, so with res low it is 11 % larger
  (1.60 mA) and needs more.
* pump_preset reads 19.8 and 30.1 mV at slow_cold and fast_hot_low with
  the filter's preset switch across R1, and 5.6 and 3.3 mV at the passive
  crossings. At fast_hot_low the error at 2 us is larger than at 1 us, so
  vctrl settles away from vdd/2 there, most likely from the pump's
  off-state leakage at 125 C against the preset divider (pending).
* icp at slow_cold passed its 3-minute limit in every run. Its operating
  point fails gmin and source stepping on KLU at the first mismatch sample,
  and the transient operating point does not finish in time. A nominal run
  of the same bench at slow_cold, made once through the runner outside the
  results file at commit 644953b, gave 5.4375 V (met) in 7.7 CPU-seconds,
  so the failure belongs to that sample's operating point.
* The pump bench failed at fast_hot_low because no band landed 4.000 GHz
  inside 0.5-1.3 V on the VCO before its range was re-centred, which reaches
  4.220 GHz there now (section 5.1). It was not run again.

5.3 Bias, detector and trim
---------------------------

* The five constant-gm outputs give 33.1, 79.4, 83.7 and 32.8 uA at
  slow_cold, fast_hot_low, slow_passive and fast_passive against 45-55 uA.
  A constant-gm current moves with mobility and sheet resistance, and these
  cases move both the same way. Every block fed from them sees the spread.
* peakdet fails at slow_cold and fast_passive because amp_low stays set at
  every stepped level from 93 % of the voltage-limited amplitude down, so
  the trip lies above 93 %. At fast_hot_low the trip is 84.1 % against
  85-90 %, and at slow_passive 86.6 % is met. The trip follows temperature
  more than the compensation of the followers' drops covers, which was set
  between tt and the slow corner.
* trim_edge reads +4.45, -1.43, -3.45 and +3.52 codes at the four cases.
  At both cold cases the detector already trips at the preset code, and at
  the hot cases the larger ib_tail moves the regime edge.

5.4 Output buffer
-----------------

* cmlbuf_swing is met at every case (least 0.771 Vppd at slow_cold),
  since the buffer takes ib_clk, a bandgap-over-resistor current, in place
  of the constant-gm ib_buf. Before that change it read 0.568 Vppd at
  slow_cold and 0.592 Vppd at fast_passive.

5.5 Loop model
--------------

The model bench takes the supply of the logic's bench from its run
(SIGNOFF_VDD), so it runs at every case. It was run at the ten cases with
``python3 -m kisora.crossings run --benches model`` on 2026-12-24, on the
cells and RTL of commit b6a4578 with the model bench of commit 0183c25, in
5949 CPU-seconds in all (499-718 s a case). The
generated tables of section 4 still show the model's earlier runs, because
the results file of the other benches' runs was not in the checkout where
these ran, and writing the tables from these records alone would have
dropped every other table.

=================  ======  ===========  ===============  ===============  ========
Case               pm_deg  bw_min_mhz   bw_max_mhz       bw_max_icp_high  lock_us
=================  ======  ===========  ===============  ===============  ========
slow_cold          -       -            -                -                35.33
fast_hot_low       62.30   1.762        3.410            3.568            25.92
slow_passive       60.50   2.181        3.975            4.157            26.44
fast_passive       58.41   1.899        3.560            3.716            23.83
typical_hot_high   62.10   1.172        3.113            3.256            24.87
slow_hot_high      59.49   1.297        3.200            3.342            24.09
fast_hot_high      57.19   1.036        2.922            3.058            24.87
fast_hot_high_cap  60.81   1.049        2.953            3.085            23.83
typical_cold_low   33.40   0.305        4.090            4.273            25.89
fast_cold_low      39.72   0.516        4.347            4.546            25.66
=================  ======  ===========  ===============  ===============  ========

At slow_cold the margin and bandwidth are not printed, because band 0's
frequency falls above vctrl 1.275 V inside the landing zone (the Kvco peak
at 0.725 V, section 5.1). At the two other cases at -40 C and 1.71 V the
curves flatten towards the same fold, so the margin falls to 33-40
degrees and the crossover spans 0.3-4.3 MHz. At 125 C and 1.89 V the least
crossover is 1.04-1.30 MHz, where Kvco is lowest (crossings_kvco_hot).

lock_us is the worst over both references, each started at seven phases of
its period. Lock from reset meets 30 us at every case but slow_cold, where
the search picks band 8 for 4.000 GHz at one of the seven phases of the
125 MHz reference (0.85): band 8 peaks 3.0 MHz above the target near
vctrl 1.3 V, the loop stalls at the top, and the lock time-out steps to
band 7 at 35.33 us. The other six phases pick band 7 and lock in 23.43 us.
The same figure comes from the row lock_time_slow_cold, which runs the
bench at the slow corner with -40 C.
