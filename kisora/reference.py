# ----------------------------------------------------------------------------
# reference.py  Measurements of the reference path and counters
# ----------------------------------------------------------------------------

import numpy as np

from kisora.measure import MeasureError, check_waveform, crossings


# ---- stimuli ------------------------------------------------------------------

def clock_pwl(edges, high, rise, start_level=0.0):
    """PWL points for a clock that toggles at the given times with linear edges.

    edges holds the start time of every transition in order; the first one
    leaves start_level.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size and np.any(np.diff(edges) <= rise):
        raise MeasureError("clock edges closer than one edge time")
    level = start_level
    points = [(0.0, level)]
    for time in edges:
        points.append((time, level))
        level = high - level
        points.append((time + rise, level))
    return points


def pwl_text(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


# ---- pulses and levels ----------------------------------------------------------

def pulses(time, value, level, start=None, stop=None):
    """Widths of every whole high or low pulse that starts and ends inside [start, stop].

    A pulse runs from one crossing of level to the next.
    """
    edges = crossings(time, value, level, "both")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return np.diff(edges)


def shortest_pulse(time, value, level, start, stop):
    """Shortest whole pulse inside [start, stop]; fails when fewer than two pulses lie there."""
    widths = pulses(time, value, level, start, stop)
    if widths.size < 2:
        raise MeasureError(f"fewer than two pulses between {start:g} and {stop:g}")
    return float(widths.min())


def runt_pulses(time, value, level, shortest, start, stop):
    """Whole high or low pulses inside [start, stop] narrower than shortest."""
    if shortest <= 0:
        raise MeasureError("the shortest allowed pulse must be positive")
    widths = pulses(time, value, level, start, stop)
    return int(np.count_nonzero(widths < shortest))


def rail_excursion(time, value, vdd, start, stop):
    """Largest distance from the rail that the signal holds in [start, stop], as a share of vdd.

    The rail is the one nearer the signal's median inside the window.
    """
    time, value = check_waveform(time, value)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    window = value[inside]
    rail = vdd if np.median(window) > vdd / 2 else 0.0
    return float(np.max(np.abs(window - rail)) / vdd)


# ---- edge following ---------------------------------------------------------------

def unmatched_edges(cause, effect, latency, start, stop):
    """Edges that break a one-to-one pairing of effect with cause.

    Every effect edge inside [start, stop] must come within latency after a
    cause edge, and every cause edge inside [start, stop - latency] must be
    followed by exactly one effect edge within latency. The count of edges
    that fail either way is returned.
    """
    cause = np.sort(np.asarray(cause, dtype=float))
    effect = np.sort(np.asarray(effect, dtype=float))
    if latency <= 0 or stop <= start:
        raise MeasureError("latency and window must be positive")
    errors = 0
    for edge in effect[(effect >= start) & (effect <= stop)]:
        before = cause[(cause <= edge) & (cause >= edge - latency)]
        if before.size != 1:
            errors += 1
    for edge in cause[(cause >= start) & (cause <= stop - latency)]:
        after = effect[(effect >= edge) & (effect <= edge + latency)]
        if after.size != 1:
            errors += 1
    return errors


def followed_input(causes, effect, latency, start, stop, least=8):
    """Index of the clock in causes whose edges the effect's edges follow, or -1.

    An effect edge inside [start, stop] counts for a clock when exactly one
    edge of that clock lies within latency before it. The clock with the most
    such edges wins. A winner with fewer than least such edges (a stopped or
    garbled output) or a tie gives -1.
    """
    if len(causes) < 2:
        raise MeasureError("at least two candidate clocks are needed")
    if latency <= 0 or stop <= start:
        raise MeasureError("latency and window must be positive")
    effect = np.sort(np.asarray(effect, dtype=float))
    effect = effect[(effect >= start) & (effect <= stop)]
    scores = []
    for cause in causes:
        cause = np.sort(np.asarray(cause, dtype=float))
        scores.append(sum(int(np.count_nonzero((cause <= edge) & (cause >= edge - latency)) == 1)
                          for edge in effect))
    best = int(np.argmax(scores))
    if scores[best] < least or scores.count(scores[best]) > 1:
        return -1
    return best


def first_following(cause, effect, latency):
    """First effect edge that comes within latency after a cause edge; fails when none does."""
    if latency <= 0:
        raise MeasureError("latency must be positive")
    cause = np.sort(np.asarray(cause, dtype=float))
    for edge in np.sort(np.asarray(effect, dtype=float)):
        if np.any((cause <= edge) & (cause >= edge - latency)):
            return float(edge)
    raise MeasureError("no effect edge follows a cause edge")


def cycles_between(start, end, clock_edges):
    """Clock periods from start to end, counted in whole rising edges plus the fraction left.

    The fraction is taken from the local period, so an irregular clock is
    counted by its own edges.
    """
    edges = np.sort(np.asarray(clock_edges, dtype=float))
    if end < start:
        raise MeasureError("end comes before start")
    before = edges[edges <= start]
    after = edges[edges >= end]
    if before.size == 0 or after.size == 0:
        raise MeasureError("the clock does not span the interval")
    inside = edges[(edges > start) & (edges < end)]
    marks = np.concatenate(([before[-1]], inside, [after[0]]))
    count = 0.0
    for left, right in zip(marks[:-1], marks[1:]):
        low, high = max(left, start), min(right, end)
        count += (high - low) / (right - left)
    return count


def first_crossing(time, value, level, edge, after):
    """First crossing of level on the given edge after a time; fails when none is found."""
    found = crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")
    return float(found[0])


def last_crossing(time, value, level, edge, before):
    found = crossings(time, value, level, edge)
    found = found[found < before]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} before {before:g}")
    return float(found[-1])


# ---- counter readout ---------------------------------------------------------------

def read_count(levels, vdd, margin=0.2):
    """Integer read from bit voltages (LSB first) and the worst error a bit could add.

    A bit within margin x vdd of a rail reads as that rail. A bit between
    those bands is undefined: it is read as 0 and its weight is returned as
    the uncertainty, so an undefined bit is never taken as right.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError("no bit levels")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a bit level is NaN or infinite")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    value, doubt = 0, 0
    for bit, level in enumerate(levels):
        if level >= (1 - margin) * vdd:
            value += 1 << bit
        elif level > margin * vdd:
            doubt += 1 << bit
    return value, doubt


def count_error(levels, vdd, expected):
    """Largest departure of the read count from expected, undefined bits taken at their worst."""
    value, doubt = read_count(levels, vdd)
    return max(abs(value - expected), abs(value + doubt - expected))


def sample(time, value, at):
    """Value at a time by linear interpolation; fails outside the waveform."""
    time, value = check_waveform(time, value)
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} lies outside the waveform")
    return float(np.interp(at, time, value))


# ---- supply power -----------------------------------------------------------------------

def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop].

    current is the source's branch current, negative while it delivers power.
    """
    time, current = check_waveform(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    span = time[inside][-1] - time[inside][0]
    return float(-vdd * np.trapezoid(current[inside], time[inside]) / span)
