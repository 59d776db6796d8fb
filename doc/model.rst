.. ----------------------------------------------------------------------------
.. model.rst  Loop model datasheet
.. ----------------------------------------------------------------------------

=================
Kisora loop model
=================

1 Design
========

The loop model is a linear, continuous-time model of the charge-pump loop
whose parameters are measured on transistors at each corner by the ``model``
bench (``kisora/benches/model.py``). The equations are in
``kisora/loop.py`` and the worst cases over bands and lock points are
taken in ``kisora/tables.py``. The bench writes its measurements as the
shared VCO and loop table, which the logic's real-number models and the
pump code table also read.

The open loop is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s) H(s) e^{-s t_d}}{N s}

with N = 32, Icp the pump current in A and Kvco in Hz/V. Z is the impedance
on vctrl: R1 in series with C1, both across C2, in parallel with the VCO's
control-input admittance, a series load_r-load_c. H = 1 / (1 + s load_r
load_c) is the share of vctrl that reaches load_c, because the varactors
follow the voltage behind their bias resistors. The detector is taken as a
hold of the phase error for half a reference period followed by its reset
delay, so t_d = T / 2 + t_pfd with T the 122.88 MHz period, the longer of
the two. Counting the reset delay overstates the delay by about 0.3 degrees
at 2.83 MHz.

The bandwidth is the open-loop unity-gain frequency, and the phase margin
is 180 degrees plus the phase of G there. The closed-loop -3 dB point of
G / (1 + G) is reported beside it. C2 holds the drawn C2, the idle pump's
output capacitance and the estimated route (cw_vctrl in ``kisora_core``).

The phase-step response comes from a sampled model rather than from G. A
tri-state detector drives the pump into the same network, exactly
integrated over 1 ps steps, and the divider edges follow the VCO's excess
frequency Kvco times the voltage on load_c. ``step_response`` returns vctrl a
quarter period before each reference edge, and ``phase_step_response``
returns each divider edge less its reference edge, positive when the
divider is late.

A large phase step lifts vctrl by Icp times R1 in parallel with the VCO's
input (about 0.8 V at tt) in its first pulses, into the range where the
pump's source units run out of headroom. The sampled model therefore takes
the pump's measured output current against vctrl (``PumpCurve``), up and dn
separately, at vctrl at the start of each 1 ps step, starting from the
lock voltage, and holds vctrl within the pump's reach. The reach is the
voltage past the current's peak where it falls to zero, which is vdd for
the up side and ground for the dn side in the measured tables. The small-signal
figures (margin and bandwidth) keep the pulsed Icp at 0.9 V.

2 Measurements
==============

Every quantity is measured by the bench at its own corner through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the bias cell feeding
every block. The ngspice runs follow one another and each prints a progress
line with its CPU time. They are listed below.

===============  =====================================================================
Run              Content
===============  =====================================================================
trim             The tail trim of ``kisora.trim``: band 8, vctrl 0.9 V, codes 15 down
                 to the first trip, amp_low read twice at each code. The trimmed code
                 is used for every VCO point.
bands            The VCO with its tank loads, every band at 0.9 V
sweep_b00/08/15  Bands 0, 8 and 15 at the other eight table voltages
push             Band 8 at 0.9 V with the tail code one below and one above the trim
pump             Pump into vctrl held at 0.9 V, up then dn for 15 ns, every code 0-7.
                 Icp is the mean of the up and dn currents.
sweep            Pump with up or dn held, vctrl from a source at 22 DC points from
                 0 to 1.8 V (50 mV apart near the rails, 150 mV in the middle),
                 every code 0-7. This is the pump table of the time-domain path.
filter           AC sweep of lpf from 10 kHz to 10 GHz, fitted as R1-C1 across C2
pump_output      AC sweep of the idle pump's output from 1 to 30 MHz
control_input    AC sweep of the VCO's control input from 100 kHz to 30 MHz at
                 0.5, 0.9 and 1.3 V with the tank at rest, fitted as a series R-C
