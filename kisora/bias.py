# ----------------------------------------------------------------------------
# bias.py  Measurements for the bias, detector and buffer benches
# ----------------------------------------------------------------------------

import re

import numpy as np

from kisora.measure import MeasureError, check_waveform, crossings


# ---- device sizes from a netlist -------------------------------------------------

def instance_size(netlist, cell, instance):
    """W and L in um of one instance in a subcircuit of a SPICE netlist's text.

    Names compare without case. The subcircuit must appear once and hold the
    instance once, with one positive number each for W and L.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise MeasureError(f"subcircuit {cell} appears {len(starts)} times in the netlist")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            break
        body.append(line)
    else:
        raise MeasureError(f"subcircuit {cell} has no .ends")

    found = [line for line in body if re.match(rf"(?i)\s*{re.escape(instance)}\s", line)]
    if len(found) != 1:
        raise MeasureError(f"{cell} holds {len(found)} instances named {instance}")
    size = {}
    for key in ("w", "l"):
        values = re.findall(rf"(?i)\s{key}\s*=\s*(\S+)", found[0])
        if len(values) != 1:
            raise MeasureError(f"{cell}.{instance} has {len(values)} values of {key.upper()}")
        try:
            size[key] = float(values[0])
        except ValueError:
            raise MeasureError(f"{cell}.{instance}: {key.upper()}={values[0]} is not a number") from None
        if not np.isfinite(size[key]) or size[key] <= 0:
            raise MeasureError(f"{cell}.{instance}: {key.upper()}={values[0]} is not a size")
    return size["w"], size["l"]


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
