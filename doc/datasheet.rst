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
vco_core       Complementary cross-coupled pair, tail DAC        doc/vco.rst
vco_caps       MIM bank, AC-coupled varactors                    doc/vco.rst
coil           Differential pi model, Q = 10                     doc/vco.rst
cml_div2       CML divide-by-2                                   doc/divider.rst
cml2cmos       CML to CMOS                                       doc/divider.rst
tspc_div2      TSPC divide-by-2                                  doc/divider.rst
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
Figures from the CI run of commit 18e4686 on 2026-12-21 (signoff run signoff/kisora.toml, SIGNOFF OPEN), on the schematics (no layout is extracted yet). Where a row failed to run at one corner, signoff keeps no figure for it, so the figures the bench printed at the other corners are taken from its command log. A dash is a corner where the specification does not set the row. A cell marked not measured is a row whose bench is not built or printed no figure there; signoff/pending gives the reason.

The locked rows of the specification are listed below.

============================  ==============  ====================  ====================  ====================
Row                           Limit           tt                    slow                  fast
============================  ==============  ====================  ====================  ====================
range_low                     <= 3.90 GHz     3.571                 3.439                 3.695
range_high                    >= 4.05 GHz     4.408                 4.318                 4.487
band_overlap                  >= 20 %         57.88                 50.3                  64.3
startup_gain                  >= 3            -                     4.723                 -
vco_phase_noise               <= -110 dBc/Hz  not measured          not measured          not measured
jitter                        <= 1.5 ps       not measured          -                     -
phase_margin                  >= 55 deg       not measured          not measured          not measured
bandwidth_low                 >= 2 MHz        not measured          not measured          not measured
bandwidth_high                <= 4 MHz        not measured          not measured          not measured
lock_time                     <= 30 us        not measured          not measured          not measured
ref_spur                      <= -42 dBc      -68.45 (worst of 10)  -66.79 (worst of 10)  -68.15 (worst of 10)
static_phase_error (stretch)  <= 60 ps        33.44 (worst of 10)   42.49 (worst of 10)   27.07 (worst of 10)
power                         <= 36 mW        28.17                 -                     -
lock_typical_settled          <= 10 ps        1.443                 -                     -
lock_typical_count            <= 0            0                     -                     -
lock_typical_correction       0.5 to 2.0      0.6151                -                     -
lock_settled                  <= 10 ps        1.443                 not measured          1.533
lock_count                    <= 0            0                     not measured          0
lock_correction               0.5 to 2.0      0.6151                not measured          0.3467
model_agreement               <= 20 %         not measured          not measured          not measured
logic_bench                   <= 0            not measured          -                     -
logic_reset                   <= 0            not measured          -                     -
flow_violations               <= 0            not measured          -                     -
flow_setup_slack              >= 0 ns         not measured          -                     -
flow_hold_slack               >= 0 ns         not measured          -                     -
============================  ==============  ====================  ====================  ====================

The loop bench's own figures at each corner are listed below.

================================  ======  ============  ======
Figure                            tt      slow          fast
================================  ======  ============  ======
Lock band                         4       not measured  4
Lock voltage (V)                  0.9724  not measured  0.8858
Kvco (MHz/V)                      109.9   not measured  108.2
Icp at code 3 (uA)                198.2   not measured  237.6
R1 (kohm)                         24.97   not measured  20.85
C1 (pF)                           8.239   not measured  7.31
C2 (pF)                           0.6312  not measured  0.5551
VCO control-input load (pF)       2.857   not measured  2.641
Crossover, filter alone (MHz)     2.556   not measured  2.624
Phase margin, filter alone (deg)  59.93   not measured  58.24
settled_ps (ps)                   1.443   not measured  1.533
Static phase error (ps)           -29.08  not measured  -20.31
count_error                       0       not measured  0
correction_ratio                  0.6151  not measured  0.3467
Power in lock (mW)                28.17   not measured  32.01
================================  ======  ============  ======

The supply current of each block group in lock at tt is listed below.

===========================  =======
Block group                  mA
===========================  =======
VCO core and caps            5.971
Output buffer                5.289
Divider chain                3.383
Charge pump and buffer       0.4607
Bias                         0.4008
PFD                          0.07151
Reference path and counters  0.04085
Peak detector                0.03383
===========================  =======
.. end of results

5 Noise
=======

Phase noise and jitter are not estimated yet. ngspice has no periodic noise
analysis, so both will be estimates from the impulse sensitivity at every
noise-injecting node and from the devices' .noise densities. The reference is
taken as a crystal oscillator with -120 dBc/Hz at 1 kHz, -140 dBc/Hz at
10 kHz and -155 dBc/Hz from 100 kHz.

6 Open items
============

Every unmet row and every part not built yet is listed in
``signoff/pending``, with its figure where one exists. The VCO's control
input loads vctrl with about 2.9 pF, which lowers the loop's phase margin to
about 30 degrees once it is counted. That load must be cut at the VCO before
the phase-margin row can be met.
