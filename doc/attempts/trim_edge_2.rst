.. ----------------------------------------------------------------------------
.. trim_edge_2.rst  Trim against the regime edge, attempt 2
.. ----------------------------------------------------------------------------

=====================================
trim_edge, attempt 2
=====================================

1 Change
========

Half of ib_tail was taken from the constant-gm mirror (two 10/2 um PMOS on
pb), and the V/R leg kept two of its four 10/2 um outputs. RVR1 and RVR2
were shortened from 107.2 um to 101 um, which gives 50.9 uA at tt. The
detector was not changed.

2 Reason
========

The constant-gm outputs stay within 3 % of tt at slow and fast (51.3 uA and
51.1 uA), while the V/R share moves by -21 % and +26 %. A blend moves the
DAC scale at slow toward the current the tank needs there.

3 Runs
======

The trim deck of ``kisora.trim.deck`` and the voltage-limit deck (two bias
cells) were run through ngspice with signoff's start-up file on a netlist
copy with the change. These were not ``signoff sim`` runs. Trip shares use
the detector's trip_v from the peakdet bench before the change.

==================  ======  ======  ======
Figure              tt      slow    fast
==================  ======  ======  ======
ib_tail (uA)        50.9    46.4    58.3
edge_code           11.63   11.62   11.60
trip_code           11      11      10
edge_distance       +0.37   +0.38   -0.60
V_lim (V)           1.899   1.738   2.042
trip share (%)      85.5    84.6    85.9
==================  ======  ======  ======

4 Result
========

Rejected. The edge row was met at every corner, but at slow code 12 read
amp_low high once and low once, so the trip lay on that code and a trip at
12 gives +1.38. The higher slow reference also raises V_lim at slow by
1.1 %, and the detector's unchanged trip falls to 84.6 % of it, below the
85 % floor of peakdet_trip. The amplitude at code 12 was 84.8 % of V_lim
at slow, so no trip share of 85 % or more could stop the trim above the
edge there.
