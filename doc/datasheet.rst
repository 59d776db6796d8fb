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
VCO with a 1.6 nH coil, a 4-bit binary MIM bank and AC-coupled inversion-mode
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
reference input when the selected one stops. The transistor benches set
the codes through sources. The logic runs with real-number models of the
analog blocks in Icarus, and the loop model takes the blocks' figures from
simulations at each corner.

2 Frequency plan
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

3 Blocks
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
static_div2    Static divide-by-2 for clk_logic                  doc/reference.rst
band_counter   9-bit static ripple counter                       doc/reference.rst
ref_watchdog   Lost-reference detector, cleared by rst           doc/reference.rst
refmux         Glitch-free reference multiplexer with reset      doc/reference.rst
pfd            Tri-state PFD with slip flop                      doc/pump.rst
cp             Charge pump, 3-bit code, class-AB idle buffer     doc/pump.rst
lpf            Second-order passive filter                       doc/filter.rst
bias           Constant-gm, V/R and bandgap references           doc/bias.rst
peakdet        Peak amplitude detector, AC-coupled               doc/detector.rst
cml_buf        Two-stage CML output buffer                       doc/buffer.rst
pll_ctrl       Calibration logic and registers (RTL)             doc/logic.rst
=============  ================================================  =================

The loop model, its equations and the pump code by band are described in
``doc/model.rst``, and the closed-loop benches in ``doc/loop.rst``.

4 Results
=========

.. results

Figures from the signoff run in the CI run of commit b6a953e on 2026-12-22 (.ci/run on a clean clone with an empty HOME, stopped during the planted faults once the benches had finished; the CI run of commit 678d2e7, whose cells and benches are the same, gives the verdict). The bank and varactors (vco_caps) are simulated from their extracted layout and every other cell from its schematic. Where a row failed to run at one corner, signoff keeps no figure for it, so the figures the bench printed at the other corners are taken from its command log. A dash is a corner where the specification does not set the row. A cell marked not measured is a row whose bench is not built or printed no figure there; signoff/pending gives the reason.

The locked rows of the specification are listed below.

============================  ==============  ===================  ====================  ====================
Row                           Limit           tt                   slow                  fast
============================  ==============  ===================  ====================  ====================
range_low                     <= 3.90 GHz     3.426                3.324                 3.506
range_high                    >= 4.05 GHz     4.107                4.058                 4.124
band_overlap                  >= 20 %         49.55                42.05                 55.23
startup_gain                  >= 3            -                    4.962                 -
vco_phase_noise               <= -110 dBc/Hz  -115.2               -114.7                -115.4
jitter                        <= 1.5 ps       not measured         -                     -
jitter_stretch (stretch)      <= 1.1 ps       not measured         -                     -
phase_margin                  >= 55 deg       57.74                55.15                 59.97
bandwidth_low                 >= 2 MHz        2.081                2.125                 2.213
bandwidth_high                <= 4 MHz        3.769                3.546                 3.804
lock_time                     <= 30 us        24.09                23.83                 24.35
ref_spur                      <= -42 dBc      -67.8 (worst of 10)  -63.83 (worst of 10)  -66.91 (worst of 10)
static_phase_error (stretch)  <= 60 ps        36.64 (worst of 10)  44.8 (worst of 10)    33.98 (worst of 10)
power                         <= 36 mW        32.4                 -                     -
lock_typical_settled          <= 10 ps        1.385                -                     -
lock_typical_count            <= 0            0                    -                     -
lock_typical_correction       0.5 to 2.0      0.9336               -                     -
lock_settled                  <= 10 ps        1.385                2.35                  0.3962
lock_count                    <= 0            0                    0                     0
lock_correction               0.5 to 2.0      0.9336               0.911                 0.8891
model_agreement               <= 20 %         32.15                23.79                 26.85
logic_bench                   <= 0            0                    -                     -
logic_reset                   <= 0            0                    -                     -
flow_violations               <= 0            not measured         -                     -
flow_setup_slack              >= 0 ns         not measured         -                     -
flow_hold_slack               >= 0 ns         not measured         -                     -
============================  ==============  ===================  ====================  ====================

The loop bench's own figures at each corner are listed below.

===================================  ======  ======  ======
Figure                               tt      slow    fast
===================================  ======  ======  ======
Lock band                            1       0       1
Pump code                            4       3       4
Lock voltage (V)                     1.052   0.9482  1.036
Kvco (MHz/V)                         104.7   113.2   103.7
Icp at the pump code (uA)            1625    1207    1941
R1 (kohm)                            3.825   4.568   3.202
C1 (pF)                              99.13   111.2   87.66
C2 (pF)                              0.3064  0.3469  0.2684
VCO control-input load (pF)          3.051   3.474   2.744
VCO control-input resistance (kohm)  0.5735  0.6842  0.4794
settled_ps (ps)                      1.385   2.35    0.3962
Static phase error (ps)              -69.48  -92.49  -53.76
Drift before the step (ps)           1.074   1.347   1.353
count_error                          0       0       0
correction_ratio                     0.9336  0.911   0.8891
Model error, settling run (%)        32.15   23.79   26.85
Model error, ten-cycle run (%)       3.241   2.266   4.48
Power in lock (mW)                   32.4    28.58   37.33
===================================  ======  ======  ======