pfd              Detector with both inputs from one source through 50 ohm and
                 30 ps edges, into the pump. t_pfd is the mean width of the up and
                 dn pulses at vdd / 2.
===============  =====================================================================

Each VCO point is a 15 ns transient from a 50 mV kick. The tank's bias nodes
take tens of ns to settle, so the cycle frequency after 2 ns is fitted with
f + a exp(-t / tau) and f is taken. On a 30 ns run at tt the fit from the
first 15 ns lands within 0.02 % of the fit from the whole run.

The 40 tank points at the trimmed code are fitted with the tank's equation,

.. math::

   \frac{1}{f^2} = 4 \pi^2 L \left(C_{fixed} + C_{band} + (1 + \beta (band - 7.5)) C_{var}(v_{ctrl})\right)

with one capacitance per band code and C_var = 0 at 0.9 V. A single varactor
term missed bands 0 and 15 by 0.14 % at tt, and the scale beta (0.8 % a
band code at tt) brings the fit within 0.03 %. The bench prints the fit's
worst miss as fit_error_pct. The table's band rows are the fit at the nine
table voltages, and Kvco at a lock point is the slope of a cubic spline
through a band's row.

The kit's ngspice settings (``ngbehavior=hsa``) make every point of a DC
sweep of the pump restart with gmin stepping, about 0.15 s a point at tt,
so the sweep is a list of operating points, closer spaced where the
output devices leave saturation. The idle current is left in, since it is
under 0.1 nA at every point. A pump table fails unless vctrl rises from
point to point and neither current rises again by more than 2 % of its
peak between its peak and its own rail, since the reach would then be
ambiguous. The bench writes the table as ``pump_table_CORNER.txt`` beside
the VCO table.

The control-input sweep stops at 30 MHz, where one series R-C still holds
within 1 %. Above about 50 MHz the varactor network shows more than one
time constant. Its R-C moves with vctrl (load_c 3.20, 2.99 and 2.78 pF at
0.5, 0.9 and 1.3 V at tt), so the bench interpolates it between the three
points, and the table carries the 0.9 V value.

3 Figures
=========

The bench prints the figures below. Margin and bandwidth are taken over
every band and every lock point from 0.5 V to 1.3 V in 25 mV steps, each
band with the pump code of ``rtl/pump_codes.svh``. Where a band's
frequency falls with vctrl inside that zone, as at -40 C and 1.71 V, the
loop has no crossover there, so the margin and bandwidth figures are not
printed and a comment line says which band and voltage. The logic's bench
presets vctrl to half of the run's own supply, so the bench also runs with
a temperature or supply other than its corner's (the row
lock_time_slow_cold, and ``make crossings BENCHES=model``).

====================  ===========================================================
Figure                Definition
====================  ===========================================================
pm_deg                Least phase margin, with pm_band and pm_vctrl where it falls
bw_min_mhz            Least open-loop unity-gain frequency
bw_max_mhz            Greatest open-loop unity-gain frequency
f3db_min_mhz,         Least and greatest closed-loop -3 dB point
f3db_max_mhz
pm_icp_low_deg,       Least phase margin with every code's Icp 5 % below and 5 %
pm_icp_high_deg       above the bench's own
bw_min_icp_low_mhz    Least unity-gain frequency with Icp 5 % below the bench's
bw_max_icp_high_mhz   Greatest unity-gain frequency with Icp 5 % above the bench's
lock_us               Worst lock time from reset of the logic's bench, its pump model
                      on the bench's pump table, over both references, each started
                      at seven phases of its period (0, 0.1, 0.25, 0.4, 0.55, 0.7
                      and 0.85), with lock_12288_us and lock_12500_us for each
pump_low_v,           The range about 0.9 V over which the up and dn currents of
pump_high_v           every code keep 90 % of their value at 0.9 V
pump_sweep_error_pct  Largest difference of the swept current at 0.9 V from the
                      pulsed Icp over the eight codes
