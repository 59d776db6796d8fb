.. ----------------------------------------------------------------------------
.. cpu_time.rst  CPU time of the sign-off run
.. ----------------------------------------------------------------------------

==============================
Kisora sign-off run CPU time
==============================

1 Whole run
===========

Two CI runs were made on 2026-12-25 (``.ci/run`` on a clean clone with an
empty HOME, ``/usr/bin/time`` around it), side by side on one 8-core
machine. The run of commit 812b94a, held to six cores with ``taskset -c
2-7``, took 5941 s of wall time and 25421 s of CPU (25229 s user and 192 s
system), which is 423.7 CPU-minutes against the ceiling of 190; it exited
with status 0, kisora SIGNOFF OPEN and vco_caps SIGNOFF PASS. The run of
commit 9822a88, held to two cores with ``taskset -c 0,1``, took 12668 s of
wall time and 22689 s of CPU (22522 s user and 167 s system), which is
378.1 CPU-minutes and 211.1 minutes against CI's 120-minute limit; it
failed only because the flow bench passed its 10-minute time-out, which
812b94a doubles with every other command's. The same decks cost about 2.5
times the CPU of the day before: the divider bench at tt, whose cells and
bench are those of commit adbc377, took 8.6 CPU-minutes alone on cores
left free by the two-core run (``signoff sim signoff/kisora.toml divider
--corner tt``) against 3.46 alone on 2026-12-24. Against the run of
commit c5de22d, the benches add one model run at slow with -40 C (about
7 CPU-minutes in the two-core run) and twelve more lock runs in each model
run (about 3 s each). In the two-core run the loop bench's ngspice runs
took 31.4, 29.9 and 29.3 CPU-minutes at tt, slow and fast, the vco
bench's 10.5, 9.7 and 13.1, the model bench's 10.7, 7.2 and 11.4 before
its filter fault ran it again at each corner, vco_noise's 5.3, 4.3 and 6.7,
and the pump bench's 33.4 over its 30 samples. The ceiling is missed and
on the pending list (ci_time); no cut was tried on this machine.

The CI run of commit c5de22d on 2026-12-24 (``.ci/run`` on a clean clone
with an empty HOME, ``/usr/bin/time`` around it, held to two cores with
``taskset -c 0,1``) took 5718 s of wall time and 10474 s of CPU (10352 s
user and 122 s system), which is 174.6 CPU-minutes against the ceiling of
190 and 95.3 minutes against CI's 120-minute limit.

Two CI runs were made of commit adbc377 on 2026-12-24 (``.ci/run`` on a
clean clone with an empty HOME, ``/usr/bin/time`` around it). Held to two
cores with ``taskset -c 0,1``, as on a two-core CI machine, the run took
5732 s of wall time and 10535 s of CPU (10415 s user and 120 s system),
which is 175.6 CPU-minutes against the ceiling of 190 and 95.5 minutes
against CI's 120-minute limit. On all 8 cores the same commit took 2086 s of
wall time and 12003 s of CPU (11852 s user and 151 s system), which is
200.1 CPU-minutes, over the ceiling. The same decks cost more CPU when
eight run beside each other: the divider bench at tt took 4.47 CPU-minutes
in the 8-core run and 3.46 run alone on the same machine. The 8-core run's
ngspice runs summed to 168.4 CPU-minutes, of which the loop bench took
50.6, vco 18.7, pump 18.6, model 17.4, divider 13.9 and vco_hot 2.0. Against the run of commit d6f6657 below, this commit adds
vco_hot and the re-centred VCO, whose trim runs one code further at tt and
fast.

The CI run of commit d6f6657 (``.ci/run`` on a clean clone with an empty
HOME, 8 cores, 2026-12-23) took 1884 s of wall time and 10034 s of CPU
(9906 s user and 128 s system, from ``/usr/bin/time`` around ``.ci/run``),
which is 167.2 CPU-minutes against the ceiling of 190, faults included. It
adds the flow bench (4.6 CPU-minutes in its own run at commit fa15155), the
model bench's noise decks at tt (about 1.6 CPU-minutes, run twice with the
filter fault) and the redrawn cells to the run of commit d45ca9c below. A
``signoff run --release`` of the same commit ran beside it at the lowest
priority, so the wall time is longer than the machine alone would give, and
the CPU figure includes some cost of sharing the caches. On a two-core
machine 167.2 CPU-minutes take about 84 minutes, inside CI's 120-minute
limit. The bench times of section 2.8 were not summed again for this run.

