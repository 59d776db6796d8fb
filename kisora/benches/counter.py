# ----------------------------------------------------------------------------
# counter.py  Band counter window and hold bench
# ----------------------------------------------------------------------------

import math
import sys

from kisora import spice
from kisora import reference
from kisora.benches.refpath import EDGE, SOURCE_OHM, STOP_STEP, deck, level, source, transitions
from kisora.measure import MeasureError

# ---- stimulus plan (s) --------------------------------------------------------
PERIOD_FD  = 1 / 71.875e6          # fdiv2 with the VCO at 4.6 GHz
LOGIC      = 1 / 61.44e6           # slowest clk_logic
PHASE      = 2e-9
CLEAR      = 30e-9
WINDOWS    = (128, 256)
RUN_ON     = 200e-9                # fdiv2 keeps running this long after en falls, then stops
HOLD       = 10e-6
BITS       = 9


def plan():
    """fdiv2 edges, the windows as (count, clear, en rise, en fall), and the end time.

    en rises a quarter period before the first counted rising edge and falls
    a quarter period after the last, so exactly count edges fall inside.
    """
    edges, windows = [], []
    start = 0.0
    for count in WINDOWS:
        first = start + PHASE + math.ceil((CLEAR + 10e-9) / PERIOD_FD) * PERIOD_FD
        rise = first - PERIOD_FD / 4
        fall = first + (count - 1) * PERIOD_FD + PERIOD_FD / 4
        edges += transitions(PERIOD_FD, start, fall + RUN_ON, 0, 0, PHASE)
        windows.append((count, start, rise, fall))
        start = fall + HOLD + 20e-9
    return edges, windows, start


def counter_deck(info):
    vdd = info["vdd"]
    edges, windows, end = plan()
    en, clr = [(0, 0)], [(0, 1)]
    for _, clear, rise, fall in windows:
        clr += [(clear, 1), (clear + CLEAR, 0)] if clear else [(CLEAR, 0)]
        en += [(rise, 1), (fall, 0)]
    body = "\n".join([
        source("fd", "clk", reference.clock_pwl(edges, vdd, EDGE)),
        level("en", "en", vdd, en),
        level("clr", "clr", vdd, clr),
        "Xcount clk en clr " + " ".join(f"count{bit}" for bit in range(BITS)) + " vdd 0 band_counter",
        "* loads: logic inputs and wire",
    ] + [f"Cin{bit} count{bit} 0 5f" for bit in range(BITS)])
    vectors = [f"v(count{bit})" for bit in range(BITS)]
    return deck(info, body, end, STOP_STEP, vectors, "counter")


def errors(wave, vdd):
    _, windows, _ = plan()
    worst = {}
    for count, _, _, fall in windows:
        for name, delay in (("read", 2 * LOGIC), ("hold", HOLD)):
            levels = [reference.sample(wave["time"], wave[f"v(count{bit})"], fall + delay)
                      for bit in range(BITS)]
            worst[f"{name}{count}"] = reference.count_error(levels, vdd, count)
    return worst


def power(wave, vdd):
    """Mean supply power while the 256 window counts."""
    _, windows, _ = plan()
    _, _, rise, fall = windows[-1]
    return reference.mean_power(wave["time"], wave["i(Vdd)"], vdd, rise, fall)


def main():
    info = spice.corner()
    folder = info["folder"]
    try:
        spice.run(counter_deck(info), folder, "counter", minutes=6)
        wave = spice.read_wrdata(folder / "counter.txt")
        worst = errors(wave, info["vdd"])
        watts = power(wave, info["vdd"])
    except (spice.SimulationError, MeasureError) as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    for name, value in worst.items():
        print(f"error_{name} = {value}")
    print(f"count_error = {max(worst.values())}")
    print(f"power_uw = {watts * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
