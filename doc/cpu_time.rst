.. ----------------------------------------------------------------------------
.. cpu_time.rst  CPU time of the sign-off run
.. ----------------------------------------------------------------------------

==============================
Kisora sign-off run CPU time
==============================

1 Whole run
===========

The CI run of commit 5c7585a (``.ci/run`` on a clean clone with an empty HOME,
8 cores) took 2805 s of wall time and 13043 s of CPU (12915 s user and 128 s
system, from ``/usr/bin/time`` around ``.ci/run``), which is 217 CPU-minutes
against the plan's ceiling of 190. The sign-off part took 2116 s of wall time
for the benches and 661 s for the three planted faults. On a two-core machine
the same CPU would take about 110 minutes, near CI's 120-minute limit, so the
ceiling stays on the pending list (``ci_time``).

2 Benches
=========

Every ngspice run of a command bench prints its CPU seconds to the bench's
log. The sums over the runs of each bench in that CI run are listed below
in CPU-minutes, samples included. The logic bench's figure is the Icarus
run's own CPU time. Python's own time is not included.

=============  ======  ======  ======  =======  ============================
Bench          tt      slow    fast    Total    Note
=============  ======  ======  ======  =======  ============================
loop           27.68   18.36   18.58   64.63    core run twice at tt
pump           13.35   14.20   16.83   44.38    10 samples a corner
vco            6.46    6.30    7.24    20.00    trim included
divider        5.18    5.11    5.25    15.54
model          4.29    4.23    5.22    13.74
refpath        3.11    3.01    3.58    9.69
peakdet        1.90    1.89    1.94    5.73
counter        1.94    1.66    1.81    5.41     -40 C and 125 C
trim           1.31    1.35    1.73    4.39
cpump          1.31    1.20    1.70    4.21
pfd            1.03    0.92    1.02    2.97
refpath_hold   0.90    0.84    0.97    2.72     -40 C and 125 C
bias           0.44    0.43    0.43    1.30     10 samples a corner
logic          1.04    -       -       1.04     no corner
icp            0.92    -       -       0.92     10 samples at tt
tspc           0.07    0.06    0.08    0.20
startup        -       0.04    -       0.04
cmlbuf         0.01    0.02    0.01    0.04
Sum                                    196.9
=============  ======  ======  ======  =======  ============================

The faults added 17.6 CPU-minutes: lpf_r1_quarter reruns the model bench at
the three corners (15.5), band_search_sense the logic bench (2.1) and
vco_quarter_nmos_pair the startup bench at slow (0.04).

At tt the loop bench ran its ten-cycle core run twice, because the
multiplexer in the whole core spent no priming pulse where its own deck
spent one (see the failure note). The pump bench took 80-100 s a sample.
Its oscillator runs (coarse points and one band) took about a quarter of
that, the 24-cycle lock run about half and the charge run the rest.

2.1 Runs made cheaper after that CI run
---------------------------------------

The benches below were changed after the CI run so that each run costs less
CPU, with every figure still printed and still taken from a run at the
bench's own corner and sample. The changes are listed below.

=========  ================================================================
Bench      Change
=========  ================================================================
pump       The lock run stops after 16 cycles, and the ripple is fitted over
           cycles 8-16 instead of 8-24. The charge run drops the cycle
           between its two windows and the one after them (8 cycles instead
           of 10). The coarse band points run 3.5 ns and are read after 2 ns.
           The charge and lock runs save only the vectors that they write.
vco        The trim stops after the first code that trips (5 of 16 codes at
           tt), because the bench needs only the trimmed and trip codes.
model      The same trim stop as the vco bench. The lpf_r1_quarter fault
           gains the same at each corner.
divider    The runs save only the vectors that they write.
refpath    The switching and power-up runs take a largest step of 200 ps
           instead of 100 ps.
peakdet    The stepped runs save only the vectors that they write.
=========  ================================================================

The CPU seconds of each bench before and after the change are listed below,
summed over the bench's ngspice runs. They come from ``signoff sim`` runs
while designing, before and after on the same machine, so the before figures
differ a little from the CI table. The pump ran its nominal deck (``--samples
0``) at tt and fast and two mismatch samples at slow. The vco, model and
peakdet figures at tt are unchanged, and so are the divider's waveforms. The
refpath run moves lost_cycles_high from 3.8287 to 3.8326 and
switch_pulse_min from 0.98145 to 0.98164, with every count unchanged.

=======================  ==========  =========  =======
Bench and corner         Before (s)  After (s)  Saved
=======================  ==========  =========  =======
pump, tt                 88.0        52.4       40 %
pump, fast               101.5       61.1       40 %
pump, slow, sample 1     75.7        55.6       27 %
pump, slow, sample 2     76.9        55.4       28 %
vco, tt                  401.9       345.7      14 %
model, tt                284.1       217.8      23 %
divider, tt              358.7       300.4      16 %
refpath, tt              198.4       174.2      12 %
peakdet, tt              123.8       113.9      8 %
=======================  ==========  =========  =======

In the pump bench the spur moves by less than 0.5 dB and the static phase
error by less than 0.01 ps in these runs. The ripple moves by up to 5 % at
fast, mostly because the lock run's ripple changes by a few percent when
the divided edges move by femtoseconds. drift_mv now covers cycles 8-16,
so it reads about half its old value. The shortened trim stops at code 11
at tt (25-26 s against 82-88 s for all 16 codes), at code 14 at slow
(10 s) and at code 10 at fast (36 s). Scaled to the CI table by these
shares, the changes save about 30 CPU-minutes, faults included. This is an
estimate, and the next CI run will give the measured figure.

refmux now holds its picked side set during reset, so the loop bench runs
its core once. ``signoff sim`` runs of the loop bench with that change and
the offset deck that takes its reference through refmux took 16.0, 17.9 and
18.6 CPU-minutes at tt, slow and fast (52.5 in all, against 64.6 in the CI
run). The offset deck costs about 0.5 CPU-minutes more a corner. The
refpath bench has a sixth power-up case, which took 20-22 s of CPU a corner.
These figures are not from a CI run, so the whole-run figure above stands
until the next one.

3 Two-run form of the lock check
================================

The ten-cycle core run takes about 610 s of CPU at tt for about 150 ns
(4.1 s per ns, including the 64 ns hold). A whole settling run of 1.6 us on
transistors would take about 6500 s (1.8 hours) of CPU at each corner,
against the 30 minutes that the specification allows for the whole
transistor loop, so the two-run form stands: a settling run with a
behavioural VCO and dividers fitted at the corner, and ten reference cycles
on transistors started in lock.
