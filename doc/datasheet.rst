.. ----------------------------------------------------------------------------
.. datasheet.rst  Kisora 4 GHz integer-N PLL datasheet
.. ----------------------------------------------------------------------------

==================================
Kisora 4 GHz integer-N PLL
==================================

1 Description
=============

Kisora is a type-II charge-pump PLL on SKY130 that multiplies a 122.88 MHz or
125 MHz reference by 32 for the sampling clock of a data converter. It runs
from one 1.8 V supply (1.71-1.89 V) from -40 C to 125 C. A complementary LC
VCO with a 1.535 nH coil, a 4-bit binary MIM bank and AC-coupled inversion-mode
varactors covers the spread of process and temperature. Two CML dividers, a
CML-to-CMOS converter and TSPC dividers return the clock to a tri-state PFD,
which drives a charge pump and a passive second-order filter. A two-stage CML
buffer drives the converter's clock pin.

After reset the calibration logic (``pll_ctrl``, synthesisable
SystemVerilog on the reference divided by 2) trims the VCO tail current to
the edge of the current-limited regime at band 8, searches the bank at the
trimmed code for the band nearest the target, sets the pump current code
for that band and closes the loop. It declares lock after one 128-cycle
window, restarts on a slip or a count error, and moves to the other
reference input when the selected one stops. The calibration holds near
the die temperature at which it ran. A band chosen at one end of the
temperature range does not reach the target at the other, so a large change
of die temperature after calibration loses lock, and the logic then restarts
calibration, with no valid clock until the loop locks again. The
transistor benches set the codes through sources. The logic runs with
real-number models of the analog blocks in Icarus, and the loop model takes
the blocks' figures from simulations at each corner.

2 Pins and registers
===================

2.1 Analog hard IP
------------------

The pins of the hard IP (subcircuit ``kisora`` in ``spice/kisora.spice``) are
listed below. The code inputs are static CMOS levels from ``pll_ctrl``.

==================================  =========  =====  ==================================================
Pin                                 Direction  Width  Function
==================================  =========  =====  ==================================================
ref_a, ref_b                        in         1      Reference inputs, 122.88 MHz or 125 MHz
ref_sel                             in         1      Reference select
rst                                 in         1      Reset of refmux, the dividers and the watchdog
lost_clr                            in         1      Clears the reference watchdog
ref_lost                            out        1      Selected reference stopped
band0-band3                         in         4      Bank code
tail0-tail3, tail_fast              in         5      Tail current code, tail filter bypass
icp0-icp2, preset                   in         4      Pump current code, vctrl preset to vdd/2
cnt_en, cnt_clr                     in         1      band_counter gate and clear
count0-count8                       out        9      band_counter value
amp_low                             out        1      Tank amplitude below the detector's threshold
slip                                out        1      Cycle slip seen by the PFD
clk_logic                           out        1      Reference divided by 2, the logic's clock
clk_outp, clk_outn                  out        2      4 GHz CML clock to the converter
vdd, vss                            supply     2      1.8 V supply and ground
==================================  =========  =====  ==================================================

2.2 Calibration logic
---------------------

``pll_ctrl`` joins the IP's code pins to its outputs of the same names, and
its count, amp_low, slip and ref_lost inputs to the IP's outputs. Its own
pins are listed below. The register port is synchronous to clk_logic.

==================================  =========  =====  ==================================================
Pin                                 Direction  Width  Function
==================================  =========  =====  ==================================================
clk                                 in         1      clk_logic
rst_n                               in         1      Asynchronous reset, synchronous release
reg_wr, reg_addr, reg_wdata         in         1+3+8  Register write
reg_rdata                           out        8      Register read data
strap                               in         1      Value of ref_sel in reset
lock, cal_error                     out        2      Lock and calibration failure
==================================  =========  =====  ==================================================

The registers are listed below. ``doc/logic.rst`` gives each bit.