fit_error_pct         Worst miss of the tank fit at a measured point
push_ppm_code         Frequency change per tail code step at the trim, band 8, in ppm
jitter_ps             Estimated rms jitter of the locked loop from 10 kHz to 40 MHz
                      at tt, with each source's share (section 7)
====================  ===========================================================

The Icp spread is taken as 5 % below and above the bench's own Icp, for
every code, with R1 held. The icp bench's extreme mismatch samples can't be
read here, since benches share no results and the model bench runs its
corner without mismatch. pump_icp_r1 admits any sample from 5.24 to 5.78 V,
within 5 % of the design's 5.51 V, and the bench's own Icp x R1 at code 3
lies within 0.5 % of 5.51 V at every corner, so the two ends cover the
samples that the row passes. The crossover rises with Icp, so its least
value falls at the low end and its greatest at the high end, and
``signoff/parts/model.toml`` holds four rows on these figures: margin at
least 55 degrees at both ends and the crossover inside 2-4 MHz.

The measured block values are printed as well (icp_ua_c0 to icp_ua_c7,
r1_kohm, c1_pf, c2_pf and its parts, load_r_ohm, load_c_pf, pfd_delay_ps).

4 Pump code table
=================

``rtl/pump_codes.svh`` gives the pump code of each band. It is generated by
``make tables`` (``python3 -m kisora.tables``), which runs the model bench at
tt, slow and fast, copies each table to ``tests/cases/vco_table_CORNER.txt``
and then chooses the codes. For each band, every code 0-7 is tried at every
lock point from 0.5 V to 1.3 V in every corner's table, and the code whose
crossover stays nearest 2.83 MHz, the geometric middle of the 2-4 MHz
window, in the worst case as a ratio is kept. A tie goes to the lower
current. The choice uses each table's load at 0.9 V.

5 Results
=========

The block values below are from the runs of ``make tables`` (one
``signoff sim signoff/kisora.toml model --corner CORNER`` for each corner),
which wrote the committed tables. All are from the schematic netlists, with
R1 at 3.82 kohm and C1 at 99.1 pF (56 units).

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
Trimmed tail code       12          15          11
Tank fit worst miss, %  0.033       0.030       0.010
Push, ppm a code        -4999       -4238       -5819
VCO range, GHz          3.53-4.32   3.42-4.27   3.60-4.31
Icp at code 3, mA       1.445       1.207       1.723
Icp x R1 at code 3, V   5.53        5.51        5.52
R1, kohm                3.82        4.57        3.20
C1, pF                  99.1        111.2       87.7
C2, pF                  0.155       0.160       0.150
load_r, ohm             616         730         518
load_c at 0.9 V, pF     2.99        3.34        2.70
t_pfd, ps               317         389         254
lock_us                 23.3        22.5        23.6
Bench CPU, min          4.8         5.1         6.1
======================  ==========  ==========  ==========

Those runs read the pump codes of the first build (3 3 3 3 4 4 4 4 5 5 5 5
6 6 6 6 for bands 0-15) and gave pm_deg = 58.8, 56.1 and 61.6 with
2.18-3.98, 2.25-3.87 and 2.36-3.87 MHz at tt, slow and fast. With the codes
that the same ``make tables`` then chose (2 3 3 3 3 4 4 4 4 5 5 5 5 6 6 6)
the loop figures from the three tables are listed below, as ``make tables``
prints them with each table's load at 0.9 V.

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
pm_deg                  59.5        56.5        62.0
Where (band, vctrl)     1, 0.85 V   1, 1.05 V   9, 0.85 V
bw_min_mhz              2.11        2.23        2.27
bw_max_mhz              3.88        3.74        3.77
-3 dB point, MHz        3.21-6.75   3.54-6.58   3.42-6.32
======================  ==========  ==========  ==========

