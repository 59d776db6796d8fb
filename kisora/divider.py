# ----------------------------------------------------------------------------
# divider.py  Cycle counts, duty and input admittance
# ----------------------------------------------------------------------------

import numpy as np

from kisora.measure import MeasureError, crossings


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError(f"a waveform needs matching time and value of three points or more, "
                           f"not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# ---- cycle counts ------------------------------------------------------------

def cycles_per_period(time, clock, divided, clock_level, divided_level, start=0.0):
    """Rising clock edges inside each whole period of the divided signal.

    Periods run from one rising edge of divided to the next, and only those
    that begin at or after start are kept.
    """
    clock_edges = crossings(time, clock, clock_level, "rise")
    divided_edges = crossings(time, divided, divided_level, "rise")
    divided_edges = divided_edges[divided_edges >= start]
    if divided_edges.size < 2:
        raise MeasureError(f"only {divided_edges.size} rising edges of the divided signal after {start:g} s")
    if clock_edges.size < 3:
        raise MeasureError(f"only {clock_edges.size} rising clock edges")
    spacing = np.median(np.diff(clock_edges))
    if clock_edges[0] > divided_edges[0] or clock_edges[-1] < divided_edges[-1] - 1.5 * spacing:
        raise MeasureError("the clock does not cover the divided periods")

    # A chain delay close to whole clock periods puts the divided edges on the
    # clock edges, where a picosecond moves the count by one. The divided edges
    # are moved together to midway between clock edges before counting.
    before = np.clip(np.searchsorted(clock_edges, divided_edges, side="right") - 1, 0, clock_edges.size - 2)
    phase = (divided_edges - clock_edges[before]) / (clock_edges[before + 1] - clock_edges[before])
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    centred = divided_edges + ((0.5 - mean + 0.5) % 1.0 - 0.5) * spacing

    first = np.searchsorted(clock_edges, centred, side="left")
    return np.diff(first)


def count_error(counts, ratio, least=2):
    """Largest departure of a period's cycle count from the ratio."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < least:
        raise MeasureError(f"{counts.size} divided periods counted, {least} needed")
    return int(np.max(np.abs(counts - ratio)))


# ---- duty --------------------------------------------------------------------

def duty(time, value, level, start=0.0, least=3):
    """Mean share of each whole period spent above level, rising edge to rising edge."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise >= start]
    if rise.size < least + 1:
        raise MeasureError(f"only {rise.size} rising edges after {start:g} s")
    shares = []
    for begin, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > begin) & (fall < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period at {begin:g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares))


# ---- averages ----------------------------------------------------------------

def mean_between(time, value, begin, end):
    """Time average of value from begin to end, trapezoidal."""
    time, value = _waveform(time, value)
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the waveform")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (end - begin))


def highest_between(time, value, begin, end):
    """Largest value from begin to end, the window's ends interpolated."""
    time, value = _waveform(time, value)
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the waveform")
    inside = value[(time > begin) & (time < end)]
    ends = np.interp([begin, end], time, value)
    return float(max(ends.max(), inside.max(initial=-np.inf)))


# ---- input admittance --------------------------------------------------------

def fundamental(time, value, freq, begin, cycles):
    """Complex amplitude of value at freq over a whole number of cycles from begin."""
    time, value = _waveform(time, value)
    end = begin + cycles / freq
    if cycles < 1 or not (time[0] <= begin and end <= time[-1]):
        raise MeasureError(f"{cycles} cycles from {begin:g} s do not fit the waveform")
    points = 64 * cycles
    grid = begin + np.arange(points) / (points / (end - begin))
    level = np.interp(grid, time, value)
    return 2.0 * np.mean(level * np.exp(-2j * np.pi * freq * (grid - begin)))


def admittance(time, voltage, current, freq, begin, cycles):
    """Admittance current / voltage at freq, current flowing into the port."""
    volts = fundamental(time, voltage, freq, begin, cycles)
    if abs(volts) == 0:
        raise MeasureError("the port voltage holds no component at the frequency")
    return fundamental(time, current, freq, begin, cycles) / volts


def input_capacitance(time, voltage, current, freq, begin, cycles):
    """Capacitance and parallel resistance that load the port at freq."""
    admit = admittance(time, voltage, current, freq, begin, cycles)
    resistance = np.inf if admit.real == 0 else 1.0 / admit.real
    return admit.imag / (2 * np.pi * freq), resistance