=======  ===========  ======  ==================================================
Address  Name         Access  Content
=======  ===========  ======  ==================================================
0        CTRL         R/W     Restart, ref_sel, loop open
1        BAND_OVR     R/W     Band override and its enable
2        TAIL_OVR     R/W     Tail code override and its enable
3        TAIL_PRESET  R/W     Preset tail code, reset value 15
4        PUMP         R/W     Pump code override and its enable
5        STATUS       R, W1C  Lock, loss of lock, cal_error, ref_lost, trim flag, state
6        RESULT       R       Chosen band and trimmed tail code
7        COUNT        R       Bits 8-1 of the last window's count
=======  ===========  ======  ==================================================

3 Frequency plan
================

The frequency at each node for both references is given below.

=======================  ==============  ==============
Node                     125 MHz ref     122.88 MHz ref
=======================  ==============  ==============
VCO, clk_out             4.000 GHz       3.93216 GHz
First CML divider        2.000 GHz       1.96608 GHz
Second CML divider       1.000 GHz       983.04 MHz
fdiv                     125.0 MHz       122.88 MHz
fdiv2, clk_logic         62.5 MHz        61.44 MHz
=======================  ==============  ==============

4 Blocks
========

The blocks and their notes are listed below. Each leaf cell is an xschem
schematic in ``cells/``, and the levels above are SPICE in ``spice/``.

=============  ================================================  =================
Block          Function                                          Note
=============  ================================================  =================
vco_core       Complementary pair, filtered tail mirror, DAC     doc/vco.rst
vco_caps       MIM bank, AC-coupled varactors, drawn in Magic    doc/vco.rst
coil           Differential pi model, Q = 10                     doc/vco.rst
cml_div2       CML divide-by-2                                   doc/divider.rst
cml2cmos       CML to CMOS                                       doc/divider.rst
tspc_div2      TSPC divide-by-2                                  doc/divider.rst
dff            Static flip-flop with reset                       doc/reference.rst
dffsr          Static flip-flop with set and reset               doc/reference.rst
static_div2    Static divide-by-2 for clk_logic                  doc/reference.rst
band_counter   9-bit static ripple counter                       doc/reference.rst
ref_watchdog   Lost-reference detector, cleared by rst           doc/reference.rst
refmux         Glitch-free reference multiplexer with reset      doc/reference.rst
pfd            Tri-state PFD with slip flop                      doc/pump.rst
pfd_flop       Detector flop, data tied high, with reset         doc/pump.rst
cp             Charge pump, 3-bit code, class-AB idle buffer     doc/pump.rst
lpf            Second-order passive filter                       doc/filter.rst
bias           Constant-gm, V/R and bandgap references           doc/bias.rst
peakdet        Peak amplitude detector, AC-coupled               doc/detector.rst
cml_buf        Two-stage CML output buffer                       doc/buffer.rst
pll_ctrl       Calibration logic and registers (RTL)             doc/logic.rst
=============  ================================================  =================

The loop model, its equations and the pump code by band are described in
``doc/model.rst``, and the closed-loop benches in ``doc/loop.rst``.

5 Results
=========

.. results

Figures from the sign-off run of commit f5f5e99 on 2026-12-24 (signoff run signoff/kisora.toml on 8 cores, with vco_caps SIGNOFF PASS; kisora ended in SIGNOFF FAIL only because bandwidth_low_icp_low was not yet on the pending list and two rows that it met, range_high_hot and phase_margin_icp_high, still were). The bank and varactors (vco_caps) are simulated from their extracted layout, with each transistor's fingers joined, and every other cell from its schematic. Where a row failed to run at one corner, signoff keeps no figure for it, so the figures the bench printed at the other corners are taken from its command log. A dash is a corner where the specification does not set the row. A cell marked not measured is a row whose bench is not built or printed no figure there; signoff/pending gives the reason.

The locked rows of the specification are listed below.

