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

Figures from the CI run of commit fabb443 on 2026-12-22 (.ci/run on a clean clone with an empty HOME; signoff run signoff/kisora.toml, SIGNOFF OPEN), on the schematics (no layout is extracted yet). Where a row failed to run at one corner, signoff keeps no figure for it, so the figures the bench printed at the other corners are taken from its command log. A dash is a corner where the specification does not set the row. A cell marked not measured is a row whose bench is not built or printed no figure there; signoff/pending gives the reason.

The locked rows of the specification are listed below.

============================  ==============  ====================  ===================  ====================
Row                           Limit           tt                    slow                 fast
============================  ==============  ====================  ===================  ====================
range_low                     <= 3.90 GHz     3.522                 3.411                3.609
range_high                    >= 4.05 GHz     4.316                 4.269                4.33
band_overlap                  >= 20 %         55.88                 49.9                 60.7
startup_gain                  >= 3            -                     5.174                -
vco_phase_noise               <= -110 dBc/Hz  not measured          not measured         not measured
jitter                        <= 1.5 ps       not measured          -                    -
jitter_stretch (stretch)      <= 1.1 ps       not measured          -                    -
phase_margin                  >= 55 deg       58.2                  55.44                60.68
bandwidth_low                 >= 2 MHz        2.071                 2.216                2.217
bandwidth_high                <= 4 MHz        3.838                 3.607                3.792
lock_time                     <= 30 us        24.35                 24.35                24.35
ref_spur                      <= -42 dBc      -64.35 (worst of 10)  -59.9 (worst of 10)  -66.15 (worst of 10)
static_phase_error (stretch)  <= 60 ps        37.79 (worst of 10)   47.32 (worst of 10)  32.8 (worst of 10)
power                         <= 36 mW        32.33                 -                    -
lock_typical_settled          <= 10 ps        1.456                 -                    -
lock_typical_count            <= 0            0                     -                    -
lock_typical_correction       0.5 to 2.0      0.9471                -                    -
lock_settled                  <= 10 ps        1.456                 2.661                0.267
lock_count                    <= 0            0                     0                    0
lock_correction               0.5 to 2.0      0.9471                0.902                0.8817
model_agreement               <= 20 %         26.22                 30.82                13.51
logic_bench                   <= 0            0                     -                    -
logic_reset                   <= 0            0                     -                    -
flow_violations               <= 0            not measured          -                    -
flow_setup_slack              >= 0 ns         not measured          -                    -
flow_hold_slack               >= 0 ns         not measured          -                    -
============================  ==============  ====================  ===================  ====================

The loop bench's own figures at each corner are listed below.

===================================  ======  ======  ======
Figure                               tt      slow    fast
===================================  ======  ======  ======
Lock band                            4       3       4
Pump code                            3       3       3
Lock voltage (V)                     1.018   1.051   0.7511
Kvco (MHz/V)                         107.3   111.4   114.9
Icp at the pump code (uA)            1446    1207    1711
R1 (kohm)                            3.825   4.568   3.202
C1 (pF)                              99.13   111.2   87.66
C2 (pF)                              0.3064  0.3469  0.2684
VCO control-input load (pF)          2.897   3.234   2.829
VCO control-input resistance (kohm)  0.6074  0.7195  0.522
settled_ps (ps)                      1.456   2.661   0.267
Static phase error (ps)              -68.57  -97.13  -38.57
Drift before the step (ps)           0.8249  1.617   1.07
count_error                          0       0       0
correction_ratio                     0.9471  0.902   0.8817
Model error, settling run (%)        26.22   30.82   13.51
Model error, ten-cycle run (%)       5.074   4.869   11.62
Power in lock (mW)                   32.33   28.88   36.76
===================================  ======  ======  ======

The supply current of each block group in lock at tt is listed below.

===========================  =======
Block group                  mA
===========================  =======
VCO core and caps            6.084
Output buffer                5.282
Divider chain                3.382
Charge pump and buffer       2.583
Bias                         0.4184
PFD                          0.14
Reference path and counters  0.03826
Peak detector                0.03313
===========================  =======

.. end of results

5 Noise
=======

The VCO's phase noise is estimated by the vco_noise bench, at the lock band
for 4.0 GHz and the trimmed tail code, on the extracted bank. The impulse
sensitivity function of the tank comes from 32 charge kicks in one
transient, the device densities from .noise at 32 bias points of one cycle,
and the varactor gate-bias nodes, the tail node, the tail's bias input and
the supply are each weighted by their own measured frequency gain. Its
figures are in section 4, and the method is described in ``doc/vco.rst``.
Every figure is an estimate, since ngspice has no periodic noise analysis.
The plot ``doc/plots/vco_phase_noise.png`` shows the noise by source at tt.

The VCO's supply pushing at the lock band (section 4) is stated for the
integrator. Ripple on the VCO's supply pin at the reference frequency
modulates the VCO directly, so that pin must be kept quiet. At -290 MHz/V,
1 mV of ripple at 125 MHz gives a spur near -59 dBc.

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
are the VCO's phase-noise bench and the jitter estimate, the drawn bank,
the logic's OpenROAD flow, the tail filter with tail_fast, and the output
buffer's bias. The model's phase-step response misses the settling run by more than 20 % at tt and
fast, where the 1 ns starting error drives the pump out of its compliance.