The CI run of commit d45ca9c (``.ci/run`` on a clean clone with an empty
HOME, 8 cores, 2026-12-23) took 1474 s of wall time and 8019 s of CPU
(7923 s user and 95 s system, from ``/usr/bin/time`` around ``.ci/run``),
which is 133.6 CPU-minutes against the ceiling of 190, faults included. Its
ngspice runs summed to 128.4 CPU-minutes against 212.1 in the CI run of
commit 5a6f87e, from the changes of section 2.7, and the bench times are
listed in section 2.8. On a two-core machine the same CPU would take about
67 minutes, inside CI's 120-minute limit. The CI run of commit 5968571 just
before it, with the same benches but without the Sparse repeat of section
2.7, took 135.4 CPU-minutes (8123 s) and 1485 s of wall time, and failed on
the lost operating point that section describes.

The CI run of commit 027db96, after the repairs of the third review
(``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-23),
took 2457 s of wall time and 14189 s of CPU (14063 s user and 127 s
system, from ``/usr/bin/time`` around ``.ci/run``), which is 236.5
CPU-minutes against the ceiling of 190, so the ceiling is still missed and
stays on the pending list. That run ended in an error only because the
bank fault's build also wrote the joined netlist, which the faulted drawing
cannot pass. Its benches are listed in section 2.6.

The CI run of commit 5a6f87e, in which the bank fault builds only the
drawing, took 2309 s of wall time and 13130 s of CPU (13015 s user and
115 s system, from ``/usr/bin/time`` around ``.ci/run``), which is
218.8 CPU-minutes against the ceiling of 190. Its cells and benches are
those of commit 027db96, and it exited with status 0.

The CI run of commit 678d2e7, the first with the extracted vco_caps, the
filtered tail and the vco_noise bench (``.ci/run`` on a clean clone with an
empty HOME, 8 cores), took 2704 s of wall time and 15109 s of CPU (14963 s
user and 146 s system, from ``/usr/bin/time``), which is 252 CPU-minutes
against the ceiling of 190, so the ceiling is missed and on the pending
list. Its benches are listed in section 2.2, from the run of commit b6a953e
with the same cells and benches.

The CI run of commit fabb443 (``.ci/run`` on a clean clone with an empty HOME,
8 cores) took 1630 s of wall time and 9182 s of CPU (9082 s user and 101 s
system, from ``/usr/bin/time`` around ``.ci/run``), which is 153 CPU-minutes
against the plan's ceiling of 190. The sign-off part took 1170 s of wall time
for the benches and 428 s for the four planted faults. On a two-core machine
the same CPU would take about 77 minutes, inside CI's 120-minute limit.

The CI run before it, of commit 5c7585a, took 217 CPU-minutes (2805 s of
wall time). The changes between the two runs are listed in section 2.1.

