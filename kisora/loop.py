# ----------------------------------------------------------------------------
# loop.py  Loop equations, fits and phase-step prediction
# ----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq, least_squares

from kisora.measure import MeasureError

RATIO = 32


# ---- filter --------------------------------------------------------------------

def filter_impedance(freq, r1, c1, c2):
    """Impedance of R1 in series with C1, both across C2."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / (s * c2 + s * c1 / (1.0 + s * r1 * c1))


def fit_filter(freq, admittance):
    """R1, C1 and C2 from the filter's admittance at several frequencies.

    The sweep must reach well below the zero and well above the pole, so
    that C1 + C2, C2 and 1/R1 each show up in it.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 6:
        raise MeasureError("the filter sweep needs at least six frequencies with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("the filter sweep holds a NaN or an infinity")
    omega = 2 * np.pi * freq
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r1 = 1.0 / admittance[-1].real if admittance[-1].real > 0 else -1.0
    if not (total > c2 > 0 and r1 > 0):
        raise MeasureError("the filter sweep does not look like R1-C1 across C2")
    start = np.log([r1, total - c2, c2])

    def residual(x):
        r, a, b = np.exp(x)
        miss = (1.0 / filter_impedance(freq, r, a, b) - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    fit = least_squares(residual, start, x_scale=1.0)
    if np.max(np.abs(fit.fun)) > 0.05:
        raise MeasureError(f"R1-C1 across C2 misses the sweep by {np.max(np.abs(fit.fun)):.1%}")
    return tuple(float(value) for value in np.exp(fit.x))


def fit_series_rc(freq, admittance):
    """R and C of a series R-C from its admittance, for the VCO's control input."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 4:
        raise MeasureError("the input sweep needs at least four frequencies with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("the input sweep holds a NaN or an infinity")
    omega = 2 * np.pi * freq
    capacitance = admittance[0].imag / omega[0]
    if capacitance <= 0 or np.max(admittance.real) <= 0:
        raise MeasureError("the input sweep does not look like a series R-C")
    start = np.log([1.0 / np.max(admittance.real), capacitance])

    def residual(x):
        r, c = np.exp(x)
        miss = (1j * omega * c / (1 + 1j * omega * r * c) - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    fit = least_squares(residual, start)
    return tuple(float(value) for value in np.exp(fit.x))


# ---- open loop -------------------------------------------------------------------

def open_loop(freq, icp, kvco, r1, c1, c2, ratio=RATIO):
    """Open-loop gain of the charge-pump loop; kvco in Hz/V, icp in A."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * kvco * filter_impedance(freq, r1, c1, c2) / (ratio * s)


def crossover(icp, kvco, r1, c1, c2, ratio=RATIO):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    if min(icp, kvco, r1, c1, c2) <= 0:
        raise MeasureError("loop parameters must all be positive")

    def excess(logf):
        return np.log(abs(open_loop(np.exp(logf), icp, kvco, r1, c1, c2, ratio)))

    try:
        logf = brentq(excess, np.log(1e3), np.log(1e10))
    except ValueError:
        raise MeasureError("the open loop does not cross unity between 1 kHz and 10 GHz") from None
    freq = float(np.exp(logf))
    margin = 180.0 + np.degrees(np.angle(open_loop(freq, icp, kvco, r1, c1, c2, ratio)))
    return freq, float(margin)


# ---- oscillator fit --------------------------------------------------------------

def fit_tuning(vctrl, freq, degree=2):
    """Polynomial f(vctrl) of one band, highest power first."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < degree + 2:
        raise MeasureError(f"a band needs at least {degree + 2} tuning points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("the tuning points hold a NaN or an infinity")
    return np.polyfit(vctrl, freq, degree)


def lock_point(coefficients, target, low=0.4, high=1.4):
    """Control voltage where the fitted band reaches target, and Kvco there."""
    roots = np.roots(np.polysub(coefficients, [target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and low <= r.real <= high]
    if not real:
        raise MeasureError(f"the band does not reach {target / 1e9:.5f} GHz between {low} and {high} V")
    vlock = min(real, key=lambda v: abs(v - 0.9))
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    return float(vlock), kvco


def choose_band(bands, freq, target):
    """Band whose frequency at the middle control voltage is nearest target.

    freq holds one frequency per band, measured at the same control voltage.
    """
    bands = np.asarray(bands)
    freq = np.asarray(freq, dtype=float)
    if bands.shape != freq.shape or bands.size == 0 or not np.all(np.isfinite(freq)):
        raise MeasureError("one finite frequency is needed for each band")
    return int(bands[np.argmin(np.abs(freq - target))])


def guess_band(bands, freq, target):
    """Band expected to reach target, by interpolating log f against band code."""
    bands = np.asarray(bands, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if bands.size < 2 or bands.shape != freq.shape or not np.all(np.isfinite(freq)):
        raise MeasureError("at least two bands with finite frequencies are needed")
    order = np.argsort(freq)
    code = np.interp(np.log(target), np.log(freq[order]), bands[order])
    return int(np.clip(np.rint(code), 0, 15))


# ---- phase-step response -----------------------------------------------------------

def step_response(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, ratio=RATIO,
                  resolution=1e-12):
    """Control-voltage change of the loop after a reference phase step.

    The loop starts in lock with vctrl at rest. From reference edge step_cycle
    on, every reference edge comes step seconds later. A tri-state detector
    drives the pump, the pump drives R1-C1 across C2, and the VCO's excess
    frequency kvco * (vctrl - rest) moves the divider edges. Returns the
    change of vctrl sampled a quarter period before each reference edge
    1..cycles (the quiet part of the cycle), in volts.
    """
    if min(icp, kvco, r1, c1, c2, period) <= 0 or cycles <= step_cycle:
        raise MeasureError("step response needs positive loop parameters and the step inside the run")
    fvco = ratio / period
    ref_edges = period * np.arange(1, cycles + 2) + np.where(np.arange(1, cycles + 2) >= step_cycle, step, 0.0)
    samples = period * np.arange(1, cycles + 1) - 0.25 * period
    dt = resolution
    steps = int(np.ceil(samples[-1] / dt)) + 2

    v1 = v2 = 0.0
    div_phase = 0.0
    state = 0
    ref_index = 0
    sample_index = 0
    result = np.zeros(cycles)
    t = 0.0
    for _ in range(steps):
        t_next = t + dt
        if sample_index < cycles and samples[sample_index] <= t_next:
            result[sample_index] = v2
            sample_index += 1
            if sample_index == cycles:
                break

        # Detector events inside this step
        charge_time = 0.0
        moment = t
        while True:
            next_ref = ref_edges[ref_index] if ref_index < ref_edges.size else np.inf
            rate = (fvco + kvco * v2) / ratio
            next_div = moment + (np.floor(div_phase) + 1 - div_phase) / rate
            event = min(next_ref, next_div)
            if event > t_next:
                charge_time += state * (t_next - moment)
                div_phase += rate * (t_next - moment)
                break
            charge_time += state * (event - moment)
            div_phase += rate * (event - moment)
            if event == next_ref:
                state = min(state + 1, 1)
                ref_index += 1
            else:
                div_phase = np.round(div_phase)
                state = max(state - 1, -1)
            moment = event

        # Filter, R1-C1 across C2
        current = icp * charge_time / dt
        flow = (v2 - v1) / r1
        v2 += dt * (current - flow) / c2
        v1 += dt * flow / c1
        t = t_next
    if sample_index < cycles:
        raise MeasureError("the step response ended before its last sample")
    return result
