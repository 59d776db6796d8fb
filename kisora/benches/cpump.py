# ----------------------------------------------------------------------------
# cpump.py  Pump currents, mismatch and buffer offset bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.benches import pump_deck
from kisora.measure import MeasureError
from kisora.pump import crossover, filter_values, window_mean, worst_mismatch

CONTROL = np.round(np.arange(0.4, 1.401, 0.1), 2)
NOMINAL = 0.9
KVCO    = 120e6
RATIO   = 32

# ---- sequence (s) ------------------------------------------------------------------
# Two aligned cycles leave the detector idle. A lone ref edge then holds up
# high until the idle node and the bias have settled, and a div edge ends it.
# A second lone div edge holds dn high in the same way.
REF_RISES = (2e-9, 10e-9, 18e-9, 106e-9)
DIV_RISES = (2e-9, 10e-9, 58e-9, 66e-9)
STOP      = 110e-9
IDLE      = (13e-9, 17.5e-9)
POWER     = (9.5e-9, 17.5e-9)
UP        = (50e-9, 57e-9)
DOWN      = (98e-9, 105e-9)
FREQS     = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# ---- preset: up held high, vctrl from 0 V ---------------------------------------------
PRESET_STOP = 2.2e-6
PRESET_AT   = (1e-6, 2e-6)


def control_block():
    lines = []
    for index, level in enumerate(CONTROL):
        lines += [f"alter vhold dc = {level:g}",
                  f"tran 2p {STOP:.3e} 0 50p",
                  "let into = i(vhold)",
                  "let supply = -(i(vpfd) + i(vcp))",
                  f"wrdata cpump{index}.txt into supply v(vctrl) v(xcp.idle)"]
    lines += [f"ac dec 1 {FREQS[0]:g} {FREQS[-1]:g}",
              "let yr = real(-i(vfilter))",
              "let yi = imag(-i(vfilter))",
              "wrdata filter.txt yr yi"]
    return "\n".join(lines)


def measure(folder, vdd):
    up, down, offsets = [], [], []
    power = None
    for index, level in enumerate(CONTROL):
        data = spice.read_wrdata(folder / f"cpump{index}.txt")
        time = data["time"]
        source = window_mean(time, data["into"], *UP)
        sink = -window_mean(time, data["into"], *DOWN)
        up.append(source)
        down.append(sink)
        offsets.append(window_mean(time, data["v(xcp.idle)"] - data["v(vctrl)"], *IDLE))
        if np.isclose(level, NOMINAL):
            power = vdd * window_mean(time, data["supply"], *POWER)
            icp = (source + sink) / 2
    if power is None:
        raise MeasureError(f"the sweep misses {NOMINAL} V")

    ac = spice.read_wrdata(folder / "filter.txt")
    r1, c1, c2 = filter_values(ac["frequency"], ac["yr"] + 1j * ac["yi"])
    unity, margin = crossover(icp, KVCO, RATIO, r1, c1, c2)
    return {
        "mismatch_pct":  abs(worst_mismatch(up, down)),
        "offset_mv":     1e3 * float(np.max(np.abs(offsets))),
        "icp_ua":        1e6 * icp,
        "icp_min_ua":    1e6 * min(up + down),
        "r1_kohm":       1e-3 * r1,
        "c1_pf":         1e12 * c1,
        "c2_pf":         1e12 * c2,
        "icp_r1_v":      icp * r1,
        "crossover_mhz": 1e-6 * unity,
        "margin_deg":    margin,
        "power_mw":      1e3 * power,
    }


def preset_run(info):
    text = pump_deck.body(info, (2e-9, 10e-9), (), PRESET_STOP, preset=1)
    text += "\n.ic v(vctrl)=0 v(xlpf.zero)=0"
    control = f"tran 10p {PRESET_STOP:.3e} 0 1n\nwrdata preset.txt v(vctrl) v(up)"
    spice.run(pump_deck.deck(info, "Kisora pump preset", text, control), info["folder"], "preset", minutes=4)
    data = spice.read_wrdata(info["folder"] / "preset.txt")
    if window_mean(data["time"], data["v(up)"], 0.1e-6, PRESET_STOP) < 0.9 * info["vdd"]:
        raise MeasureError("up was not held high during the preset run")
    return [float(np.interp(at, data["time"], data["v(vctrl)"])) - info["vdd"] / 2 for at in PRESET_AT]


def main():
    info = spice.corner()
    text = pump_deck.body(info, REF_RISES, DIV_RISES, STOP, hold=CONTROL[0])
    text += "\nVfilter filter 0 dc 0 ac 1\nxfilter filter 0 lpf"
    try:
        spice.run(pump_deck.deck(info, "Kisora pump bench", text, control_block()), info["folder"], "cpump", minutes=8)
        figures = measure(info["folder"], info["vdd"])
        early, late = preset_run(info)
        figures["preset_1us_mv"] = 1e3 * abs(early)
        figures["preset_2us_mv"] = 1e3 * abs(late)
    except (spice.SimulationError, MeasureError) as error:
        print(f"cpump: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
