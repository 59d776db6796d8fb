.. ----------------------------------------------------------------------------
.. model_agreement_2.rst  Second attempt at the model agreement row
.. ----------------------------------------------------------------------------

==========================
Model agreement, attempt 2
==========================

1 Change
========

Eight MIM capacitors of 29.6 x 29.6 um (CBP1-CBP8, about 14 pF in all) were
added from vbp to vdd in ``cells/cp.sch``. Nothing else was changed.

2 Reason
========

The settling run starts at the lock voltage with the divider 1 ns late. In
its trace at tt (band 4, lock at 0.962 V) vctrl reaches 1.64-1.71 V in each
of the first ten reference cycles. Each up pulse steps vctrl by about Icp
times R1 in parallel with the VCO's control input (1.45 mA x 0.53 kohm, or
0.76 V) on top of the charge that C1 takes. A copy of the settling deck with
a 0 V source in the pump output showed the pump delivering only 59-85 % of
Icp times the up width less the dn width in each of the first twelve cycles.
That copy and the comparisons below it were run directly in ngspice, outside
signoff and without the bench's ngspice settings (``ngbehavior=hsa``), which
moved the lock point to band 3 at 0.715 V, so they rank the changes but do
not give the row's figure.

Two causes were found in that copy. Above about 1.45 V the source units run
out of headroom. Before that, the unit drains jump by 0.3-0.4 V at the start
of each long up pulse and lift vbp by about 15 mV through the units'
gate-drain capacitance, because the vbp line carried only about 5 pF of
gate. That cuts the up current by roughly a sixth for the rest of the pulse.
The added capacitance holds vbp during the pulse. Copies with 7, 14 and 28
pF on vbp were compared in the same way, and 14 pF gave the lowest model
error. Filtering the replica amplifier's vctrl input instead raised the
error, because the amplifier's quick pull on vbp during a step helps the
source units.

3 Bench runs
============

All runs were ``signoff sim signoff/kisora.toml BENCH --corner CORNER`` on
the schematics while designing. The figures are listed below beside those of
the CI run of commit 5c7585a.

==============================  ============  ============
Figure                          Before        Attempt 2
==============================  ============  ============
loop, tt: settle_model_error    27.4 %        25.62 %
loop, tt: core_model_error      2.9 %         2.73 %
loop, tt: model_error_pct       27.4 %        25.62 %
loop, tt: settled_ps            1.42          1.38
loop, tt: static_error_ps       -65.5         -67.0
loop, tt: correction_ratio      0.877         0.855
loop, tt: drift_ps              2.17          2.44
loop, tt: count_error           0             0
loop, tt: power_mw              32.16         32.16
cpump, tt: mismatch_pct         1.93          1.78
cpump, tt: offset_mv            7.63          7.69
cpump, tt: swing_mv             39.3          38.9
cpump, tt: turn_on_ps           62.7          62.4
cpump, tt: power_mw             4.489         4.490
==============================  ============  ============

The cpump figures before the change are from a run of this worktree before
the edit, which matched the CI run. The loop bench chose band 4 and pump
code 3, as in CI.

The loop bench's own settling deck at tt was then run directly in ngspice,
with the bench's ngspice settings, with the transistor pump replaced by a
behavioural current source driven by up and dn. With an ideal source the
model error was 4.8 %, from the VCO's curvature and the detector. With the
same source cut linearly to zero over the last 150 mV below vdd and above
vss, the error was 24.7 %. The linear model takes vctrl to 2.3 V in this
run, above the supply, so no pump on the 1.8 V supply can follow it from a
0.96 V lock point.

4 Result
========

The row is still missed at tt (25.6 % against 20 %). The change is kept,
because it lowers the error by 1.8 points at no cost in power, but the
remaining error comes from the excursion of vctrl beyond the supply, which
only the filter or the lock voltage can reduce. The cpump bench at slow, run
with this change and the drawn C2 of attempt 3 (which the held vctrl leaves
out of the mismatch), gave 5.55 % mismatch at 1.4 V (5.12 % before), which
the wider code switches of attempt 3 correct. drift_ps moved from 2.17 to
2.44 ps, in a row that was already missed.