A second CI run on the same machine, of commit 75af2af, whose cells and
benches equal those of fabb443 (the logic bench's multiplexer model aside),
took 1826 s of wall time and 10138 s of CPU (169 CPU-minutes). Its ngspice
runs summed to 153.4 CPU-minutes against 138.1, so the same decks took
about 11 % more CPU, and its figures in the README and datasheet tables were
equal to those of the first run. A third CI run, of commit 1f8a97c (the
multiplexer model split into one module a side), took 1868 s of wall time
and 10309 s of CPU (172 CPU-minutes), with ngspice runs summing to 153.6
CPU-minutes and the same table figures. The ceiling therefore keeps a
margin of about 10-20 % from run to run.

2 Benches
=========

Every ngspice run of a command bench prints its CPU seconds to the bench's
log. The sums over the runs of each bench in the CI run of commit fabb443 are
listed below in CPU-minutes, samples included, with the sum in the CI run of
commit 5c7585a beside them. The logic bench's figure is the Icarus run's own
CPU time. Python's own time is not included.

=============  ======  ======  ======  =======  =======  ======================
Bench          tt      slow    fast    Total    5c7585a  Note
=============  ======  ======  ======  =======  =======  ======================
loop           13.25   14.19   14.71   42.14    64.63    core run once
pump           8.14    8.77    10.73   27.64    44.38    10 samples a corner
vco            4.72    4.67    5.11    14.49    20.00    trim included
divider        3.78    3.82    4.00    11.60    15.54
model          3.01    2.92    3.58    9.52     13.74
refpath        2.64    2.44    3.22    8.30     9.69
peakdet        1.66    1.67    1.67    5.00     5.73
counter        1.56    1.49    1.51    4.56     5.41     -40 C and 125 C
trim           1.19    1.16    1.46    3.81     4.39
cpump          1.09    1.03    1.53    3.66     4.21
refpath_hold   0.91    0.88    0.86    2.65     2.72     -40 C and 125 C
pfd            0.84    0.74    0.84    2.43     2.97
bias           0.40    0.41    0.40    1.23     1.30     10 samples a corner
logic          0.93    -       -       0.93     1.04     no corner
icp            0.85    -       -       0.85     0.92     10 samples at tt
tspc           0.06    0.05    0.07    0.18     0.20
startup        -       0.03    -       0.03     0.04
cmlbuf         0.01    0.01    0.01    0.03     0.04
Sum                                    139.1    196.9
=============  ======  ======  ======  =======  =======  ======================

The faults added 11.7 CPU-minutes: lpf_r1_quarter reruns the model bench at
the three corners (10.3), band_search_sense the logic bench (1.3), and
vco_quarter_nmos_pair and vco_nmos_pair_dropped_digit the startup bench at
slow (0.03 each).

2.1 Changes between the two CI runs
-----------------------------------

The benches below were changed after the CI run of commit 5c7585a so that
each run costs less CPU, with every figure still printed and still taken
from a run at the bench's own corner and sample. The changes are listed
below.

=========  ================================================================
Bench      Change
=========  ================================================================
loop       refmux holds its picked side set during reset, so the core run
           sends no pulse during reset and the ten-cycle core run runs once
           at every corner (twice at tt before).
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
           instead of 100 ps. A sixth power-up case (``late``) was added.
peakdet    The stepped runs save only the vectors that they write.
=========  ================================================================

Before the CI run, the changes were measured with ``signoff sim`` runs
while designing, before and after on the same machine. The pump ran its
nominal deck (``--samples 0``) at tt and fast and two mismatch samples at
slow. The CPU seconds of each bench, summed over its ngspice runs, are
listed below.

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

In those runs the pump's spur moved by less than 0.5 dB and its static
phase error by less than 0.01 ps. The ripple moved by up to 5 % at fast,
mostly because the lock run's ripple changes by a few percent when the
divided edges move by femtoseconds. drift_mv now covers cycles 8-16, so it
reads about half its old value. The shortened trim stops at code 11 at tt
(25-26 s against 82-88 s for all 16 codes), at code 14 at slow (10 s) and
at code 10 at fast (36 s). The refpath run moved lost_cycles_high from
3.8287 to 3.8326 and switch_pulse_min from 0.98145 to 0.98164, with every
count unchanged.

2.2 The drawn bank and the filtered tail
----------------------------------------

The sums over the runs of each bench in the signoff run of the CI run of
commit b6a953e, the first with the extracted vco_caps, the reference-side
tail DAC and the dff leaf cell, are listed below in CPU-minutes beside those
of the CI run of commit 913d309 (the last before them). That run was stopped
during the planted faults, so its faults are not counted.

=============  ======  ======  ======  =======  =======  ======================
Bench          tt      slow    fast    Total    913d309  Note
=============  ======  ======  ======  =======  =======  ======================
loop           24.26   26.59   25.35   76.20    50.68    core run 1012 s at tt
pump                                   47.46    28.80    10 samples a corner
vco            10.22   9.59    10.75   30.56    16.22
refpath        5.92    5.82    7.21    18.95    9.50
divider        6.17    5.89    6.34    18.39    14.68
model          5.46    5.33    6.44    17.22    10.75
vco_noise      3.77    3.37    4.29    11.43    -        new
counter                                9.61     5.47     -40 C and 125 C
trim           2.71    2.43    3.25    8.39     4.20
peakdet        2.23    2.10    2.27    6.60     5.55
cpump          1.90    1.80    2.25    5.95     4.41
refpath_hold                           4.94     2.74     -40 C and 125 C
pfd            1.09    0.92    1.23    3.23     3.22
icp                                    1.60     1.02     10 samples at tt
bias                                   1.53     1.34     10 samples a corner
logic                                  1.18     -        no corner
tspc           0.08    0.06    0.10    0.24     0.21
tail           0.04    0.03    0.02    0.09     -        new
cmlbuf         0.02    0.02    0.02    0.06     0.04
startup        -       0.05    -       0.05     0.05
Sum                                    263.7    158.6
=============  ======  ======  ======  =======  =======  ======================

The sum rose by 66 %. The extracted vco_caps holds 152 devices against 44 in
its schematic, because Magic extracts every finger of the bank switches and
varactors as a device of its own, and every bench that holds the VCO
slowed down (the ten-cycle core run from 515 s to 1012 s at tt, the vco bench
from 4.7 to 10.2 minutes at tt). Benches without the VCO grew too (refpath
by 100 %, divider by 25 %), which section 2.3 traces. No other simulation
ran on the machine during the benches of that run. Fewer, wider switch
fingers in the drawn cell and a cheaper ten-cycle run are the first
measures, and the ceiling is on the pending list.

2.3 Benches without the VCO
---------------------------

The refpath, refpath_hold, counter and divider benches hold no part of the
VCO, so the drawn bank does not reach them and a smaller bank cell will not
shorten them. What changed in them between the CI runs of commits fabb443
and b6a953e is the dff leaf cell, which static_div2, band_counter,
ref_watchdog and the refmux timers instance since then. Every flop is now
the 30-device dff, so band_counter holds 280 devices against 246,
ref_watchdog 124 against 106 and refmux 364 against 328, while the number of
time points
stayed within 5 % (the refpath switching run 12792 against 12601, the counter
run at -40 C 24890 against 23756, every divider run the same).

The benches of both commits were run at the same time on the same machine,
each with ``signoff sim signoff/kisora.toml BENCH --corner tt -j 1`` in a
clean copy of its commit, on 2026-12-23. Commit 2ef8508 stands for b6a953e,
since its cells and these benches are the same. The CPU seconds summed over
each bench's ngspice runs are listed below, with the CI runs' CPU-minutes
over three corners beside them.

=========  ============  ============  ======  ===========  ===========
Bench      fabb443 (s)   2ef8508 (s)   Growth  CI fabb443   CI b6a953e
=========  ============  ============  ======  ===========  ===========
refpath    172.4         196.8         +14 %   8.30         18.95
divider    253.2         283.5         +12 %   11.60        18.39
counter    95.6          123.8         +29 %   4.56         9.61
=========  ============  ============  ======  ===========  ===========

The dff cell therefore accounts for a growth of 12-29 % in these decks, not
the factor of 1.6-2.3 that the CI run of b6a953e charged them. The netlists
that an empty HOME gives are byte-equal to those run here, and on this
machine the refpath decks of fabb443 cost what the CI run of fabb443 charged
them (161-172 s against 158 s at tt). The rest of the growth is not in the
decks. The CPU that a CI run charges to one deck moves from run to run (11 %
for equal decks in section 1, and the pfd bench, whose cells did not change,
took 2.43, 3.22 and 3.23 minutes in the CI runs of fabb443, 913d309 and
b6a953e), and its cause in the run of b6a953e was not found from the CI
totals. The per-run CPU lines in the command logs of the next CI run show
whether these benches stay at twice the cost measured here.

2.4 Changes after the CI run of b6a953e
---------------------------------------

The benches below were changed so that each run stops spending steps where
nothing moves, with every figure still printed and taken from its own run.
Each change was measured as in section 2.3, the bench of commit 2ef8508
(before) beside the same bench as committed in 5c01c11 (after), both at tt
and at the same time, on 2026-12-23. The CPU seconds summed over each
bench's ngspice runs are listed below.

============  ==============================================  ==========  =========  =====
Bench         Change                                          Before (s)  After (s)  Saved
============  ==============================================  ==========  =========  =====
refpath_hold  Largest step 20 ns instead of 4 ns, since the    60.9        42.4       30 %
              10 us stops made over half of the run's steps
counter       The same 20 ns step over its two 10 us holds     133.7       123.6      8 %
refpath       Largest step of the switching and power-up       197.2       179.7      9 %
              runs 400 ps instead of 200 ps
cpump         The pulse and preset runs save only the          92.2        88.2       4 %
              vectors that they write
vco           The tuning, preset and pushing runs save only    517.7       508.4      2 %
              the vectors that they write
============  ==============================================  ==========  =========  =====

Scaled by the CI run of b6a953e, the five changes save about 4.7
CPU-minutes of the run (1.5 for refpath_hold, 1.7 for refpath, 0.7 for
counter, 0.6 for vco and 0.3 for cpump).

Every printed figure of the vco, cpump and counter benches stayed
unchanged, since a save list does not change the solution and the counter's
stops hold its count. The refpath run moved lost_cycles_low from 3.88573 to
3.88567 cycles (4.1 cycles inside its limit) and power_uw by 0.3 %, with
every count and switch_pulse_min unchanged. The hold run moved
excursion_pct from 0.0698 to 0.0705 % at -40 C and from 0.0738 to 0.0767 %
at 125 C, 0.003 points against a limit of 10 %, with logic_errors 0 at both.
The changes were held to every count unchanged and every other figure
within 0.5 % of its old value, or within 0.1 % of its limit for a figure
near zero, which is far inside each row's margin.

The same pairs of refpath, refpath_hold and counter were also run at slow
and fast. There refpath_hold saved 31 % at both corners, counter 9 % and
8 %, and refpath 8 % and 6 %, with every count unchanged, lost_cycles within
0.0007 cycles and excursion_pct within 0.002 points of the runs before.

Other waits were measured and kept. The vco bench's levels still move by
about 200 ppm between the window that ends 1 ns early and the last one, so
the 6 ns hold stays. The amplitude detector trips 12.6 ns into the 16 ns
step at tt, so its hold stays too, because a trip read one step late moves
the trip rows by 0.5 %. The divider runs keep 50 steps a VCO cycle
and the pump keeps its 10 ps steps, which its ripple needs.

2.5 The drawn bank's fingers
----------------------------

The bank switches were redrawn with 20 fingers in place of 60, with the
total width of each switch kept and the finger widths chosen on the caps
bench so that each bit's capacitance step holds within 0.1 fF. The varactors
keep their 34 fingers, since a wider finger moves the C-V curve through the
kit's width bins. Magic still extracts every finger as a device, so the
benches simulate Magic's extraction with each transistor's fingers joined
into one multi-finger device (``kisora/fingers.py``, run by ``make
layout``), as the schematic writes it, with every capacitor and resistor
kept as extracted. The joined netlist holds 16 transistors against 62, and
signoff matches it against the schematic through the cell's ``extracted``
key.

The vco bench at tt, run with ``signoff sim signoff/kisora.toml vco --corner
tt`` at the same time in two copies of commit 0672ca0 (the degenerated tail
and the redrawn switches) with the joining added as committed in 006e52f,
one simulating Magic's extraction and one the joined netlist, took 417.6 s and 307.8 s of CPU (user time from
``/usr/bin/time``). The redrawn switches alone had cut it from 518 s to
426 s in runs of the same kind on the cell before. Between the two netlists
the highest frequency moved by 0.07 % (4.1026 to 4.1053 GHz), the smallest
and largest band steps by 0.06 and 0.25 % of their values, and the band-mean
Kvco by up to 1.3 % (121.8 to 123.4 MHz/V in band 0), because the model sees
a multi-finger device in place of separate ones.