The supply current of each block group in lock at tt is listed below.

===========================  =======
Block group                  mA
===========================  =======
VCO core and caps            5.945
Output buffer                5.282
Divider chain                3.382
Charge pump and buffer       2.755
Bias                         0.4185
PFD                          0.1403
Reference path and counters  0.0417
Peak detector                0.03313
===========================  =======

The vco bench's figures outside the locked rows are listed below.

================================================  ======  ======  ======
Figure                                            tt      slow    fast
================================================  ======  ======  ======
Worst tank device voltage at the preset code (V)  2.105   1.977   2.232
Supply pushing at the lock band (MHz/V)           -408.2  -426.8  -405.1
Core current at the trimmed code (mA)             5.715   5.679   6.03
Trimmed tail code                                 13      14      12
================================================  ======  ======  ======

The vco_noise bench's estimates at each corner, at the lock band for 4.0 GHz and the trimmed tail code, are listed below. Every figure is an estimate, and the shares are of the total phase noise at 1 MHz.

=====================================  =======  =======  =======
Figure                                 tt       slow     fast
=====================================  =======  =======  =======
Phase noise at 1 MHz (dBc/Hz)          -115.2   -114.7   -115.4
Core and tank alone at 1 MHz (dBc/Hz)  -115.4   -115.1   -115.5
Tail line under the core (dB)          14.81    14.27    15.76
Varactor bias under the core (dB)      15.25    13.59    18.35
Tank-loss estimate at 1 MHz (dBc/Hz)   -130.4   -128.8   -131.9
Band                                   1        0        2
Tail code                              13       14       12
Amplitude (V)                          1.72     1.636    1.8
ISF rms                                0.9054   0.8517   0.9715
Share of core devices (%)              86.77    84.83    88.72
Share of coil loss (%)                 4.792    5.641    4.119
Share of varactor bias (%)             2.807    4.046    1.403
Share of tail mirror (%)               3.049    3.431    2.461
Share of tail bias input (%)           0.05613  0.03171  0.08943
=====================================  =======  =======  =======

.. end of results

5 Noise
=======

The VCO's phase noise is estimated by the vco_noise bench, at the lock band
for 4.0 GHz and the trimmed tail code, on the extracted bank. The impulse
sensitivity function of the tank comes from 32 charge kicks in one
transient and the device densities from .noise at 32 bias points of one
cycle. The varactor gate-bias nodes are weighted by their own measured
frequency gain, and every source on the tail line by its noise current into
the held tail node times the tail pushing in Hz/A. Its figures are in
section 4, and the method is described in ``doc/vco.rst``. Every figure is
an estimate, since ngspice has no periodic noise analysis. The plot
``doc/plots/vco_phase_noise.png`` shows the noise by source at tt.

The VCO's supply pushing at the lock band is about -400 to -450 MHz/V
(section 4), and no regulator for the VCO's supply is part of this block.
The vco_noise bench states the supply's share at 10 nV/sqrt(Hz) at 1 MHz,
the white input noise of a simple regulator's error pair at 0.2 mS a device,
and prints the supply noise density at 1 MHz that keeps the VCO within
-110 dBc/Hz with its own noise (section 4, about 8.5-9.4 nV/sqrt(Hz)). The
supply that feeds the VCO must stay under that density. Ripple on that
supply at the reference frequency modulates the VCO directly. At about
-410 MHz/V, 1 mV of ripple at 125 MHz gives a spur near -56 dBc.

The jitter of the locked loop is not estimated yet. The reference will be
taken as a crystal oscillator with -120 dBc/Hz at 1 kHz, -140 dBc/Hz at
10 kHz and -155 dBc/Hz from 100 kHz.

6 Layout
========

The bank and varactors (vco_caps) are drawn by ``layout/vco_caps.tcl`` in
Magic and signed off by ``signoff/vco_caps.toml`` (DRC, LVS, capacitance
extraction and the caps bench). Every bench of ``signoff/kisora.toml`` that
holds the VCO simulates that extracted cell. The plot
``doc/plots/vco_caps_layout.png`` shows the cell. No other cell is drawn.

7 Open items
============

Every unmet row and every part not built yet is listed in
``signoff/pending``, with its figure where one exists. The main open items
are the jitter estimate of the locked loop, the logic's OpenROAD flow, the
output buffer's bias and the crossings run. On the extracted bank the VCO's
tuning budgets (coverage to 4.40 GHz at tt, band step, span, and Kvco at
slow) are missed while the locked range rows hold, so the bank needs
re-centring. The varactors exceed 1.95 V at the preset amplitude, and the
trim misses the regime edge by about 1.6 codes at slow. The tail line sits
2-6 dB under the core's noise against 10 dB, the margin at slow falls to
54.4 degrees with the pump current 5 % high, and after the tail
degeneration the detector trips at 90.6 % of the voltage-limited amplitude
at slow. No regulator for the VCO's supply is part of the block, and the
supply must stay under the density stated in section 5. The whole CI run
exceeds the 190 CPU-minute ceiling (``doc/cpu_time.rst``).