The model bench in the CI run of commit 5c7585a, with the committed codes,
measured the blocks again at each corner and printed the figures below,
which the README and the datasheet quote. The logic then held the preset
for 128 cycles, which lengthens lock_us by about 1 us.

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
pm_deg                  59.34       56.82       61.87
bw_min_mhz              2.12        2.22        2.27
bw_max_mhz              3.87        3.75        3.77
lock_us                 24.34       23.56       24.60
======================  ==========  ==========  ==========

The CI run of commit fabb443 ran the model bench on the build with the
drawn C2 of 0.31 pF, the pump's vbp capacitors and the new tail reference,
and on the tables that ``make tables`` wrote for that build (pump codes
unchanged). Its figures are listed below. The trim ended at code 12 at
every corner, and lock_us came out the same at the three corners.

======================  ==========  ==========  ==========
Figure                  tt          slow        fast
======================  ==========  ==========  ==========
pm_deg                  58.20       55.44       60.68
Where (band, vctrl)     1, 0.85 V   1, 0.85 V   13, 0.775 V
bw_min_mhz              2.07        2.22        2.22
bw_max_mhz              3.84        3.61        3.79
lock_us                 24.35       24.35       24.35
======================  ==========  ==========  ==========

5.1 Pump table and the ends of the Icp spread
---------------------------------------------

