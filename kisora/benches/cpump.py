# ----------------------------------------------------------------------------
# cpump.py  Pump currents, mismatch, idle buffer and preset bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.benches import pump_deck
from kisora.measure import MeasureError, crossings
from kisora.pump import excursion, filter_values, turn_on, window_mean, worst_mismatch

CONTROL      = np.round(np.arange(0.4, 1.401, 0.1), 2)
NOMINAL      = 0.9

# codes 0 and 7 at the window's ends and middle
EDGE_CODES   = (0, 7)
EDGE_CONTROL = (0.4, 0.9, 1.4)

# ---- sequence (s) ------------------------------------------------------------------
# Two aligned cycles leave the detector idle. A lone ref edge then holds up
# high for 20 ns until a div edge ends it, and a second lone div edge holds
# dn high for 20 ns in the same way. The currents are averaged over the last
# 7 ns of each pulse, after the idle node and the bias have settled.
REF_RISES  = (2e-9, 10e-9, 18e-9, 70e-9)
DIV_RISES  = (2e-9, 10e-9, 38e-9, 50e-9)
STOP       = 78e-9
IDLE       = (13e-9, 17.5e-9)
POWER      = (9.5e-9, 17.5e-9)
UP         = (31e-9, 38e-9)
DOWN       = (63e-9, 70e-9)
UP_PULSE   = (18e-9, 38e-9)
DOWN_PULSE = (50e-9, 70e-9)
FREQS      = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# ---- preset: up held high, vctrl from 0 V ---------------------------------------------
PRESET_STOP = 2.2e-6
PRESET_AT   = (1e-6, 2e-6)


def code_alters(code, vdd):
    return [f"alter v{pin} dc = {bit * vdd:g}" for pin, bit in pump_deck.bits("icp", code, 3).items()]


def control_block(points, vdd):
    lines = ["save vhold#branch vpfd#branch vcp#branch vctrl xcp.idle up dn vfilter#branch"]
    for index, (code, level) in enumerate(points):
        lines += code_alters(code, vdd)
        lines += [f"alter vhold dc = {level:g}",
                  f"tran 2p {STOP:.3e} 0 50p",
                  "let into = i(vhold)",
                  "let supply = -(i(vpfd) + i(vcp))",
                  f"wrdata cpump{index}.txt into supply v(vctrl) v(xcp.idle) v(up) v(dn)"]
    lines += [f"ac dec 1 {FREQS[0]:g} {FREQS[-1]:g}",
              "let yr = real(-i(vfilter))",
              "let yi = imag(-i(vfilter))",
              "wrdata filter.txt yr yi"]
    return "\n".join(lines)


def request_edge(time, value, level, after):
    found = crossings(time, value, level, "rise")
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no request rises after {after:.4g} s")
    return float(found[0])


def pulse_figures(data, vdd):
    """Currents, idle offset and excursions, and pump turn-on of one transient."""
    time = data["time"]
    idle, vctrl = data["v(xcp.idle)"], data["v(vctrl)"]
    figures = {
        "source":     window_mean(time, data["into"], *UP),
        "sink":       -window_mean(time, data["into"], *DOWN),
        "offset":     window_mean(time, idle - vctrl, *IDLE),
        "up_swing":   excursion(time, idle, vctrl, *UP_PULSE),
        "down_swing": excursion(time, idle, vctrl, *DOWN_PULSE),
        "supply":     window_mean(time, data["supply"], *POWER),
    }
    up_edge = request_edge(time, data["v(up)"], vdd / 2, UP_PULSE[0] - 1e-9)
    down_edge = request_edge(time, data["v(dn)"], vdd / 2, DOWN_PULSE[0] - 1e-9)
    figures["up_turn_on"] = turn_on(time, data["into"], up_edge, figures["source"])
    figures["down_turn_on"] = turn_on(time, data["into"], down_edge, -figures["sink"])
    return figures


