.. ----------------------------------------------------------------------------
.. trim_edge_4.rst  Trim against the regime edge, attempt 4
.. ----------------------------------------------------------------------------

=====================================
trim_edge, attempt 4
=====================================

1 Change
========

The detector's threshold was lowered for the degenerated tail, which had
cut the voltage-limited amplitude at slow from 1.715 V to 1.651 V while the
trip stayed near 1.496 V. MUR went from 1.5 um to 0.75 um (3/32 of MU1),
and RT1 and RT3 from 14.1 um and 32.5 um to 5.5 um and 22.5 um, so g1 - g2
rose from 0.935 vdd to 0.960 vdd. The same change serves the three
peakdet_trip rows. It is kept on the tag ``attempt-trip-recentre`` (commits
f393a3e to 61cd239), not in the product, for the reason in section 3.

2 Results
=========

Each sizing was run with ``signoff sim signoff/kisora.toml peakdet`` and
``trim`` at every corner on 2026-12-23. The trip share of V_lim, the
trimmed code and the trim's distance from the regime edge are listed
below.

===========================  ======================  ==============  ======================
MUR / RT1 / RT3 (um)         trip_pct tt/slow/fast   code            edge_distance
===========================  ======================  ==============  ======================
1.5 / 14.1 / 32.5 (product)  89.57 / 90.59 / 89.06   12 / 13 / 11    +0.61 / +1.59 / -0.48
0.75 / 8 / 25                88.08 / 87.59 / 88.56   11 / 12 / 11    -0.39 / +0.59 / -0.48
0.6 / 6.5 / 23.5             87.08 / 86.10 / 88.07   11 / 11 / 10    -0.39 / -0.41 / -1.48
0.75 / 5.5 / 22.5            88.58 / 88.59 / 89.06   12 / 12 / 11    +0.61 / +0.59 / -0.48
===========================  ======================  ==============  ======================

The trip cannot sit at the window's middle, because it must lie between
the amplitudes at two neighbouring codes, and on the VCO's own waveform the
trim trips 13-23 mV below the sine deck at fast. The last sizing meets the
three trip rows and trim_edge at every corner, with the trip about 0.5 %
of V_lim from the nearest code step.

3 Consequence
=============

Slow then trims to code 12, and ``make tables`` on that sizing (commit
1a65d7f) moved the slow table's frequencies by up to 0.37 % and the pump
codes of bands 5 and 8 one step down. On those tables the model bench gave
bandwidth_low_icp_low 1.996 MHz at tt against 2 MHz (band 5), and the
logic bench failed one check. In sweep_slow_1p75_8000ps the band search
chose band 8, 1.97 counts from the target, where band 9 lay 0.79 counts
away, against one count of allowance, though the loop still locked at
0.558 V. The fine step compares the counts of two neighbouring bands,
each of which can read up to a count off with the window's phase, and a
tie keeps the lower band. Which of these chose band 8 was not traced in
the RTL. A failing logic bench would also leave the
band_search_sense fault without a passing item to turn. The threshold therefore stays as it was
until the band search takes the nearer of its last two bands or the check
is met another way, and trim_edge and the trip rows stay on the pending
list.