============================  ==============  ===================  ====================  ====================
Row                           Limit           tt                   slow                  fast
============================  ==============  ===================  ====================  ====================
range_low                     <= 3.90 GHz     3.596                3.482                 3.671
range_high                    >= 4.05 GHz     4.348                4.307                 4.349
band_overlap                  >= 20 %         46.16                36.34                 52.18
startup_gain                  >= 3            -                    5.048                 -
vco_phase_noise               <= -110 dBc/Hz  -114                 -115.6                -113.9
jitter                        <= 1.5 ps       0.476                -                     -
jitter_stretch (stretch)      <= 1.1 ps       0.476                -                     -
phase_margin                  >= 55 deg       59.55                57.2                  61.61
bandwidth_low                 >= 2 MHz        2.131                2.095                 2.221
bandwidth_high                <= 4 MHz        3.804                3.586                 3.804
lock_time                     <= 30 us        25.13                24.61                 25.39
ref_spur                      <= -42 dBc      -63.4 (worst of 10)  -61.75 (worst of 10)  -69.42 (worst of 10)
static_phase_error (stretch)  <= 60 ps        44.16 (worst of 10)  53.38 (worst of 10)   38.66 (worst of 10)
power                         <= 36 mW        32.54                -                     -
lock_typical_settled          <= 10 ps        2.224                -                     -
lock_typical_count            <= 0            0                    -                     -
lock_typical_correction       0.5 to 2.0      0.9646               -                     -
lock_settled                  <= 10 ps        2.224                2.422                 0.9838
lock_count                    <= 0            0                    0                     0
lock_correction               0.5 to 2.0      0.9646               0.9353                0.9193
model_agreement               <= 20 %         4.664                5.709                 3.998
logic_bench                   <= 0            0                    -                     -
logic_reset                   <= 0            0                    -                     -
flow_violations               <= 0            0                    -                     -
flow_setup_slack              >= 0 ns         1.382                -                     -
flow_hold_slack               >= 0 ns         0.1029               -                     -
============================  ==============  ===================  ====================  ====================

The loop bench's own figures at each corner are listed below.

===================================  ======  ======  ======
Figure                               tt      slow    fast
===================================  ======  ======  ======
Lock band                            5       4       5
Pump code                            4       4       4
Lock voltage (V)                     1.084   0.9593  1.045
Kvco (MHz/V)                         93.81   103.7   93.12
Icp at the pump code (uA)            1625    1356    1942
R1 (kohm)                            3.825   4.568   3.202
C1 (pF)                              99.14   111.2   87.67
C2 (pF)                              0.3047  0.3448  0.2673
VCO control-input load (pF)          2.663   3.053   2.406
VCO control-input resistance (kohm)  0.572   0.6836  0.4779
settled_ps (ps)                      2.224   2.422   0.9838
Static phase error (ps)              -47.63  -59.5   -38.43
Drift before the step (ps)           1.315   1.514   1.43
count_error                          0       0       0
correction_ratio                     0.9646  0.9353  0.9193
Model error, settling run (%)        4.664   5.709   3.872
Model error, ten-cycle run (%)       3.733   3.339   3.998
Power in lock (mW)                   32.54   27.59   38.98
===================================  ======  ======  ======

The supply current of each block group in lock at tt is listed below.

===========================  =======
Block group                  mA
===========================  =======
VCO core and caps            6.302
Output buffer                5.039
Divider chain                3.381
Charge pump and buffer       2.756
Bias                         0.3822
PFD                          0.1404
Reference path and counters  0.0417
Peak detector                0.03313
===========================  =======

The model bench's margin and crossover over every band and the landing zone, with the pump current 5 % below and above its nominal value, are listed below.

=====================================  =====  =====  =====
Figure                                 tt     slow   fast
=====================================  =====  =====  =====
Least margin, Icp 5 % low (deg)        60.31  58.11  62.1
Least margin, Icp 5 % high (deg)       58.79  56.29  61.09
Lowest crossover, Icp 5 % low (MHz)    2.031  1.997  2.118
Highest crossover, Icp 5 % high (MHz)  3.976  3.742  3.98
=====================================  =====  =====  =====

The model bench's estimate of the locked loop's jitter at tt, by source, is listed below. Every figure is an estimate, and the reference is taken as a crystal oscillator (section 6).

