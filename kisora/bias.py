# ----------------------------------------------------------------------------
# bias.py  Measurements for the bias, detector and buffer benches
# ----------------------------------------------------------------------------

import numpy as np

from kisora.measure import MeasureError, check_waveform, crossings


# ---- start-up ------------------------------------------------------------------

def settled(time, value, target, after, tolerance=0.03):
    """True when every sample from time `after` on lies within tolerance x target of target."""
    time, value = check_waveform(time, value)
    if not np.isfinite(target) or target == 0:
        raise MeasureError(f"target {target!r} is not a usable level")
    window = time >= after
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"fewer than three samples after {after:g} s")
    error = np.abs(value[window] - target) / abs(target)
    return bool(np.all(error <= tolerance))


# ---- detector trip -------------------------------------------------------------

def trip_level(levels, flags):
    """Input level where the flag sets, from flags read at stepped levels.

    The flag must be set at every level below the trip and clear at every
    level above it, whatever order the levels were applied in. The result is
    the midpoint between the lowest clear level and the highest set level.
    """
    levels = np.asarray(levels, dtype=float)
    flags = np.asarray(flags)
    if levels.ndim != 1 or levels.shape != flags.shape or levels.size < 2:
        raise MeasureError("levels and flags must be two equal lists of at least two")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level is not finite")
    if flags.dtype != bool:
        raise MeasureError("flags must be booleans")
    order = np.argsort(levels)
    levels, flags = levels[order], flags[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("a level is repeated")
    if flags.all() or not flags.any():
        raise MeasureError("the flag never changes over the stepped levels")
    highest_set = levels[flags].max()
    lowest_clear = levels[~flags].min()
    if highest_set > lowest_clear:
        raise MeasureError("the flag is set above a level where it is clear; the detector chatters")
    return 0.5 * (highest_set + lowest_clear)


def sample(time, value, at):
    """Values of a waveform at the given times, linearly interpolated."""
    time, value = check_waveform(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(at, time, value)


# ---- differential swing --------------------------------------------------------

def swing(time, positive, negative, start=None, least=3):
    """Least peak-to-peak value of positive - negative over whole cycles after start.

    Cycles run between rising zero crossings of the difference.
    """
    time, positive = check_waveform(time, positive)
    _, negative = check_waveform(time, negative)
    difference = positive - negative
    edges = crossings(time, difference, 0.0, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} rising zero crossings; the output does not toggle")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        window = (time >= begin) & (time <= end)
        if np.count_nonzero(window) < 4:
            raise MeasureError("fewer than four samples in a cycle")
        cycle = difference[window]
        swings.append(cycle.max() - cycle.min())
    return float(min(swings))
