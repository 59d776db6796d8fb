.. ----------------------------------------------------------------------------
.. cpu_time.rst  CPU time of the closed loop on transistors
.. ----------------------------------------------------------------------------

==========================================
Kisora closed-loop CPU time on transistors
==========================================

1 Measurement
=============

The transistor run of the loop bench simulates the whole of ``kisora_core``
(every analog block on transistors, 250 fF between the clock outputs, codes
tied by the bench) with the loop closed, on one ngspice thread. The step is
held at 5 ps, which is 50 steps per VCO cycle at 4 GHz. The bench reports
the run's analysis time and simulated span in ``cpu.txt`` in its run folder.

2 Result
========

The timed slices are listed below. Both were run at tt on a machine shared
with other simulations, so the figures are upper bounds.

=====================================  ==========  ============  ==========
Run                                    Span (ns)   CPU (s)       s per ns
=====================================  ==========  ============  ==========
Ten reference cycles, started in lock  89.6        772           8.6
Probe, reset and first divider edge    8.0         76            9.5
=====================================  ==========  ============  ==========

Both are the analysis times that ngspice reported in
``signoff sim signoff/kisora.toml loop --corner tt``. The probe's figure is higher because the
operating point and the tank's start take a larger share of a short run.

3 Projection
============

The behavioural settling run at tt is within 10 ps of its final phase error
after about 1.2 us and is run for 1.6 us. At 8.6 s per ns, a whole settling
run of 1.6 us on transistors would take about 13,800 s (3.8 hours) of CPU at
each corner, against the 30 minutes that the specification allows for the
whole transistor loop. The two-run form therefore stands: a settling run with
a behavioural VCO and dividers, and ten reference cycles on transistors.