===================================================  ======
Figure                                               tt
===================================================  ======
Integrated jitter, 10 kHz to 40 MHz (ps)             0.476
VCO (fs)                                             88.75
Pump and PFD (fs)                                    381.1
Crystal reference (assumed) (fs)                     87.63
Dividers and reference path (fs)                     255
Filter R1 (fs)                                       26.08
Output buffer (fs)                                   5.402
VCO supply at 10 nV/sqrt(Hz), not in the total (fs)  99.38
Locked phase noise at 100 kHz (dBc/Hz)               -112.2
Locked phase noise at 1 MHz (dBc/Hz)                 -111.5
Locked phase noise at 10 MHz (dBc/Hz)                -114.4
===================================================  ======

The vco bench's figures outside the locked rows are listed below.

================================================  ======  ======  ======
Figure                                            tt      slow    fast
================================================  ======  ======  ======
Worst tank device voltage at the preset code (V)  2.096   1.969   2.222
Supply pushing at the lock band (MHz/V)           -317.7  -410.4  -313.4
Core current at the trimmed code (mA)             5.488   5.656   5.792
Trimmed tail code                                 11      13      10
================================================  ======  ======  ======

The vco_noise bench's estimates at each corner, at the lock band for 4.0 GHz and the trimmed tail code, are listed below. Every figure is an estimate, the shares are of the total phase noise at 1 MHz, and the supply is counted only in the two rows that name it.

============================================  ======  =======  ======
Figure                                        tt      slow     fast
============================================  ======  =======  ======
Phase noise at 1 MHz (dBc/Hz)                 -114    -115.6   -113.9
Core and tank alone at 1 MHz (dBc/Hz)         -116.4  -116.8   -116.6
Tail line at 1 MHz (dBc/Hz)                   -118    -122.7   -117.2
Tail line under the core (dB)                 1.516   5.892    0.6454
Varactor bias under the core (dB)             15.58   12.54    17.7
Tank-loss estimate at 1 MHz (dBc/Hz)          -130.2  -128.7   -131.8
Tail device noise current (pA/sqrt(Hz))       30.17   31.27    28.77
Tail pushing (MHz/mA)                         -58.99  -33.18   -66.78
Supply pushing (MHz/V)                        -308.9  -396.5   -303.3
Supply share at 10 nV/sqrt(Hz) (dBc/Hz)       -113.2  -111     -113.4
Phase noise with that supply (dBc/Hz)         -110.6  -109.7   -110.6
Supply density for -110 dBc/Hz (nV/sqrt(Hz))  11.28   9.599    11.32
Band                                          6       4        7
Tail code                                     11      13       10
Amplitude (V)                                 1.645   1.576    1.742
ISF rms                                       0.9706  0.8361   1.05
Share of core devices (%)                     50.79   66.69    47.12
Share of coil loss (%)                        4.493   6.858    3.491
Share of varactor bias (%)                    1.596   4.241    0.9035
Share of tail mirror (%)                      40.29   19.53    44.98
Share of tail bias input (%)                  0.4112  0.08292  0.8976
============================================  ======  =======  ======

.. end of results

6 Noise
=======

The VCO's phase noise is estimated by the vco_noise bench, at the lock band
for 4.0 GHz and the trimmed tail code, on the extracted bank. The impulse
sensitivity function of the tank comes from 32 charge kicks in one
transient and the device densities from .noise at 32 bias points of one
cycle. The varactor gate-bias nodes are weighted by their own measured
frequency gain, and every source on the tail line by its noise current into
the held tail node times the tail pushing in Hz/A. Its figures are in
section 5, and the method is described in ``doc/vco.rst``. Every figure is
an estimate, since ngspice has no periodic noise analysis. The plot
``doc/plots/vco_phase_noise.png`` shows the noise by source at tt.