def pulse_deck(info, points, vco_load, title="Kisora pump bench"):
    text = pump_deck.body(info, REF_RISES, DIV_RISES, STOP, hold=points[0][1], code=points[0][0],
                          vco_load=vco_load)
    text += "\nVfilter filter 0 dc 0 ac 1\nxfilter filter 0 0 lpf"
    return pump_deck.deck(info, title, text, control_block(points, info["vdd"]))


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def measure(folder, vdd, points):
    runs = [pulse_figures(spice.read_wrdata(folder / f"cpump{index}.txt"), vdd) for index in range(len(points))]
    figures = {}
    main = [run for (code, _), run in zip(points, runs) if code == pump_deck.ICP_CODE]
    nominal = [run for (code, level), run in zip(points, runs)
               if code == pump_deck.ICP_CODE and np.isclose(level, NOMINAL)]
    if len(main) != len(CONTROL) or len(nominal) != 1:
        raise MeasureError(f"the sweep misses code {pump_deck.ICP_CODE} points or {NOMINAL} V")
    figures["mismatch_pct"] = abs(worst_mismatch([run["source"] for run in main], [run["sink"] for run in main]))
    figures["offset_mv"] = 1e3 * abs(worst([run["offset"] for run in main]))
    figures["up_swing_mv"] = 1e3 * abs(worst([run["up_swing"] for run in main]))
    figures["down_swing_mv"] = 1e3 * abs(worst([run["down_swing"] for run in main]))
    figures["swing_mv"] = max(figures["up_swing_mv"], figures["down_swing_mv"])
    icp = (nominal[0]["source"] + nominal[0]["sink"]) / 2
    figures["icp_ua"] = 1e6 * icp
    figures["icp_min_ua"] = 1e6 * min(min(run["source"], run["sink"]) for run in main)
    figures["power_mw"] = 1e3 * vdd * nominal[0]["supply"]
    figures["turn_on_ps"] = 1e12 * max(nominal[0]["up_turn_on"], nominal[0]["down_turn_on"])

    for code in EDGE_CODES:
        chosen = [run for (point_code, _), run in zip(points, runs) if point_code == code]
        if len(chosen) != len(EDGE_CONTROL):
            raise MeasureError(f"the sweep misses code {code} points")
        figures[f"mismatch_code{code}_pct"] = abs(worst_mismatch([run["source"] for run in chosen],
                                                                 [run["sink"] for run in chosen]))
        figures[f"swing_code{code}_mv"] = 1e3 * max(abs(worst([run["up_swing"] for run in chosen])),
                                                    abs(worst([run["down_swing"] for run in chosen])))
        middle = [run for (point_code, level), run in zip(points, runs)
                  if point_code == code and np.isclose(level, NOMINAL)][0]
        figures[f"icp_code{code}_ua"] = 1e6 * (middle["source"] + middle["sink"]) / 2

    ac = spice.read_wrdata(folder / "filter.txt")
    r1, c1, c2 = filter_values(ac["frequency"], ac["yr"] + 1j * ac["yi"])
    figures.update(r1_kohm=1e-3 * r1, c1_pf=1e12 * c1, c2_pf=1e12 * c2, icp_r1_v=icp * r1)
    return figures


def preset_run(info, vco_load):
    text = pump_deck.body(info, (2e-9, 10e-9), (), PRESET_STOP, preset=1, vco_load=vco_load)
    text += "\n.ic v(vctrl)=0 v(xlpf.zero)=0"
    control = f"save vctrl up\ntran 10p {PRESET_STOP:.3e} 0 1n\nwrdata preset.txt v(vctrl) v(up)"
    spice.run(pump_deck.deck(info, "Kisora pump preset", text, control), info["folder"], "preset", minutes=4)
    data = spice.read_wrdata(info["folder"] / "preset.txt")
    if window_mean(data["time"], data["v(up)"], 0.1e-6, PRESET_STOP) < 0.9 * info["vdd"]:
        raise MeasureError("up was not held high during the preset run")
    return [float(np.interp(at, data["time"], data["v(vctrl)"])) - info["vdd"] / 2 for at in PRESET_AT]


def sweep_points():
    points = [(pump_deck.ICP_CODE, float(level)) for level in CONTROL]
    points += [(code, level) for code in EDGE_CODES for level in EDGE_CONTROL]
    return points


def main():
    info = spice.corner()
    points = sweep_points()
    try:
        load = (pump_deck.LOAD_BAND, pump_deck.tank_common_mode(info))
        spice.run(pulse_deck(info, points, load), info["folder"], "cpump", minutes=10)
        figures = measure(info["folder"], info["vdd"], points)
        early, late = preset_run(info, load)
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