2.6 The CI run after the third review
-------------------------------------

The sums over the runs of each bench in the signoff run of the CI run of
commit 027db96 are listed below in CPU-minutes, beside those of the CI run
of commit b6a953e (section 2.2).

=============  ======  ======  ======  =======  =======  ======================
Bench          tt      slow    fast    Total    b6a953e  Note
=============  ======  ======  ======  =======  =======  ======================
loop           27.25   25.94   27.40   80.59    76.20    settling through refmux
pump           10.51   10.24   12.59   33.34    47.46    10 samples a corner
vco            5.85    5.71    6.48    18.05    30.56
divider        6.01    5.72    6.22    17.96    18.39
model          4.76    4.32    6.81    15.89    17.22    pump curve added
refpath        3.55    3.44    4.64    11.63    18.95
vco_noise      2.23    2.10    2.80    7.12     11.43
counter        2.24    2.09    2.20    6.53     9.61     -40 C and 125 C
peakdet        1.88    1.87    1.88    5.62     6.60
cpump          1.36    1.57    2.01    4.94     5.95
trim           1.34    1.36    1.75    4.46     8.39
pfd            0.91    0.82    1.06    2.80     3.23
refpath_hold   0.95    0.85    0.73    2.53     4.94     -40 C and 125 C
bias           0.49    0.51    0.47    1.46     1.53     10 samples a corner
icp            1.14    -       -       1.14     1.60     10 samples at tt
tspc           0.07    0.05    0.08    0.21     0.24
tail           0.05    0.03    0.03    0.12     0.09
startup        -       0.04    -       0.04     0.05
cmlbuf         0.01    0.01    0.02    0.04     0.06
Sum                                    214.5    263.7
=============  ======  ======  ======  =======  =======  ======================