The VCO's supply pushing at the lock band is about -300 to -400 MHz/V
(section 5), and no regulator for the VCO's supply is part of this block.
The vco_noise bench states the supply's share at 10 nV/sqrt(Hz) at 1 MHz,
the white input noise of a simple regulator's error pair at 0.2 mS a device,
and prints the supply noise density at 1 MHz that keeps the VCO within
-110 dBc/Hz with its own noise (section 5, about 9.6-11.3 nV/sqrt(Hz)). The
supply that feeds the VCO must stay under that density. Ripple on that
supply at the reference frequency modulates the VCO directly. At about
-400 MHz/V, 1 mV of ripple at 125 MHz gives a spur near -56 dBc.

The jitter of the locked loop is estimated by the model bench at tt and
integrated from 10 kHz to 40 MHz. Each source is shaped by the loop model's
closed-loop transfer at the lock point, with the same Icp, R1, C1, C2, VCO
load, Kvco and PFD sampling delay as the margin rows. The sources and their
methods are listed below.

=============================  ==================================================================
Source                         Method
=============================  ==================================================================
VCO                            Free-running noise by source from the vco_noise method (ISF from
                               32 charge kicks, .noise at 32 bias points), high-pass shaped
Pump and PFD                   .noise of the pump at the lock point with up and down on and off,
                               weighted by the on-time (reset pulse over the reference period)
Crystal reference              Assumed: -120 dBc/Hz at 1 kHz, -140 dBc/Hz at 10 kHz and
                               -155 dBc/Hz from 100 kHz, times 32 squared
Dividers and reference path    Edge jitter of the CML-to-CMOS converter from .noise over its
                               slope, applied to every stage (TSPC stages and refmux not
                               simulated, so an overestimate)
Filter R1                      4kTR through the resistor's band-pass transfer
Output buffer                  Its devices' output noise at the carrier over its swing
=============================  ==================================================================

The figures are in section 5, and ``doc/model.rst`` describes the method.
The supply's share at 10 nV/sqrt(Hz) is printed beside the total and kept
out of it, because the supply is not part of this block. The plot
``doc/plots/loop_phase_noise.png`` shows the locked loop's phase noise by
source at tt.

7 Layout
========

The bank and varactors (vco_caps) are drawn by ``layout/vco_caps.tcl`` in
Magic and signed off by ``signoff/vco_caps.toml`` (DRC, LVS, capacitance
extraction and the caps bench). Every bench of ``signoff/kisora.toml`` that
holds the VCO simulates that extracted cell. The plot
``doc/plots/vco_caps_layout.png`` shows the cell.

The calibration logic is placed and routed by the stock OpenROAD flow on
sky130hd at 80 MHz with its slow and fast libraries and a 5 % derate (bench
``flow``, ``doc/logic.rst`` section 5). The plot
``doc/plots/pll_ctrl_layout.png`` shows the routed block. No other cell is
drawn.

8 Plots
=======

The plots below are committed in ``doc/plots``. Each names the run that made
it in its caption or in the document that describes it.

=============================  ====================================================
Plot                           Content
=============================  ====================================================
tuning_curves.png              Frequency against vctrl for every band (doc/vco.rst)
lock_transient.png             Settling run after a phase step (doc/loop.rst)
vco_phase_noise.png            Free-running VCO noise by source (doc/vco.rst)
loop_phase_noise.png           Locked loop's phase noise by source (doc/model.rst)
vco_caps_layout.png            Drawn bank and varactors
pll_ctrl_layout.png            Routed calibration logic (doc/logic.rst)
refmux_switch.png              Reference switch-over (doc/reference.rst)
inductance_sweep.png           Coil and core choice (doc/vco.rst)
=============================  ====================================================

9 Open items
============

Every unmet row and every part not built yet is listed in
``signoff/pending``, with its figure and, for a row of the specification,
its recorded attempts in ``doc/attempts``. The rows below are missed at a
sign-off corner in the sign-off run of commit f5f5e99 (section 5).

