# ----------------------------------------------------------------------------
# pump.py  Detector, pump and filter measurements
# ----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import least_squares

from kisora.measure import MeasureError, check_waveform, crossings

HARMONICS = 8
# Samples a period for the tone fit. The pump's edges put spikes of about
# 100 ps on vctrl, which a coarser grid aliases.
POINTS = 2048


# ---- pulses --------------------------------------------------------------------

def pulses(time, value, level, start=None, stop=None):
    """Rising-edge times and widths of the high pulses that rise inside [start, stop).

    A pulse still high at the end of the waveform is left out.
    """
    time, value = check_waveform(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0] - rise))
    if not found:
        return np.empty(0), np.empty(0)
    edges, widths = np.array(found).T
    return edges, widths


def nearest_skew(first, second):
    """Worst distance from each edge in first to the nearest edge in second."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasureError("no edges to compare")
    return float(max(np.min(np.abs(second - edge)) for edge in first))


# ---- averages ------------------------------------------------------------------

def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule."""
    time, value = check_waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}-{stop:.4g} s lies outside the data {time[0]:.4g}-{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def pump_currents(late, early):
    """Up and down currents from the charge of one cycle with the divided clock late and one with it early.

    Each argument is (up width, dn width, charge) for its cycle, widths in s
    and charge in C, positive into vctrl. The charge is taken as up current
    times up width less down current times dn width.
    """
    try:
        rows = np.array([late[:2], early[:2]], dtype=float)
        charge = np.array([late[2], early[2]], dtype=float)
    except (TypeError, ValueError, IndexError):
        raise MeasureError("each cycle needs an up width, a dn width and a charge") from None
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(charge))) or np.any(rows <= 0):
        raise MeasureError("a pulse width or a charge is missing")
    rows[:, 1] *= -1
    if abs(np.linalg.det(rows)) < 1e-3 * np.max(np.abs(rows)) ** 2:
        raise MeasureError("the late and early cycles have the same pulse widths")
    up, down = np.linalg.solve(rows, charge)
    return float(up), float(down)


def worst_mismatch(up, down):
    """Largest up/down difference as a percentage of their mean, sign kept.

    up and down are the magnitudes of the two currents at the same control
    voltages.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.ndim != 1 or up.size == 0:
        raise MeasureError("up and down need one value each per control voltage")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("a pump current is missing")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is zero or has the wrong sign")
    error = 200 * (up - down) / (up + down)
    return float(error[np.argmax(np.abs(error))])


def excursion(time, node, reference, start, stop):
    """Largest distance of node from reference inside [start, stop], sign kept."""
    time, node = check_waveform(time, node)
    _, reference = check_waveform(time, reference)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}-{stop:.4g} s lies outside the data {time[0]:.4g}-{time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two samples")
    error = node[inside] - reference[inside]
    return float(error[np.argmax(np.abs(error))])


def turn_on(time, current, start, final, fraction=0.9):
    """Time from start until current first reaches fraction of final, in the sign of final."""
    time, current = check_waveform(time, current)
    if not np.isfinite(final) or final == 0 or not 0 < fraction < 1:
        raise MeasureError("the turn-on needs a finite, non-zero final current and a fraction below 1")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the turn-on starts at {start:.4g} s, outside the data")
    found = crossings(time, current, fraction * final, "rise" if final > 0 else "fall")
    found = found[found > start]
    if found.size == 0:
        raise MeasureError(f"the current never reaches {fraction:.0%} of {final:.4g} A after {start:.4g} s")
    return float(found[0] - start)


def printed_voltages(text, nets):
    """Node voltages that ngspice printed as 'v(net) = value', one for each net in order."""
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].lower().startswith("v("):
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                raise MeasureError(f"unreadable voltage line: {line.strip()}") from None
    values = []
    for net in nets:
        key = f"v({net.lower()})"
        if key not in found or not np.isfinite(found[key]):
            raise MeasureError(f"the run printed no {key}")
        values.append(found[key])
    return values


# ---- loop filter ------------------------------------------------------------------

def filter_admittance(freq, r1, c1, c2):
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    return omega * c2 + omega * c1 / (1 + omega * r1 * c1)


def filter_values(freq, admittance):
    """R1, C1 and C2 of the filter from its admittance at several frequencies."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 3:
        raise MeasureError("the filter needs its admittance at three or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))) or np.any(freq <= 0):
        raise MeasureError("the filter's admittance holds a gap")
    low, high = np.argmin(freq), np.argmax(freq)
    if admittance[high].real <= 0 or admittance[low].imag <= 0:
        raise MeasureError("the filter's admittance is not that of a resistor and capacitors")
    r1 = 1 / admittance[high].real
    c_total = admittance[low].imag / (2 * np.pi * freq[low])
    c2 = max(admittance[high].imag / (2 * np.pi * freq[high]), 1e-3 * c_total)
    guess = np.log([r1, max(c_total - c2, 1e-3 * c_total), c2])

    def residual(logs):
        error = filter_admittance(freq, *np.exp(logs)) / admittance - 1
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, guess, xtol=1e-14, ftol=1e-14)
    if np.max(np.abs(fit.fun)) > 0.02:
        raise MeasureError(f"the admittance does not fit R1 with C1 and C2 (worst error {np.max(np.abs(fit.fun)):.3f})")
    return tuple(float(item) for item in np.exp(fit.x))


