# ----------------------------------------------------------------------------
# pfd.py  Reset pulse, alignment and slip bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.benches import pump_deck
from kisora.measure import MeasureError, crossings
from kisora.pump import nearest_skew, pulses

# ---- stimulus ---------------------------------------------------------------------
# Cycle 14 stays aligned between the late and early groups, since a jump of
# 4 ns in one cycle would overlap the divided clock's PWL points.
PERIOD  = pump_deck.PERIOD
FIRST   = 2e-9
OFFSET  = 2e-9
CYCLES  = 18
MISSING = 6
ALIGNED = (range(2, 6), range(8, 10))
LAGGING = range(10, 14)
LEADING = range(15, 18)
SETTLED = 1


def stimulus():
    ref = [FIRST + cycle * PERIOD for cycle in range(CYCLES)]
    div = []
    for cycle, edge in enumerate(ref):
        if cycle == MISSING:
            continue
        if cycle in LAGGING:
            edge += OFFSET
        elif cycle in LEADING:
            edge -= OFFSET
        div.append(edge)
    return ref, div


def cycle_window(cycles):
    return FIRST + cycles.start * PERIOD - 3 * PERIOD / 8, FIRST + cycles.stop * PERIOD - 3 * PERIOD / 8


def measure(data, vdd):
    time, half = data["time"], vdd / 2
    widths, skews = [], []
    for cycles in ALIGNED:
        start, stop = cycle_window(cycles)
        up_rise, up_width = pulses(time, data["v(up)"], half, start, stop)
        dn_rise, dn_width = pulses(time, data["v(dn)"], half, start, stop)
        if up_rise.size != len(cycles) or dn_rise.size != len(cycles):
            raise MeasureError(f"{up_rise.size} up and {dn_rise.size} dn pulses in {len(cycles)} aligned cycles")
        widths += list(up_width) + list(dn_width)
        skews += [nearest_skew(up_rise, dn_rise), nearest_skew(up_rise + up_width, dn_rise + dn_width)]

    complement = []
    for true, comp in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            first = crossings(time, data[true], half, edge)
            second = crossings(time, data[comp], half, other)
            first = first[first > FIRST + SETTLED * PERIOD]
            complement.append(nearest_skew(first, second))

    def mean_width(node, cycles):
        start, stop = cycle_window(cycles)
        _, width = pulses(time, data[node], half, start, stop)
        if width.size != len(cycles):
            raise MeasureError(f"{width.size} pulses on {node} in {len(cycles)} cycles")
        return float(np.mean(width))

    lag = mean_width("v(up)", LAGGING) - mean_width("v(dn)", LAGGING)
    lead = mean_width("v(dn)", LEADING) - mean_width("v(up)", LEADING)

    slip_rise, slip_width = pulses(time, data["v(slip)"], half, FIRST + SETTLED * PERIOD, time[-1])
    miss_start = FIRST + MISSING * PERIOD
    miss_stop = miss_start + 2 * PERIOD
    seen = (slip_rise >= miss_start) & (slip_rise < miss_stop)
    return {
        "reset_min_ps":  1e12 * min(widths),
        "reset_max_ps":  1e12 * max(widths),
        "updn_skew_ps":  1e12 * max(skews),
        "comp_skew_ps":  1e12 * max(complement),
        "lag_ps":        1e12 * lag,
        "lead_ps":       1e12 * lead,
        "slip_events":   int(np.count_nonzero(seen)),
        "slip_width_ns": 1e9 * float(slip_width[seen][0]) if seen.any() else 0.0,
        "slip_false":    int(np.count_nonzero(~seen)),
    }


def main():
    info = spice.corner()
    ref, div = stimulus()
    stop = FIRST + CYCLES * PERIOD
    text = pump_deck.body(info, ref, div, stop, hold=info["vdd"] / 2)
    control = (f"tran 2p {stop:.4e} 0 5p\n"
               "wrdata pfd.txt v(up) v(upb) v(dn) v(dnb) v(slip) v(ref) v(div)")
    try:
        spice.run(pump_deck.deck(info, "Kisora PFD bench", text, control), info["folder"], "pfd", minutes=5)
        figures = measure(spice.read_wrdata(info["folder"] / "pfd.txt"), info["vdd"])
    except (spice.SimulationError, MeasureError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