=========================  =====================  ========  ====================================
Row                        Worst figure           Limit     Attempts
=========================  =====================  ========  ====================================
vco_coverage_high          4.348 GHz at tt        4.40      vco_tuning 1-3
vco_band_step_low          0.782 % at fast        1.0       vco_tuning 1-3
vco_band_step_high         1.569 % at slow        1.4       vco_tuning 1-3
vco_band_span_typical      1.85 at tt             2.5       vco_tuning 2-4
vco_band_span              1.58 at slow           2.1       vco_tuning 2-4
vco_kvco_low               78.4 MHz/V at slow     80        vco_tuning 2-4
vco_kvco_flatness          25.4 % at slow         25        vco_tuning 2-4
vco_device_voltage         2.222 V at fast        1.95      vco_tuning 1-4
vco_tail_line_noise        0.65 dB at fast        10        vco_phase_noise 2-4
bandwidth_low_icp_low      1.997 MHz at slow      2         bandwidth_low_icp_low 1-3
peakdet_trip (3 rows)      90.09 % at slow        85-90     trim_edge 1-4
trim_edge                  +1.61 codes at slow    +-1       trim_edge 1-4
pump_power                 4.49 mW at tt          1.5       pump_power 1-3
=========================  =====================  ========  ====================================

The bank's tuning rows conflict for a binary bank with this coil and
varactor (``doc/vco.rst`` section 12). The range is centred so that band 0
still reaches 4.05 GHz at 125 C and 1.89 V (range_high_hot, 4.077 GHz at
least, with fast transistors), which takes the fixed capacitors out and
widens the band steps. Every band's gain spans about 1.7:1 over the landing
zone and the corners, so with the pump's code steps one band meets an edge
of the 2-4 MHz window when Icp sits 5 % low (bandwidth_low_icp_low). The
pump current alone takes 2.6 mW, because Icp x R1 is held by the loop's
bandwidth and margin.

The crossings run (``doc/crossings.rst``) holds the range at all ten
crossings of process, supply and temperature, hot at the high supply and
cold at the low supply included. It misses rows there that are met at the
corners: the start-up gain at ss and -40 C is met with no margin (3.001),
Kvco falls to 55-63 MHz/V at 125 C and 1.89 V with its peak at 1.35 V at ff,
and the pump's headroom at 1.71 V, the preset at ss, -40 C and at ff,
125 C, the PFD's longest reset at ss and -40 C, the constant-gm currents,
the detector at -40 C and the Kvco spread at both temperature ends are
missed. The loop model runs at every crossing (``doc/crossings.rst``
section 5.5). At 1.71 V and -40 C every band's frequency peaks near vctrl
1.3 V: with slow transistors the margin and bandwidth have no figure,
because band 0 falls with vctrl inside the landing zone, and with typical
and fast transistors the margin falls to 33-40 degrees and the crossover
spans 0.3-4.3 MHz. At 125 C and 1.89 V the least crossover is 1.04-1.30 MHz.

Lock from reset can take longer than 30 us at 1.71 V and -40 C with slow
transistors: 35.33 us with the 125 MHz reference started at one of the seven
phases run, where the band search picks a band whose frequency peaks only
3 MHz above the target and the loop waits for the lock time-out
(lock_time_slow_cold, three attempts). At the other nine crossings it meets
30 us at every phase run. Each is a row of the pending list.

The jitter's divider share applies the converter's edge jitter to every
stage, so it is an overestimate. No regulator for the VCO's supply is part
of the block, and the supply must stay under the density stated in
section 6.

10 Release check
================

``signoff run signoff/kisora.toml --release`` was tried on commit d6f6657
on 2026-12-23, in a clean clone at the lowest scheduling priority beside
the CI run of the same commit. It ended in SIGNOFF FAIL (spec 67 of 101
items, faults 3 of 4). The vco, vco_noise, model and part of the pump runs
passed their benches' own time limits on the shared machine and gave no
value, and the filter fault then found phase_margin failing without the
fault. ``signoff run signoff/vco_caps.toml --release`` ended in SIGNOFF
PASS. The release bars let no open row stand, so the kisora release fails
while the rows of section 9 are open. It was not repeated on an idle
machine.