def crossover(icp, kvco, ratio, r1, c1, c2):
    """Open-loop unity-gain frequency (Hz) and phase margin (degrees) of the loop."""
    freq = np.logspace(4, 9, 20001)
    impedance = 1 / filter_admittance(freq, r1, c1, c2)
    gain = icp * kvco * impedance / (ratio * 2j * np.pi * freq)
    index = np.nonzero(np.abs(gain) < 1)[0]
    if index.size == 0 or index[0] == 0:
        raise MeasureError("the open-loop gain does not cross unity between 10 kHz and 1 GHz")
    unity = freq[index[0]]
    return float(unity), float(180 + np.degrees(np.angle(gain[index[0]])))


# ---- oscillator gain ----------------------------------------------------------------

def guess_band(bands, freq, target, top=15):
    """Band code expected to reach target, from log f against band at one control voltage.

    The frequency must fall as the band code rises.
    """
    bands = np.asarray(bands, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if bands.ndim != 1 or bands.shape != freq.shape or bands.size < 2:
        raise MeasureError("the band guess needs two or more bands with a frequency each")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0)) or not np.isfinite(target) or target <= 0:
        raise MeasureError("a band frequency or the target is missing")
    order = np.argsort(bands)
    bands, freq = bands[order], freq[order]
    if np.any(np.diff(bands) <= 0) or np.any(np.diff(freq) >= 0):
        raise MeasureError("the frequency does not fall with the band code")
    code = np.interp(np.log(target), np.log(freq[::-1]), bands[::-1])
    return int(np.clip(np.rint(code), 0, top))


def tuning_gain(vctrl, freq, target):
    """Control voltage (V) where a quadratic through the tuning points meets target, and its slope (Hz/V).

    The frequency must rise with vctrl and target must lie inside the points.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise MeasureError("the tuning gain needs three or more control points with a frequency each")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))) or not np.isfinite(target):
        raise MeasureError("a tuning point or the target is missing")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("the control points do not rise")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency does not rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {freq[0] / 1e9:.4f}-{freq[-1] / 1e9:.4f} GHz")
    fit = np.polyfit(vctrl, freq, 2)
    roots = np.roots(fit - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vctrl[0] - 1e-9) & (roots <= vctrl[-1] + 1e-9)]
    slopes = np.polyval(np.polyder(fit), roots)
    roots, slopes = roots[slopes > 0], slopes[slopes > 0]
    if roots.size != 1:
        raise MeasureError("the fitted tuning curve does not cross the target once inside the points")
    return float(roots[0]), float(slopes[0])


# ---- ripple and spur ---------------------------------------------------------------

def tone(time, value, freq, start, stop):
    """Amplitude of the component at freq over whole periods inside [start, stop].

    A straight line is fitted together with the tone and its first
    harmonics, so a slow drift of the control voltage does not leak into it.
    """
    time, value = check_waveform(time, value)
    if freq <= 0:
        raise MeasureError("the tone's frequency must be positive")
    periods = int(np.floor((stop - start) * freq + 1e-9))
    if periods < 2 or start < time[0] or start + periods / freq > time[-1] * (1 + 1e-12):
        raise MeasureError("the window holds fewer than two whole periods of data")
    grid = np.arange(periods * POINTS) / (POINTS * freq)
    samples = np.interp(start + grid, time, value)
    phase = 2 * np.pi * freq * grid
    columns = [np.ones_like(grid), grid * freq]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    weights = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)[0]
    return float(np.hypot(weights[2], weights[3]))


def spur_dbc(kvco, amplitude, fref):
    """Reference sideband of an oscillator with gain kvco (Hz/V) whose control carries amplitude (V) at fref."""
    if kvco <= 0 or fref <= 0:
        raise MeasureError("kvco and fref must be positive")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"no ripple at the reference frequency ({amplitude})")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


def lock_offset(offsets, charges):
    """Phase offset (s) at which the pump delivers no net charge, from a straight-line fit.

    offsets are the delays of the divided clock after the reference; a later
    divided clock must give more charge, or the fit is refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError("the lock offset needs two or more offsets with their charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("a charge or an offset is missing")
    if np.ptp(offsets) == 0:
        raise MeasureError("the offsets are all the same")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls as the divided clock lags (slope {slope:.3e} A); a sign is swapped")
    return float(-intercept / slope), float(slope)
