# ----------------------------------------------------------------------------
# measure.py  Waveform measurements for the benches
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def check_waveform(time, value):
    """Time and value as float arrays, or MeasureError for a garbled waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 3:
        raise MeasureError("a waveform needs at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# ---- crossings ---------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = check_waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_crossings(time, phase):
    """Times where a rising phase, in cycles, passes a whole number, linearly interpolated.

    For a behavioural oscillator this gives its edges from the phase node
    itself, free of how the time steps fall on a steep output edge.
    """
    time, phase = check_waveform(time, phase)
    if np.any(np.diff(phase) < 0):
        raise MeasureError("the phase does not rise")
    whole = np.floor(phase)
    index = np.nonzero(whole[1:] > whole[:-1])[0]
    if np.any(whole[index + 1] - whole[index] > 1):
        raise MeasureError("the phase passes more than one cycle in a time step")
    level = whole[index + 1]
    p0, p1 = phase[index], phase[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - p0) * (t1 - t0) / (p1 - p0)


# ---- period and frequency ----------------------------------------------------

def period(time, value, level, start=None, stop=None, least=3):
    """Mean period between rising crossings of level inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} rising crossings of {level:g}; the signal may not oscillate")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(time, value, level, start=None, stop=None, least=3):
    """Mean frequency from whole periods between rising crossings."""
    return 1.0 / period(time, value, level, start, stop, least)


# ---- edge pairing and phase error ---------------------------------------------