The runs below are ``signoff sim signoff/kisora.toml model --corner
CORNER`` at commit d803f31 on 2026-12-23, on the schematics with the
extracted vco_caps and the committed pump codes. The pump table at tt
(code 4, the loop bench's code at tt) gives the up and dn currents below.

==========  ==========  ==========
vctrl, V    up, uA      dn, uA
==========  ==========  ==========
0.1         1414        -857
0.2         1500        -1366
0.9         1621        -1625
1.4         1598        -1629
1.5         1529        -1629
1.6         1262        -1630
1.7         731         -1630
==========  ==========  ==========

Every code keeps 90 % of its 0.9 V current from 0.2 to 1.55 V, and the
swept current at 0.9 V lies within 0.002 % of the pulsed Icp. The reach is
ground and vdd at every code. The figures of each run are listed below.

=======================  ==========  ==========  ==========
Figure                   tt          slow        fast
=======================  ==========  ==========  ==========
pm_deg                   57.74       55.15       59.97
bw_min_mhz               2.081       2.125       2.213
bw_max_mhz               3.769       3.546       3.804
pm_icp_low_deg           58.54       56.10       60.52
pm_icp_high_deg          56.94       54.21       59.40
bw_min_icp_low_mhz       1.984       2.027       2.111
bw_max_icp_high_mhz      3.936       3.696       3.978
lock_us                  24.09       23.83       24.35
Icp x R1 at code 3, V    5.526       5.512       5.517
ngspice CPU, s           341         303         395
=======================  ==========  ==========  ==========

The DC points of the pump table took 49, 37 and 96 s at tt, slow and fast. The logic's
bench on the tt run's table gives the same lock times with the ideal pump
as with the pump table (24.09 and 23.68 us for 122.88 and 125 MHz),
because the lock time is set by the sequencer's fixed counts.

6 Findings
==========

With the measured blocks the phase margin meets the specification's
55 degrees at every corner and the bandwidth stays inside 2-4 MHz. Kvco
moves by up to 1.76:1 inside a band between 0.5 V and 1.3 V, so every band
has lock points near both ends of the window, and the least margin falls
where the crossover is highest. The slow corner keeps 0.44 degrees in
the CI run of commit fabb443. Its margin fell from 56.82 degrees in the CI
run of commit 5c7585a with the drawn C2 and the new tables.

At the ends of the Icp spread the window is narrower than the loop's own
spread. At tt the crossover falls to 1.984 MHz with Icp 5 % low (band 0),
at slow the margin falls to 54.21 degrees with Icp 5 % high (band 4 at
0.9 V, 55.15 degrees at nominal Icp). The margin falls below 55 degrees where the crossover
rises above about 3.7 MHz, so the usable window is about 2.0-3.7 MHz, while
Kvco inside a band spans up to 1.76:1 and the 5 % spread each way adds
1.1:1. A calculation with ``kisora.tables`` on the committed tables in
``tests/cases`` (each with its load at 0.9 V) gives every band the margin
and the window over all three corners at both ends of the spread when Icp
is set freely for each band, but then the best Icp holds the rows by only
0.5-1 % in crossover and 0.45-1.0 degrees in margin. The pump's codes are
9-20 % apart, so no code choice can hit that point. Finer pump steps alone
therefore can't buy the rows, and the cure is a flatter Kvco over the
landing zone or a filter whose margin stays above 55 degrees up to 4 MHz.
Neither was tried here, since both change cells outside the model.

The first build (R1 5.10 kohm, C1 46.0 pF, Icp 1.08 mA at code 3) gave
52.0, 49.3 and 53.8 degrees on its own tables. R1 was then shortened to
three quarters and C1 raised to 56 units, with the R1 replicas in bias
shortened alike, so that Icp x R1 holds and Icp at code 3 rises to about
1.44 mA. The candidates that were compared are listed in the loop filter's
datasheet (Kisora loop filter, section 1). A lower R1 would gain up to
2 degrees more at slow, but would push code 6 past the 2 mA of the pump's
idle buffer. A flatter varactor (the VCO's Kvco flatness budget is 25 %)
would widen the margin as well.

7 Phase noise and jitter
========================

The bench estimates the phase noise of the locked loop at 4.000 GHz with
the 125 MHz reference and integrates it from 10 kHz to 40 MHz at tt, the
corner of the specification's jitter row. ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure of this
section is an estimate from .noise densities, simulated sensitivities and
the model's closed-loop transfers (``kisora/jitter.py``). At slow and fast
the bench prints a line saying that the loop's noise is not integrated
there, and no jitter figure.

7.1 Lock point and transfers
----------------------------

The lock point is the band whose 4.000 GHz point on the tank fit lies
nearest 0.9 V, with Kvco from the fit there, the band's pump code from
``rtl/pump_codes.svh`` and the control-input load interpolated at that
voltage. The loop is G(s) of section 1 with these values and t_d for the
125 MHz period. Each source reaches the output phase through one of the
transfers below.

=====================  ==============================  ==================================
Source                 Acts as                         Transfer to the output phase
=====================  ==============================  ==================================
Reference, dividers    phase at the detector's input   N G / (1 + G), low-pass
VCO                    free-running phase              1 / (1 + G), high-pass
Pump and detector      current into vctrl (A)          2 pi Kvco Z H / (s (1 + G))
Filter R1              voltage in series with R1 (V)   the pump's transfer over
                                                       R1 + 1 / (s C1), band-pass
Output buffer          phase added after the loop      1
=====================  ==============================  ==================================

L(f) at the output is the transfer's magnitude squared times L of a phase
source, or times S / 2 for a current or voltage density S. The jitter is

.. math::

   \sigma_t = \frac{\sqrt{2 \int_{10\,kHz}^{40\,MHz} L(f)\, df}}{2 \pi f_0}

on a log grid of 40 points a decade, each step taken as a power law, which
is exact for flat, 1/f^2 and 1/f^3 spectra. A source's share integrates its
own spectrum and the total integrates their sum.

7.2 Sources
-----------

The runs that measure the sources are listed below. They follow the rest of
the bench at tt, with the bias cell at the corner, and every .noise run selects
ngspice's Sparse solver, because KLU breaks .noise.

==========  ==================================================================
Run         Content
==========  ==================================================================
gains       The vco_noise bench's five frequency-gain runs (gate nodes, tail
            current and supply) at this bench's lock point
kicks       The vco_noise bench's transient with 32 charge kicks, which gives
            the ISF and the 32 bias points
vco_held    Tank held at each bias point, .noise of its differential current
            at the carrier and from 10 kHz to 100 MHz at two points a decade,
            and the varactor gate nodes at every fourth point over the same
            offsets
tail_held   Tail node held as well, its noise current over the same offsets
pump_noise  Current into vctrl held at the lock voltage, the band's pump code,
            up and dn both held on, then both off, over the same offsets
edges       Two cml_div2 and cml2cmos, and cml_buf into the 250 fF pin load,
            from a 4.0 GHz tank stand-in (200 ohm a side, each side at half
            the tank's measured differential amplitude), 8 ns. The converter drives the devices of a
            tspc_div2 clock input.
edge_noise  cml2cmos and cml_buf from the stand-in at rest, .noise of the
            converter's first stage output (x2) from 1 MHz to 10 GHz and of
            the buffer's differential output at 4.0 GHz
==========  ==================================================================

The VCO is weighted as in the vco_noise bench (VCO, section 10) at each
offset: white tank noise at the carrier through the ISF squared,
each device's flicker through its own mean of ISF times amplitude, the gate
nodes through their Hz/V and the tail-line currents through the pushing in
Hz/A. The VCO's supply is left out of the total, as in the VCO's own row,
and its share is printed beside it at the stated 10 nV/sqrt(Hz).

In lock the up and dn currents are both on for the detector's reset pulse
in each period. The on-state's white noise is therefore scaled by t_pfd / T
in power, and its flicker, much slower than the period, by (t_pfd / T)^2.
The off state takes the rest of the period in the same way. The filter's
noise is 4kT R1 at the corner's temperature with R1 from the filter fit.

The reference is taken as a crystal oscillator with -120 dBc/Hz at 1 kHz,
-140 dBc/Hz at 10 kHz and -155 dBc/Hz from 100 kHz, straight on log axes
between these points. This is an assumption, which the datasheet states.

The dividers and the reference path are a stated estimate. The converter's
edge jitter is the rms noise at x2, from its own devices with its inputs
balanced, over the slope of x2 at its crossings in the edges run. Each of
the ten edge-forming stages between the tank or the reference pin and the
detector (two cml_div2, cml2cmos, three tspc_div2, the detector's div
input, refmux's two gates and the detector's ref input) is taken to add
that jitter, white and uncorrelated, once a reference period, so
L = (2 pi f_ref sigma)^2 / f_ref at the detector's input. The CMOS stages
have faster edges than the converter, so this overstates their share.
tspc_div2 and refmux are not in the bench's cell list and are not
simulated here.

The buffer's added noise is the differential output noise of its own
devices at 4.0 GHz, inputs balanced, over the square of its peak
differential output in the edges run (L = S_v(f0) / A^2, flat). The
balance point has the highest gain of the cycle, so this overstates it.

7.3 Results
-----------

The shares below were printed by ``signoff sim signoff/kisora.toml model
--corner tt`` at commit 6b8df99 on 2026-12-23, on the schematics with the
extracted vco_caps. The same command at commits fd5362d and 316a2e6
printed the same shares. The budget is the plan's noise budget (Kisora
architecture, section 4.4), and both columns are in fs rms.

===========================  =====================  ==========  ==========
Source                       Figure                 Estimate    Budget
===========================  =====================  ==========  ==========
VCO                          jitter_vco_fs          80.2        350
Pump and detector            jitter_pump_fs         383.7       500
Crystal reference            jitter_reference_fs    88.2        300
Dividers and reference path  jitter_divider_fs      256.6       200
Filter R1                    jitter_filter_fs       29.5        150
Output buffer                jitter_buffer_fs       4.6         100
Total (0.478 ps)             jitter_ps              477.7       730
===========================  =====================  ==========  ==========

The specification's jitter row (at most 1.5 ps at tt) and its stretch row
(at most 1.1 ps) are both met by the estimate of 0.478 ps. The VCO's share
splits by its own sources as shown below, each through the same high-pass.

=============================  ===========================  ==========
VCO source                     Figure                       fs rms
=============================  ===========================  ==========
Tank, white at the carrier     jitter_vco_tank_white_fs     64.2
Tail line, by current          jitter_vco_tail_line_fs      45.7
Varactor bias resistors        jitter_vco_varactor_bias_fs  13.4
Tank, flicker                  jitter_vco_tank_flicker_fs   6.3
=============================  ===========================  ==========

The same run printed the figures below.

=======================  ==========  =============================================
Figure                   tt          Definition
=======================  ==========  =============================================
jitter_supply_fs         131.9       VCO supply at 10 nV/sqrt(Hz), not in the total
jitter_with_supply_ps    0.496       Total with the supply's share
loop_pn_100khz_dbc       -112.2      Locked L at 100 kHz
loop_pn_1mhz_dbc         -111.4      Locked L at 1 MHz
loop_pn_10mhz_dbc        -114.7      Locked L at 10 MHz
vco_pn_1mhz_dbc          -115.06     Free-running VCO at 1 MHz
noise_band               1           Lock band
noise_vctrl_v            0.867       Lock voltage
noise_kvco_mhz_v         133.8       Kvco at the lock point
noise_icp_ua             1444.8      Icp of the band's code (3)
noise_bw_mhz             3.40        Crossover at the lock point
noise_pm_deg             59.6        Phase margin at the lock point
pump_on_pct              3.96        t_pfd / T
c2c_edge_fs              238.5       Converter's edge jitter
divider_edge_fs          754.2       Ten edges at the converter's jitter
buffer_floor_dbc         -157.8      Buffer's added L
buffer_swing_v           0.432       Buffer's peak differential output
=======================  ==========  =============================================

The plot ``doc/plots/loop_phase_noise.png`` shows the locked loop's phase
noise by source from the same run. It is drawn by ``make loop-noise-plot``
(``python3 -m kisora.plot_loop_noise``) from the ``loop_phase_noise.txt``
that the bench writes in its tt run folder, with the run named in
``CAPTION``.

The noise runs took 77.4 s of ngspice CPU at tt (gains 24.1, kicks 31.6,
vco_held 13.8, tail_held 4.4, pump_noise 0.9, edges 2.2 and edge_noise
0.4 s). GNU time around the whole command gave 210.3 s of CPU at commit
7b1a4fe, before the noise runs, and 305.0 s at commit 6b8df99, so the
bench's tt run grew by 94.7 s (295.0 and 302.5 s at commits fd5362d and
316a2e6). At slow and fast the bench printed its note and no noise figure,
in 214.7 s of CPU at commit fd5362d and 295.1 s at commit bfd43cf. Those
two corners run no noise deck, and they were not timed before the change.
The lpf_r1_quarter fault reruns the bench at tt as well, so a whole
sign-off run grows by about 3.2 CPU-minutes.

