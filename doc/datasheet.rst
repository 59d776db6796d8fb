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

The calibration logic (band search, tail trim, lock detector and registers)
is not built yet. In the present figures the band and tail codes are set by
the bench.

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
ref_watchdog   Lost-reference detector                           doc/reference.rst
refmux         Glitch-free reference multiplexer                 doc/reference.rst
pfd            Tri-state PFD with slip flop                      doc/pump.rst
cp             Charge pump with replica loop and buffer          doc/pump.rst
lpf            Second-order passive filter                       doc/pump.rst
bias           Constant-gm, V/R and bandgap references           doc/bias.rst
peakdet        Peak amplitude detector                           doc/bias.rst
cml_buf        Two-stage CML output buffer                       doc/bias.rst
=============  ================================================  =================

4 Results
=========

.. results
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
