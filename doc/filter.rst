.. ----------------------------------------------------------------------------
.. filter.rst  Loop filter datasheet
.. ----------------------------------------------------------------------------

==================
Kisora loop filter
==================

1 Design
========

The loop filter (``lpf``) is R1 in series with C1 from vctrl to vss, with a
small drawn C2 of 0.30 pF across them. The VCO's control input, 2.6-3.3 pF
behind about 0.5 kohm (mostly the varactors' coupling MIMs), hangs directly
on vctrl and is most of the loop's C2, so C1 is sized against that load. The pump, the top-level wire and the
VCO are the only other capacitance on vctrl.

Above the zero the filter looks like R1 C1 / (C1 + C2), so the crossover is
close to Icp R1 Kvco C1 / ((C1 + C2) 2 pi N). The bias cell makes the pump
reference a bandgap current over five units of R1, so Icp x R1 depends on
resistor ratios, VBE and dVBE, and the crossover follows Kvco alone. At pump
code 3 (1.44 mA) Icp x R1 is 5.5 V. The zero, 1 / (2 pi R1 C1) = 420 kHz at
tt, sits about a seventh of the way to the 2.83 MHz crossover. With C1 / C2
near 33 for a load of about 3 pF, the phase of the filter and the VCO's load
peaks higher and over a wider span of frequency than with half the C1, which
the 1.76:1 spread of Kvco inside a band needs.

R1 and C1 were chosen on the measured VCO and loop tables, with R1 scaled,
Icp scaled by its inverse and the pump codes chosen again by the rule of the
pump code table. The candidates are listed below with the least margin over
every band and lock point at each corner and the crossover range over all
three corners.

========  =========  =======================  ==============  ======================
R1 scale  C1 units   Least margin, degrees    Crossover, MHz  Note
                     tt / slow / fast
========  =========  =======================  ==============  ======================
1.00      26         52.0 / 49.3 / 53.8       2.14-3.80       First build
0.85      52         58.2 / 54.9 / 61.1       2.09-3.82
0.80      52         58.7 / 55.5 / 61.3       2.10-3.84
0.75      46         58.4 / 55.7 / 60.3       2.11-3.86
0.75      52         59.2 / 56.2 / 61.4       2.11-3.87
0.75      56         59.6 / 56.5 / 62.0       2.11-3.87       Chosen
0.75      56, C2     57.6 / 54.2 / 60.5       2.09-3.81       0.5 pF drawn C2
0.72      56         59.8 / 56.9 / 62.1       2.11-3.88       Code 6 above 2 mA
0.65      56         60.9 / 58.5 / 62.4       2.06-3.80       Code 6 above 2 mA
========  =========  =======================  ==============  ======================

A lower R1 gains margin because the pump current then rises and a smaller
share of the crossover depends on the zero, but below 0.75 the highest code
that the table uses (code 6) would pass the 2 mA that the pump's idle buffer
sources. C1 stops at 56 units (99 pF) for area. A drawn C2 costs margin at
every corner.

The drawn C2 serves the pump rather than the loop. Without it a long pump
pulse steps vctrl by Icp times R1 in parallel with the VCO's input (about
0.76 V at tt) within a few hundred picoseconds. A 1 ns phase error at a
0.96 V lock point then takes vctrl to 1.70 V, where the pump's source units
lose current and the pump gives part of its charge to its own switch nodes,
so the transistor loop corrects more slowly than the linear model. The
drawn C2 slows that step and lowered the settling run's model error at tt
from 25.6 % to 23.3 % in runs made while designing. Its size is set by the
phase margin, which at slow falls from 56.8 to 55.4 degrees with it. After
the tail reference change moved the lock points, the CI run of commit
fabb443 gave 26.2, 30.8 and 13.5 % at tt, slow and fast (Kisora closed
loop, section 8). The C2 time constant with R1 and the VCO's input is only
0.19-0.32 ns, so a 1 ns pulse still steps vctrl by nearly the whole of Icp
times R1 in parallel with the input.

In preset the pump's divider drives vctrl towards vdd/2 while the pump is
off, and the NMOS switch MB joins C1's top plate to vctrl, so C1 charges
through the divider alone rather than through R1 as well. Out of preset its
gate is at vss and both of its terminals rest at the loop voltage, so it
adds only junction leakage and about 11 fF to C2. Its effect on the loop
and on the preset is given in section 4.

The schematic in ``cells/lpf.sch`` is the design source, drawn with wires
from vctrl on the left to the C1 array on the right, with the reason for
each size beside the device. Every figure here comes from the schematic.
Nothing has been laid out.

2 Ports
=======

The ports are listed below in subcircuit order.

=========  =========  ================================================
Port       Direction  Function
=========  =========  ================================================
vctrl      inout      VCO control voltage, pump output
preset     in         High: R1 bypassed so that C1 follows the preset
vss        supply     Ground, also the bottom plates of C1
=========  =========  ================================================