7.4 Findings
------------

The pump and detector set the estimate. In the pump_noise run of the run
above, about two thirds of the on-state current noise at 1 MHz comes from
the replica branch's NMOS unit (MNR),
which the replica loop copies into every PMOS unit through vbp, and a fifth
from its PMOS unit (MPR). Near 10 MHz the on-state noise rises about
tenfold, where the reference diode (MN0), the pull and diode on vbp (MNF,
MPG) and the bias cell's pump output add as well. The rise suggests
peaking in the replica loop (Kisora phase detector and charge pump, section
5.2), whose margin is not measured. Below 100 kHz the flicker of the same
devices and the crystal's close-in noise lift the spectrum.

The dividers and reference path exceed their 200 fs budget only because
every stage is taken at the converter's jitter. The VCO's own noise is
held down by the loop up to the 3.4 MHz crossover and gives 80 fs, while
the VCO supply at the stated density would give 132 fs. The free-running
VCO from the swept runs gives -115.06 dBc/Hz at 1 MHz, which equals the
vco_noise bench's figure at tt at commit 0985524 (VCO, section 10).
The vco_noise bench itself was not run for this section.

8 Planted fault
===============

``tests/faults/lpf_r1_quarter.patch`` draws R1 of ``lpf`` at a quarter of its
length. The fault's build is ``make netlists``, and phase_margin must fail.
