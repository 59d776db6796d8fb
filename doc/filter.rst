.. ----------------------------------------------------------------------------
.. filter.rst  Loop filter datasheet
.. ----------------------------------------------------------------------------

==================
Kisora loop filter
==================

1 Design
========

The loop filter (``lpf``) is R1 in series with C1 from vctrl to vss. No C2 is
drawn. The VCO's control input, 2.6-3.3 pF behind about 0.5 kohm (mostly the
varactors' coupling MIMs), hangs directly on vctrl and serves as the loop's
C2, so C1 is sized against that load. The pump, the top-level wire and the
VCO are the only other capacitance on vctrl.

Above the zero the filter looks like R1 C1 / (C1 + C2), so the crossover is
close to Icp R1 Kvco C1 / ((C1 + C2) 2 pi N). The bias cell makes the pump
reference a bandgap current over five units of R1, so Icp x R1 depends on
resistor ratios, VBE and dVBE, and the crossover follows Kvco alone. At pump
code 3 (1.08 mA) Icp x R1 is 5.5 V. The zero, 1 / (2 pi R1 C1) = 680 kHz at
tt, sits a quarter of the way to the 2.83 MHz crossover, which is close to
sqrt(1 + C1 / C2) for a load of about 2.9 pF and gives the 60 degree peak of
the phase there.

The schematic in ``cells/lpf.sch`` is the design source, with the reason for
each size beside the device. Every figure here comes from the schematic.
Nothing has been laid out.

2 Ports
=======

The ports are listed below in subcircuit order.

=========  =========  ================================================
Port       Direction  Function
=========  =========  ================================================
vctrl      inout      VCO control voltage, pump output
vss        supply     Ground, also the bottom plates of C1
=========  =========  ================================================

3 Elements
==========

The elements are listed below with their values at tt.

=======  ==================================  ===========  ==================================================
Element  Device                              Value at tt  Reason
=======  ==================================  ===========  ==================================================
R1       res_high_po W 1.41 um, L 20.94 um   5.10 kohm    Zero and crossover with C1 and Icp at code 3;
         one instance                                     W and L are the unit that bias repeats for ib_cp
C1       26 x cap_mim_m3_1, 29.6 x 29.6 um   46.0 pF      C1 / C2 near 16 with the VCO's load for
                                                          60 degrees; 29.6 um because the kit's MIM
                                                          generator allows at most 30 um a side
C2       none drawn                          0            The VCO's load is C2; each drawn pF would cost
                                                          about 1.5 degrees of margin
=======  ==================================  ===========  ==================================================

R1 changes by about 0.230 kohm per um of length at W 1.41 um, with about
0.28 kohm of contact heads. One C1 unit is 1.770 pF at tt. R1 must stay one
body of the R1 unit, because bias builds RP from five copies of it and the
bias bench reads the replica's W and L from the lpf subcircuit.

4 Results
=========

The figures below are for the three corners of the specification. R1 is the
r1_kohm figure that ``signoff sim signoff/kisora.toml bias --corner CORNER``
prints for the replica of R1. C1 was measured outside the sign-off benches,
from an AC run (ngspice, the kit's combined library at each corner's process,
res, cap, supply and temperature) of the lpf netlist alone, as the reactance
at 1 kHz. The cpump bench fits R1 and C1 again inside sign-off.

==========  ==========  ==========  ==========
Figure      tt          slow        fast
==========  ==========  ==========  ==========
R1, kohm    5.100       6.098       4.267
C1, pF      46.03       51.65       40.71
R1 C1, ns   234.7       314.9       173.7
R1 C1       0           +34.2 %     -26.0 %
==========  ==========  ==========  ==========

R1 C1 misses the architecture's budget of +-25 % at slow and, narrowly, at
fast. The kit's slow corner raises R1 by 19.6 % (high sheet resistance at
125 C) and C1 by 12.2 % together, and the fast corner lowers them by 16.3 %
and 11.6 %, so no choice of sizes narrows the product. The zero then moves
against the crossover by the same factor. Because Icp x R1 is held, the
crossover does not follow R1, and the VCO's coupling MIMs that form most of
C2 move with C1, so the ratio C1 / C2 mostly holds. The phase margin at each
corner is the model bench's phase_margin figure.
