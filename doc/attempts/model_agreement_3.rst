.. ----------------------------------------------------------------------------
.. model_agreement_3.rst  Third attempt at the model agreement row
.. ----------------------------------------------------------------------------

==========================
Model agreement, attempt 3
==========================

1 Change
========

A drawn C2 of one MIM, 12.2 x 12.2 um (0.31 pF at tt), was added from vctrl
to vss in ``cells/lpf.sch``. In the same step the pump's PMOS code switches
(MDS5, MDS1, MDS2, MDS4 and the replica's MDR) were widened from 24 um to
48 um in ``cells/cp.sch``. The vbp capacitors of attempt 2 stay.

2 Reason
========

Attempt 2 showed that the rest of the error comes from the size of the step
on vctrl, which reaches 1.70 V from a 0.96 V lock point at tt. A drawn C2
slows the step at the start of each long pulse, so the pump gives less of
its charge to its own switch nodes and spends less time near its compliance
limit. The settling deck of the attempt 2 loop run, run directly in ngspice
with the bench's ngspice settings, gave 20.9 % with 0.5 pF and 22.7 % with
0.3 pF (25.6 % without). The model bench's least margin at slow was 56.8
degrees before, and the filter's candidate table puts the cost of 0.5 pF at
about 2.3 degrees there, so C2 was held to 0.3 pF.

The code switches are a separate fix for pump_mismatch at slow, where the
source units left saturation at 1.4 V on the 1.71 V supply. The cpump bench
at slow gave 4.25 % with 48 um switches against 5.55 % with 24 um, both at
1.4 V.

3 Bench runs
============

All runs were ``signoff sim signoff/kisora.toml BENCH --corner CORNER`` on
the schematics while designing, with both changes in place. The loop figures
at tt are listed below beside those of attempt 2.

==============================  ============  ============
Figure                          Attempt 2     Attempt 3
==============================  ============  ============
settle_model_error_pct          25.62         23.28
core_model_error_pct            2.73          2.40
model_error_pct                 25.62         23.28
settled_ps                      1.38          1.37
static_error_ps                 -67.0         -66.8
correction_ratio                0.855         0.888
drift_ps                        2.44          1.49
count_error                     0             0
power_mw                        32.16         32.15
c2_pf (filter fit)              0.0013        0.306
==============================  ============  ============

The model bench's figures with the drawn C2 are listed below beside those of
the CI run of commit 5c7585a.

==============================  ==================  ==================  ==================
Figure                          tt                  slow                fast
==============================  ==================  ==================  ==================
pm_deg, before / now            59.34 / 58.12       56.82 / 55.36       61.87 / 60.92
bw_min_mhz, before / now        2.12 / 2.11         2.22 / 2.20         2.27 / 2.27
bw_max_mhz, before / now        3.87 / 3.84         3.75 / 3.70         3.77 / 3.74
lock_us, before / now           24.34 / 24.34       23.56 / 23.56       24.60 / 24.60
==============================  ==================  ==================  ==================

The cpump bench gave pump_mismatch 1.55 %, 4.25 % and 1.95 % at tt, slow and
fast, the icp bench kept Icp x R1 within 5.44-5.74 V over its ten samples at
each corner, and the pfd bench at tt met all its rows. The pump bench at tt
met ref_spur (worst of 10 samples -65.3 dBc, against -71.2 dBc in CI) and
static_phase_error (42.1 ps). The pump datasheet lists these runs.

4 Result
========

The row is still missed at tt (23.3 % against 20 %) and, narrowly, at fast.
The drawn C2 leaves the least margin at 55.4 degrees at slow, so a larger C2
would miss the phase_margin row. The loop bench at fast and slow gave the
figures below.

==============================  ============  ============
Figure                          fast          slow
==============================  ============  ============
settle_model_error_pct          20.04         13.19
core_model_error_pct            4.75          1.56
model_error_pct                 20.04         13.19
settled_ps                      0.37          2.07
static_error_ps                 -49.7         -79.7
correction_ratio                0.858         0.845
drift_ps                        0.13          3.18
count_error                     0             0
==============================  ============  ============

The CI run of commit 5c7585a gave a model error of 22.6 % at fast and 18.5 %
at slow, and drift_ps of 0.38 ps and 2.38 ps. lock_start_drift is now met at
tt (1.49 ps a cycle), probably because C2 damps the tank's kick on vctrl
during the 64 ns hold, which was not checked further. At slow it rose to
3.18 ps, for a reason not found.