def _edges(name, edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a flat list of times")
    if edges.size < least:
        raise MeasureError(f"{name} has {edges.size} edges, {least} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold a NaN or an infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges do not increase")
    return edges


def pair_edges(ref, div):
    """Pair each reference edge with the divider edge within half a period of it.

    Only edges inside the span that both records cover are paired. Inside it,
    every edge must find exactly one partner, so a missing, extra or slipped
    edge raises MeasureError. Returns (ref_times, div_times).
    """
    ref = _edges("reference", ref)
    div = _edges("divider", div)
    half = 0.5 * np.median(np.diff(ref))

    inside_ref = ref[(ref > div[0] - half) & (ref < div[-1] + half)]
    inside_div = div[(div > ref[0] - half) & (div < ref[-1] + half)]
    if inside_ref.size < 2:
        raise MeasureError("the reference and divider records share fewer than two edges")
    if inside_ref.size != inside_div.size:
        raise MeasureError(f"{inside_ref.size} reference edges but {inside_div.size} divider edges "
                           "in the shared span: an edge is missing or the loop slipped")

    error = inside_div - inside_ref
    worst = np.argmax(np.abs(error))
    if abs(error[worst]) >= half:
        raise MeasureError(f"divider edge at {inside_div[worst]:.4e} s is {error[worst]:.3e} s from its "
                           "reference edge, beyond half a period: the edges cannot be paired")
    return inside_ref, inside_div


def phase_error(ref, div):
    """Divider edge time less reference edge time for each pair (div late is positive).

    Returns (ref_times, errors) in seconds.
    """
    ref_times, div_times = pair_edges(ref, div)
    return ref_times, div_times - ref_times


def edge_before(edges, times):
    """For each time, the last edge at or before it."""
    edges = _edges("edge", edges, least=1)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise MeasureError("the times hold a NaN or an infinity")
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a time comes before the first edge")
    return edges[index]


# ---- phase step ------------------------------------------------------------------

def sample_times(first, period, count, lead=0.25):
    """Moments lead periods before each of count reference edges from first on.

    The pump is idle there, so vctrl carries no pulse.
    """
    if not (np.isfinite(first) and period > 0 and count >= 1 and 0 < lead < 1):
        raise MeasureError("sample times need a finite first edge, a positive period and a count")
    return first + period * (np.arange(count) - lead)


def step_index(times, first, period, step_cycle):
    """Index into times of the reference edge that carries the step.

    The edges are numbered from 1 at first, and edge step_cycle is the
    first one moved. An edge missing before it makes the index wrong, so
    the paired edges must start at first and hold every edge up to the step.
    """
    times = _edges("reference", times, least=1)
    if step_cycle < 1:
        raise MeasureError("the step must fall on edge 1 or later")
    if abs(times[0] - first) > 0.25 * period:
        raise MeasureError(f"the paired edges start at {times[0]:.4e} s, not at the first edge {first:.4e} s")
    nominal = first + (step_cycle - 1) * period
    index = int(np.searchsorted(times, nominal - 0.5 * period))
    if index >= times.size or abs(times[index] - nominal) > 0.5 * period:
        raise MeasureError(f"no paired edge near the stepped edge at {nominal:.4e} s")
    if index != step_cycle - 1:
        raise MeasureError(f"{index} paired edges before the step, {step_cycle - 1} expected: an edge is missing")
    return index


def drift(errors, index, least=3):
    """Worst phase drift per cycle before the step, over spans of two cycles.

    The TSPC chain's delay alternates by a few ps with the state of the last
    stage, so a span of two cycles leaves that pattern out.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not 0 <= index <= errors.size:
        raise MeasureError("the step index lies outside the phase errors")
    before = errors[:index]
    if before.size < least + 1:
        raise MeasureError(f"{before.size} phase errors before the step, {least + 1} needed")
    if not np.all(np.isfinite(before)):
        raise MeasureError("the phase errors hold a NaN or an infinity")
    return float(np.max(np.abs(before[2:] - before[:-2])) / 2)


def model_error_pct(measured, model, step):
    """Peak difference of the model's response from the measured one, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise MeasureError(f"measured and model responses differ in shape: {measured.shape} and {model.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model)) and np.isfinite(step)):
        raise MeasureError("a phase response is not a finite number")
    if step == 0:
        raise MeasureError("a zero step can't scale the difference")
    return float(100 * np.max(np.abs(measured - model)) / abs(step))


def worst(values):
    """Largest of several figures, each of which must be a finite number."""
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    return float(np.max(values))


def settled(errors, cycles=32):
    """Peak deviation of the last cycles' phase errors from their own mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, {cycles} needed for the settled figure")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("the phase errors hold a NaN or an infinity")
    last = errors[-cycles:]
    return float(np.max(np.abs(last - last.mean())))


# ---- divider count -------------------------------------------------------------

def cycle_counts(tank_edges, div_edges):
    """Number of tank edges in each divided period.

    The divider edges are first moved back by their mean phase against the
    tank edges, less half a tank period, so that they fall midway
    between tank edges. A divider delay close to a whole number of tank
    periods then can't flip an edge from one period into the next.
    """
    tank = _edges("tank", tank_edges)
    div = _edges("divider", div_edges)
    if tank[0] > div[0] or tank[-1] < div[-1]:
        raise MeasureError("the tank record does not cover every divided period")
    before = np.searchsorted(tank, div, side="right") - 1
    after = np.minimum(before + 1, tank.size - 1)
    span = tank[after] - tank[before]
    if np.any(span <= 0):
        raise MeasureError("a divider edge lies at the end of the tank record")
    angle = 2 * np.pi * (div - tank[before]) / span
    offset = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0
    shifted = div - (offset - 0.5) * np.median(np.diff(tank))
    index = np.searchsorted(tank, shifted, side="left")
    return np.diff(index)


def count_error(counts, ratio=32):
    """Largest departure of a divided period's count from the ratio."""
    try:
        counts = np.asarray(counts, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the counts are not numbers") from None
    if counts.ndim != 1 or counts.size == 0:
        raise MeasureError("no divided period was counted")
    if not np.all(np.isfinite(counts)) or np.any(counts != np.rint(counts)):
        raise MeasureError("a count is not a whole number")
    return int(np.max(np.abs(counts - ratio)))


# ---- phase-step correction -----------------------------------------------------

def correction_ratio(measured, predicted, least=1e-6):
    """Least-squares scale from the predicted control-voltage changes to the measured ones.

    Both are changes since the step, sampled at the same moments; a single
    pair gives plainly measured / predicted, sign kept. A prediction whose
    largest change is under least (in volts) can't be compared and raises
    MeasureError.
    """
    measured = np.atleast_1d(np.asarray(measured, dtype=float))
    predicted = np.atleast_1d(np.asarray(predicted, dtype=float))
    if measured.ndim != 1 or measured.shape != predicted.shape:
        raise MeasureError(f"measured and predicted changes differ in shape: {measured.shape} and {predicted.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a control-voltage change is not a finite number")
    if np.max(np.abs(predicted)) < least:
        raise MeasureError(f"predicted change {np.max(np.abs(predicted)):.3e} V is too small to compare")
    return float(np.dot(measured, predicted) / np.dot(predicted, predicted))


# ---- detector balance -----------------------------------------------------------

def zero_crossing(x, y):
    """x where a straight line fitted to (x, y) crosses zero; y must change sign inside x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a zero crossing needs two or more points, one y for each x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the points hold a NaN or an infinity")
    if not (np.min(y) < 0 < np.max(y)):
        raise MeasureError(f"y does not change sign between x = {np.min(x):.4g} and {np.max(x):.4g}")
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise MeasureError("the fitted line is flat")
    return float(-intercept / slope)


# ---- supply power --------------------------------------------------------------

def average_power(time, current, voltage, start=None, stop=None):
    """Mean of voltage times current over [start, stop] by the trapezoid rule.

    current is the current the supply delivers into the circuit.
    """
    time, current = check_waveform(time, current)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4e}..{stop:.4e} s lies outside the record "
                           f"{time[0]:.4e}..{time[-1]:.4e} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    value = np.interp(grid, time, current)
    charge = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(grid))
    return float(voltage) * charge / (stop - start)


def supply_power(time, branches, vdd, start, stop):
    """Total power and each supply's delivered current over [start, stop].

    branches holds ngspice branch currents of the supply sources, which flow
    into the positive terminal and so read negative while the source delivers.
    """
    if not branches:
        raise MeasureError("no supply current to average")
    currents = {name: -average_power(time, current, 1.0, start, stop) for name, current in branches.items()}
    return float(vdd) * sum(currents.values()), currents
