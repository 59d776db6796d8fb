# ----------------------------------------------------------------------------
# measure.py  Waveform measurements for the benches
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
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
    time, value = _check(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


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