The joined fingers and the redrawn switches brought every bench that holds
the VCO down (vco by 41 %, pump by 30 %, vco_noise by 38 %), and the step
and save-list changes of section 2.4 the benches without it. The loop bench
grew, because its settling run now takes its reference through refmux and
static_div2 with a 19 ps largest step, about 12 CPU-minutes a corner in
this run against about 3 before, and the ten-cycle core run takes about 13.
The loop bench is now 38 % of the whole. Each run's CPU was also charged
more in this run, with every core busy, than in the runs of one bench at a
time (the core run at tt took 760 s here against 652 s beside one other
bench), as section 2.3 found for the benches without the VCO. Reaching the
ceiling needs the settling run's cost back near its 156 s without refmux
(for example a shorter span once the static error's window is shown to
need less), or the ten-cycle run shortened.

2.7 Time-step tolerance and the KLU solver
------------------------------------------

Three changes follow the CI run of commit 5a6f87e. Each was measured by
running that run's own decks directly in ngspice, with signoff's start-up
file, on 2026-12-23, several decks side by side on the same machine.

The settling run spends most of its points where nothing moves, because its
edges and the pump's pulses fill less than a tenth of each cycle. A fixed
step longer than 19 ps moved the static error by 7-13 ps, since too few
points fell on the reference edge out of refmux. The run now takes a largest
step of 200 ps with ngspice's truncation-error tolerance (trtol) tightened
from 7 to 1, so the steps stay short through each edge and long between
them. The detector offset runs take the same steps. The figures of each run
are listed below against a run with a fixed 10 ps step at tt.