The preset pin is driven from the same net as the pump's preset input. A
deck that measures the filter alone ties it to vss.

3 Elements
==========

The elements are listed below with their values at tt.

=======  ==================================  ===========  ==================================================
Element  Device                              Value at tt  Reason
=======  ==================================  ===========  ==================================================
R1       res_high_po W 1.41 um, L 15.40 um   3.82 kohm    Zero and crossover with C1 and Icp at code 3.
         one instance                                     W and L are the unit that bias repeats for ib_cp
C1       56 x cap_mim_m3_1, 29.6 x 29.6 um   99.1 pF      C1 / C2 near 33 with the VCO's load. 29.6 um
                                                          because the kit's MIM generator allows at
                                                          most 30 um a side
C2       cap_mim_m3_1, 12.0 x 12.0 um        0.30 pF      Slows the step of vctrl in a long pump pulse.
         one instance                                     0.5 pF would take the margin at slow below
                                                          55 degrees. MB's drain adds 11 fF
MB       nfet_01v8 W 16 um, L 0.15 um,       0.46 kohm    Bypasses R1 in preset. 1.3 kohm at 0.9 V and
         two fingers                         on           slow, a third of R1 there
=======  ==================================  ===========  ==================================================

R1 changes by about 0.230 kohm per um of length at W 1.41 um, with about
0.28 kohm of contact heads. One C1 unit is 1.770 pF at tt. R1 must stay one
body of the R1 unit, because bias builds RP from five copies of it and the
bias bench reads the replica's W and L from the lpf subcircuit. C1 covers
about 0.05 mm2 of MIM, and C2 about 144 um2.

4 Results
=========

The figures below are for the three corners of the specification. R1 is the
r1_kohm figure that ``signoff sim signoff/kisora.toml bias --corner CORNER``
prints for the replica of R1. C1 is the cpump bench's fit of a second lpf
instance (``signoff sim signoff/kisora.toml cpump --corner CORNER --samples
0``). The margin and crossover rows marked no C2 are the ``make tables``
figures of the tables that the model bench wrote, with the pump codes chosen
from them, before C2 was drawn. These figures date from before the preset
switch was added.

========================  ==========  ==========  ==========
Figure                    tt          slow        fast
========================  ==========  ==========  ==========
R1, kohm                  3.825       4.568       3.202
C1, pF                    99.13       111.2       87.66
R1 C1, ns                 379.1       508.1       280.7
R1 C1                     0           +34.0 %     -26.0 %
Margin, deg, no C2        59.5        56.5        62.0
Crossover, MHz, no C2     2.11-3.88   2.23-3.74   2.27-3.77
========================  ==========  ==========  ==========

The figures of the filter with the preset switch and the 12.0 um C2 are
listed below. C2 is the cpump fit's c2_pf (``signoff sim
signoff/kisora.toml cpump --corner CORNER --samples 0``), and the margin and
crossover are pm_deg, pm_icp_high_deg and bw_min_mhz to bw_max_mhz from
``signoff sim signoff/kisora.toml model --corner CORNER``, both on the tree
of commit 3542462, 2026-12-23. The preset figure is the cpump bench's
preset_2us_mv, the distance of vctrl from vdd/2 2 us into preset from 0 V
(limit 10 mV).

============================  ==========  ==========  ==========
Figure                        tt          slow        fast
============================  ==========  ==========  ==========
C2, pF                        0.308       0.349       0.270
Margin, deg                   57.87       55.31       60.26
Margin at Icp +5 %, deg       57.07       54.38       59.71
Crossover, MHz                2.10-3.75   2.12-3.53   2.19-3.74
Preset at 2 us, mV            0.32        5.29        1.35
============================  ==========  ==========  ==========

Before the switch the preset figure was 20.6, 41.9 and 6.4 mV. The switch's
drain adds about 11 fF to vctrl, so C2 is drawn 0.2 um smaller on each side
to keep the total. With the 12.2 um C2 and the switch (commit ff4826e) the
model bench gave 55.27 degrees at slow (54.33 at Icp +5 %), and without the
switch (commit 884da5c) 55.30 degrees (54.37 at Icp +5 %).

R1 C1 misses the architecture's budget of +-25 % at slow and, narrowly, at
fast. The kit's slow corner raises R1 by 19.6 % (high sheet resistance at
125 C) and C1 by 12.2 % together, and the fast corner lowers them by 16.3 %
and 11.6 %, so no choice of sizes narrows the product. The zero then moves
against the crossover by the same factor. Because Icp x R1 is held, the
crossover does not follow R1, and the VCO's coupling MIMs that form most of
C2 move with C1, so the ratio C1 / C2 mostly holds.
