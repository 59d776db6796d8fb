.. ----------------------------------------------------------------------------
.. trim_edge_1.rst  Trim against the regime edge, attempt 1
.. ----------------------------------------------------------------------------

=====================================
trim_edge, attempt 1
=====================================

1 Change
========

RVR2 in the tail leg of the bias cell was made a res_xhigh_po of W 1.41 um
and L 21 um (about 25 kohm at tt) in series with the res_high_po RVR1. The
negative temperature coefficient of res_xhigh_po (about -0.25 %/K) was meant
to raise ib_tail at slow (125 C) and hold it at fast (-40 C).

2 Reason
========

The trim bench at slow printed an edge distance of +3.46 codes. There the
tail reference is 39.4 uA, 21 % below tt, since it follows vdd over
res_high_po. The tank's amplitude against core current has no flat plateau,
and the fitted edge falls near code 11.6 at every corner, so the trip code
is set by where the detector's trip current lies on the DAC's code scale.
At slow that current (about 5.0 mA) sat near code 14.

3 Runs
======

Operating points of the bias cell alone, each output into a 5/1 um diode,
were run through ngspice with signoff's start-up file on a netlist copy
with the change. These were not ``signoff sim`` runs.

=========  ==========  ==================================
Corner     ib_tail     Operating point
=========  ==========  ==================================
tt         44.3 uA     normal
slow       0.0 uA      vr at -42.6 kV, no valid solution
fast       55.1 uA     normal
=========  ==========  ==================================

4 Result
========

Rejected. The res_xhigh_po model has a voltage- and substrate-dependent
body resistance, and at slow the operating point converged to a
non-physical solution. The change was not kept in the schematic.