=============================  ========  =============  =================  =============
Settling run at tt             CPU (s)   Static (ps)    Largest departure  settled_ps
=============================  ========  =============  =================  =============
Fixed 10 ps                    1166      -34.126        0                  1.726
Fixed 19 ps (CI run)           604       -33.983        0.89 ps            1.620
Fixed 50 ps                    265       -41.260        -                  1.740
200 ps, trtol 1                239       -33.390        1.55 ps            1.738
=============================  ========  =============  =================  =============

At slow and fast the same change gave static errors of -56.93 and -32.89
ps against -57.45 and -31.95 ps, settled_ps of 2.39 and 0.79 ps against
2.37 and 0.88 ps, and 332 s and 389 s of CPU against 606 s and 598 s. The
offset runs at tt gave -36.80 ps against -36.04 ps with a fixed 10 ps step
and -36.75 ps with the fixed 20 ps step of before, at 22 s of CPU against
38 s.

The pump bench's charge and lock runs are idle for 7 of each 8 ns in the
same way. They now take a largest step of 100 ps with trtol 0.5, since trtol
1 moved the ripple by up to 5 %. Against runs with a fixed 5 ps step on
samples 1 at tt, 3 at slow and 7 at fast, the offset moved by 0.2-0.4 ps
and the ripple by 0.1-1.1 %, where the fixed 10 ps step of before gave
0.02-0.07 ps and 0.6-1.6 %. The two runs of a sample took 21-26 s against
47-50 s. In the whole bench each lock run starts at its own charge run's
offset, and the ripple moves by several percent for a tenth of a
picosecond of offset, so ``signoff sim signoff/kisora.toml pump --corner
tt`` at commit edc4b73 gave ripples 1-14 % away from those of the CI run
(spur_dbc within 1.1 dB, phase_error_ps within 0.27 ps), against a spur
limit 23 dB away.

Every ngspice run now uses the KLU solver (``options = "klu"`` under
``[spice]`` of the configuration) in place of Sparse. The ten-cycle core
run at tt gave the same 30111 time points with the crossings within 0.001
fs and vctrl within 0.004 uV, at 531 s of CPU against 697 s. A lock point
run took 67 s against 80 s and the model bench's pump sweep 45 s against
55 s. KLU breaks .noise, so the tail and vco_noise benches keep selecting
Sparse for their noise runs, and their figures at tt (tail_search_start
0.12288 %, vco_phase_noise -114.97 dBc/Hz, tail line margin 2.9413 dB)
equal the CI run's.

The first CI run on KLU, of commit 5968571, lost one operating point that
Sparse had found. In the pump bench's coarse run of sample 8 at fast, every
gmin and source step failed after the band code changed, ngspice fell back
to a transient operating point, and that dropped the tank's kick, so two
of the three bands never started and the bench stopped. Source stepping
had been reached 182 times in that run and in the CI run of commit
5a6f87e, always at fast, and had never failed on Sparse. A run that loses
its operating point on KLU is now repeated once on Sparse
(``kisora/spice.py``), and one that loses it on Sparse too fails. The
repeated coarse run of that sample started every band.

2.8 The CI run on KLU
---------------------

The sums over the runs of each bench in the signoff run of the CI run of
commit d45ca9c are listed below in CPU-minutes, beside those of the CI run
of commit 5a6f87e. The pump's sum includes the coarse run of sample 8 at
fast that was repeated on Sparse.

=============  ======  ======  ======  =======  =======  ======================
Bench          tt      slow    fast    Total    5a6f87e  Note
=============  ======  ======  ======  =======  =======  ======================
loop           11.81   10.94   12.35   35.10    76.20    settling at trtol 1
vco            4.43    4.25    4.75    13.43    16.65
pump                                   11.94    27.16    10 samples a corner
model          3.34    3.08    4.60    11.02    13.58
divider        3.21    3.19    3.38    9.78     15.10
refpath        2.30    2.17    2.98    7.45     11.76
vco_noise      1.80    1.63    2.09    5.51     7.05
counter                                4.82     6.58     -40 C and 125 C
peakdet        1.59    1.58    1.60    4.78     5.91
trim           1.07    1.00    1.25    3.32     4.70
cpump          0.94    0.92    1.31    3.17     4.24
pfd            0.72    0.66    0.75    2.12     2.65
refpath_hold                           1.59     2.42     -40 C and 125 C
bias           0.40    0.41    0.40    1.21     1.36     10 samples a corner
icp            0.75    -       -       0.75     0.90     10 samples at tt
tspc           0.06    0.05    0.07    0.17     0.20
tail           0.03    0.02    0.02    0.07     0.10
cmlbuf         0.01    0.01    0.01    0.03     0.05
startup        -       0.03    -       0.03     0.03
Sum                                    116.3    196.6
=============  ======  ======  ======  =======  =======  ======================

The faults added 11.5 CPU-minutes (lpf_r1_quarter 11.41, the two startup
faults 0.03 each) against 14.9, and the vco_caps configuration's caps bench
0.59. Most benches whose decks did not change fell by 11-37 %, from KLU and
from a lighter load on the machine in a shorter run. Against the CI run of
commit 5a6f87e, every figure that a row judges (signoff's values.csv of
both runs) moved by less than 0.5 % outside the pump and loop benches,
except pump_icp_r1 of tt samples 2 and 4 (5.394 to 5.423 V and 5.610
to 5.641 V). In the pump bench ripple-driven figures moved as section 2.7
gives (ref_spur by up to 1.7 dB, static_phase_error by up to 0.74 ps), and
in the loop bench settled_ps moved from 1.62, 2.37 and 0.88 ps to 1.74,
2.32 and 0.83 ps and the static error by up to 0.6 ps.

3 Two-run form of the lock check
================================

The ten-cycle core run took 425 s of CPU at tt for about 150 ns in the CI
run of commit fabb443 (2.8 s per ns, including the 64 ns hold). A whole
settling run of 1.6 us on transistors would take about 4500 s (1.3 hours)
of CPU at each corner,
against the 30 minutes that the specification allows for the whole
transistor loop, so the two-run form stands: a settling run with a
behavioural VCO and dividers fitted at the corner, and ten reference cycles
on transistors started in lock.
