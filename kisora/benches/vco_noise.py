# ----------------------------------------------------------------------------
# vco_noise.py  VCO phase-noise estimate at the lock band
# ----------------------------------------------------------------------------

import re
import sys
import tomllib

import numpy as np

from kisora import loop, measure, phase_noise, spice, trim
from kisora import vco as tank
from kisora.benches.model import bits, code_sources, instance, subckt_ports
from kisora.benches.tail import SOURCES as TAIL_SOURCES
from kisora.measure import MeasureError

# ---- operating point ------------------------------------------------------------
TARGET        = 4.0e9
OFFSET        = 1e6
PRESET_VCTRL  = 0.9
LEVELS        = ["spice/coil.spice", "spice/vco.spice"]

# ---- band choice ----------------------------------------------------------------
COARSE_BANDS  = (0, 5, 10, 15)
TUNING_POINTS = (0.5, 0.8, 1.1, 1.4)
OSC_STEP      = 5e-12
OSC_SPAN      = 6.5e-9
OSC_SKIP      = 3e-9
START_KICK    = 0.025

# ---- frequency gains --------------------------------------------------------------
# Each slow node gets a small DC push in a run of its own, and the frequency
# is compared with the unpushed run over the same window, so the slow
# settling of the bias nodes after the start cancels.
GAIN_SPAN     = 24e-9
GAIN_WINDOW   = 5e-9
GATE_PUSH     = 30e-6      # A into each gate node, about 50 mV on its bias resistor
TAIL_PUSH     = 100e-6     # A out of the tail node, 2 % of the core current
SUPPLY_PUSH   = 0.02       # V on vdd
GATES         = ("gatea1", "gateb1", "gatea2", "gateb2")
GATE_PAIRS    = (("gatea1", "gateb1"), ("gatea2", "gateb2"))

# ---- kicks ---------------------------------------------------------------------------
KICKS         = 32
KICK_CYCLES   = 8
KICK_SETTLE   = 20e-9
KICK_CHARGE   = 20e-15     # C, about 1.7 % of the tank's charge swing
KICK_RAMP     = 1e-12
KICK_FLAT     = 4e-12
KICK_STEP     = 2.5e-12    # 100 points a cycle, for crossings good to a few fs
KICK_SKIP     = 5        # cycles of AM-to-PM after a kick, left out of the fit

# ---- device noise ------------------------------------------------------------------------
BIAS_POINTS   = 32
TAIL_NODE     = "xvco.xcore.tail"
GATE_EVERY    = 4
# The tail bench's groups, with the degeneration resistors joined to their
# devices. Every other core device on the held tail node, the pairs aside,
# must fall in a group, so a new device is not dropped unseen.
LINE_SOURCES  = [("tail", r"\.xcore\.x(mt|rt)\."), ("diode", r"\.xcore\.x(md|rd)\.")] + TAIL_SOURCES
PAIRS         = r"\.xcore\.xm[np][12]\."
TAIL_LINE     = tuple(dict.fromkeys(group for group, _ in TAIL_SOURCES))
TAIL_INPUT    = tuple(group for group in TAIL_LINE if group != "tail")

# ---- supply ------------------------------------------------------------------------------
# No regulator is built, so the supply's share is stated at the white input
# noise of a regulator's error pair at 0.2 mS a device (2 x 4kT (2/3) / gm,
# 10.5 nV/sqrt(Hz)), which reaches the output at unity feedback. Only the
# VCO's own supply moves in the push, as such a regulator would feed it, and
# the share is printed beside the VCO's own total.
SUPPLY_DENSITY = 10e-9     # V/sqrt(Hz) at 1 MHz
LIMITS         = "signoff/kisora.limits.toml"


class BenchError(MeasureError):
    pass


def progress(text):
    print(f"vco_noise: {text}", file=sys.stderr, flush=True)


# ---- decks ---------------------------------------------------------------------------

def vco_line():
    ports = subckt_ports((spice.ROOT / "spice" / "vco.spice").read_text(), "vco")
    nets = {"tankp": "tankp", "tankn": "tankn", "vctrl": "vctrl", "itail": "ib_tail", "vdd": "vddvco",
            "vss": "0", "tail_fast": "0"}
    nets.update({f"band{k}": f"band{k}" for k in range(4)})
    nets.update({f"tail{k}": f"tail{k}" for k in range(4)})
    return instance("xvco", "vco", ports, nets)


def body(band, tail, vctrl, extra=""):
    codes = {**bits("band", band, 4), **bits("tail", tail, 4)}
    return "\n".join([
        "vmain vdd 0 dc {vdd}",
        "vsupply vddvco 0 dc {vdd}",
        tank.stage_lines("tankp", "tankn"),
        vco_line(),
        f"vvctrl vctrl 0 dc {vctrl}",
        code_sources(codes),
        extra,
    ])


def start_lines():
    return "\n".join([f".ic v(tankp)={{vdd/2+{START_KICK}}} v(tankn)={{vdd/2-{START_KICK}}}",
                      tank.stage_start()])


def deck(info, title, text, control):
    lines = [title, spice.preamble(info, LEVELS), text, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- lock band ----------------------------------------------------------------------

def oscillator_points(info, folder, name, tail, points):
    control = []
    for index, (band, vctrl) in enumerate(points):
        codes = bits("band", band, 4)
        control += [f"alter vcode_{code} dc = {info['vdd'] * bit}" for code, bit in codes.items()]
        control += [f"alter vvctrl dc = {vctrl}", "save tankp tankn",
                    f"tran {OSC_STEP:g} {OSC_SPAN:g} 0 {OSC_STEP:g}",
                    "let tank = v(tankp) - v(tankn)", f"wrdata {name}_{index}.txt tank", "destroy all"]
    text = body(points[0][0], tail, points[0][1]) + "\n" + start_lines()
    spice.run(deck(info, f"* VCO points for the lock band ({name})", text, "\n".join(control)),
              folder, name, minutes=3)
    freq = []
    for index in range(len(points)):
        data = spice.read_wrdata(folder / f"{name}_{index}.txt")
        freq.append(measure.frequency(data["time"], data["tank"], 0.0, start=OSC_SKIP))
    return freq


def lock_band(info, folder, tail):
    """Band and control voltage for TARGET at the tail code, chosen as the loop bench does."""
    coarse = oscillator_points(info, folder, "coarse", tail, [(band, PRESET_VCTRL) for band in COARSE_BANDS])
    guess = min(max(loop.guess_band(COARSE_BANDS, coarse, TARGET), 1), 14)
    bands = (guess - 1, guess, guess + 1)
    points = [(band, v) for band in bands for v in TUNING_POINTS]
    freq = np.array(oscillator_points(info, folder, "tuning", tail, points)).reshape(len(bands), -1)
    candidates = {}
    for band, row in zip(bands, freq):
        try:
            vlock, kvco = loop.lock_point(loop.fit_tuning(TUNING_POINTS, row), TARGET)
        except MeasureError:
            continue
        candidates[band] = (abs(vlock - PRESET_VCTRL), vlock, kvco)
    if not candidates:
        raise BenchError(f"no band of {bands} reaches {TARGET / 1e9:.3f} GHz inside the control window")
    band = min(candidates, key=lambda b: candidates[b][0])
    return band, candidates[band][1], candidates[band][2]


# ---- frequency gains ------------------------------------------------------------------

def gain_runs(info):
    """(name, alter lines) of each run: the unpushed run first."""
    vdd = info["vdd"]
    clear = [f"alter i{gate} dc = 0" for gate in GATES] + ["alter itailpush dc = 0", f"alter vsupply dc = {vdd}"]
    runs = [("nominal", clear)]
    for index, pair in enumerate(GATE_PAIRS, 1):
        runs.append((f"gates{index}", clear + [f"alter i{gate} dc = {GATE_PUSH:g}" for gate in pair]))
    runs.append(("tail", clear + [f"alter itailpush dc = {TAIL_PUSH:g}"]))
    runs.append(("supply", clear + [f"alter vsupply dc = {vdd + SUPPLY_PUSH:g}"]))
    return runs


def measure_gains(info, folder, band, tail, vctrl):
    """Frequency and mean node voltages of every push run, over the same window."""
    pushes = "\n".join([f"i{gate} 0 xvco.xcaps.{gate} dc 0" for gate in GATES]
                       + [f"itailpush {TAIL_NODE} 0 dc 0"])
    nodes = " ".join(f"v(xvco.xcaps.{gate})" for gate in GATES)
    control = []
    for name, alters in gain_runs(info):
        control += alters + [
            f"save tankp tankn {TAIL_NODE} " + " ".join(f"xvco.xcaps.{gate}" for gate in GATES),
            f"tran {OSC_STEP:g} {GAIN_SPAN:g} {GAIN_SPAN - GAIN_WINDOW - 1e-9:g} {OSC_STEP:g}",
            "let tank = v(tankp) - v(tankn)",
            f"wrdata gain_{name}.txt tank v({TAIL_NODE}) {nodes}",
            "destroy all",
        ]
    text = body(band, tail, vctrl, pushes) + "\n" + start_lines()
    spice.run(deck(info, "* VCO frequency gains of the slow nodes", text, "\n".join(control)),
              folder, "gains", minutes=4)

    found = {}
    start = GAIN_SPAN - GAIN_WINDOW
    for name, _ in gain_runs(info):
        data = spice.read_wrdata(folder / f"gain_{name}.txt")
        keep = data["time"] >= start
        values = {"freq": measure.frequency(data["time"], data["tank"], 0.0, start=start),
                  "amplitude": tank.amplitude(data["time"], data["tank"], start),
                  "tail": float(np.mean(data[f"v({TAIL_NODE})"][keep]))}
        values.update({gate: float(np.mean(data[f"v(xvco.xcaps.{gate})"][keep])) for gate in GATES})
        found[name] = values
    return found


def frequency_gains(found):
    """Hz/V of each gate node and of the supply, Hz/A of the tail current, and the tail node's resistance.

    The tail node's slow sources are currents, so they are weighted by the
    push of the current drawn from the node, and no node impedance enters.
    """
    nominal = found["nominal"]
    gains = {}
    for index, pair in enumerate(GATE_PAIRS, 1):
        pushed = found[f"gates{index}"]
        moved = sum(pushed[gate] - nominal[gate] for gate in pair)
        if abs(moved) < 1e-3:
            raise BenchError(f"the push on {pair} moved them by {moved * 1e3:.3g} mV in all")
        for gate in pair:
            gains[gate] = phase_noise.gain(nominal["freq"], pushed["freq"], moved)
    gains["tail"] = phase_noise.gain(nominal["freq"], found["tail"]["freq"], TAIL_PUSH)
    gains["tail_ohm"] = (nominal["tail"] - found["tail"]["tail"]) / TAIL_PUSH
    gains["supply"] = phase_noise.gain(nominal["freq"], found["supply"]["freq"], SUPPLY_PUSH)
    return gains


# ---- kicks --------------------------------------------------------------------------

def kick_times(freq):
    period = 1 / freq
    return [KICK_SETTLE + (k * KICK_CYCLES + (k + 0.5) / KICKS) * period for k in range(KICKS)]


def kick_source(times, current):
    points = ["0 0"]
    for index, time in enumerate(times):
        level = current if index % 2 == 0 else -current
        edge = KICK_FLAT / 2
        points += [f"{time - edge - KICK_RAMP:.6e} 0", f"{time - edge:.6e} {level:.6e}",
                   f"{time + edge:.6e} {level:.6e}", f"{time + edge + KICK_RAMP:.6e} 0"]
    return "ikick tankn tankp pwl(" + " ".join(points) + ")"


def kick_charges():
    return KICK_CHARGE * (-1.0) ** np.arange(KICKS)


def run_kicks(info, folder, band, tail, vctrl, freq):
    times = kick_times(freq)
    current = KICK_CHARGE / (KICK_FLAT + KICK_RAMP)
    stop = times[-1] + (KICK_CYCLES + 2) / freq
    control = [f"save tankp tankn {TAIL_NODE}",
               f"tran {KICK_STEP:g} {stop:g} {KICK_SETTLE - 2e-9:g} {KICK_STEP:g}",
               "let tank = v(tankp) - v(tankn)",
               f"wrdata kicks.txt tank v(tankp) v(tankn) v({TAIL_NODE})"]
    text = body(band, tail, vctrl, kick_source(times, current)) + "\n" + start_lines()
    spice.run(deck(info, "* VCO charge kicks at 32 phases", text, "\n".join(control)), folder, "kicks", minutes=4)
    data = spice.read_wrdata(folder / "kicks.txt")
    edges = measure.crossings(data["time"], data["tank"], 0.0)
    steps, period = phase_noise.kick_steps(edges, times, skip=KICK_SKIP)
    phases = phase_noise.kick_phases(edges, times)
    sorted_phases, sensitivity = phase_noise.isf(phases, steps, kick_charges(), period)
    return data, edges, period, sorted_phases, sensitivity


def bias_points(data, edges, period):
    """Tank and tail node voltages at BIAS_POINTS equal phases of the last cycle before the first kick."""
    first = edges[edges < KICK_SETTLE][-2]
    moments = first + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    return tuple(np.interp(moments, data["time"], data[f"v({node})"]) for node in ("tankp", "tankn", TAIL_NODE))


# ---- device noise ------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values."""
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    text = path.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[-1])
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    if not names or not count or int(count.group(1)) != len(names):
        raise BenchError(f"{path.name}: unreadable header")
    words = values.split()
    if len(words) % (len(names) + 1):
        raise BenchError(f"{path.name}: {len(words)} values do not fit {len(names)} vectors")
    table = np.array(words, dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    return {name: table[:, column] for column, name in enumerate(names)}


def read_density(path):
    """The one density of a single-frequency wrdata file."""
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise BenchError(f"{path.name} does not hold one frequency and one density")
    value = float(rows[0][1])
    if not (np.isfinite(value) and value >= 0):
        raise BenchError(f"{path.name}: the density {value} is not a noise")
    return value


def device_noise(raw, component=None, row=0):
    """Noise of each device in a raw noise file: its total, or one of its components.

    ngspice joins a component to the device name with '_' or with '.', the
    latter for devices inside a kit subcircuit, so both are read.
    """
    if "frequency" not in raw or raw["frequency"].size <= row:
        raise BenchError(f"the noise run holds no frequency point {row}")
    found = {}
    for name in raw:
        if not name.startswith(("onoise_", "onoise.")):
            continue
        for join in ("_", "."):
            if name + join + "1overf" in raw:
                key = name if component is None else name + join + component
                found[name[len("onoise_"):]] = float(raw[key][row])
                break
    if not found:
        raise BenchError("the noise run lists no device")
    return found


def tank_group(device):
    parts = device.lower().split(".")
    where = parts[1:3] if len(parts) > 2 else parts[1:2]
    if where[:1] == ["xvco"] and len(where) > 1:
        return {"xcore": "core", "xcoil": "coil", "xcaps": "bank"}.get(where[1], "core")
    if where[:1] and where[0].startswith("xload"):
        return "loads"
    return "bias"


def tail_line_group(device):
    """The tail-line source a device belongs to, or None for the pairs, tank and loads."""
    return next((group for group, pattern in LINE_SOURCES if re.search(pattern, "." + device)), None)


def noise_control(points_p, points_n, freq):
    """Noise runs at every bias point: the tank at the offset and the carrier, and the gates.

    A two-point run leaves its integrated noise as the current plot, so the
    densities are written from noise1. The gate nodes see only their bias
    resistors and vctrl, and their density is the same at every bias point
    to four digits, so they are read at every GATE_EVERY-th point.
    """
    control = ["set filetype=ascii", "option sparse"]
    for k, (vp, vn) in enumerate(zip(points_p, points_n)):
        control += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}",
                    f"noise v(hd) vhp lin 2 {OFFSET:g} {freq:.6e} 1", "setplot noise1", f"write tank_{k}.raw",
                    "destroy all"]
        if k % GATE_EVERY == 0:
            for gate in GATES:
                control += [f"noise v(xvco.xcaps.{gate}) vhp lin 1 {OFFSET:g} {OFFSET:g} 1",
                            f"wrdata {gate}_{k}.txt onoise_spectrum", "destroy all"]
    return "\n".join(control)


def tail_control(points_p, points_n, points_tail):
    """Short-circuit noise current into the tail node at every bias point, the node held at its voltage."""
    control = ["set filetype=ascii", "option sparse"]
    for k, (vp, vn, vt) in enumerate(zip(points_p, points_n, points_tail)):
        control += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}", f"alter vtailhold dc = {vt:.6f}",
                    f"noise v(tailsense) vhp lin 1 {OFFSET:g} {OFFSET:g} 1", f"write tailline_{k}.raw",
                    "destroy all"]
    return "\n".join(control)


HELD_TANK = "\n".join(["vhp tankp 0 dc {vdd/2} ac 1", "vhn tankn 0 dc {vdd/2}",
                       "hhp hp 0 vhp 0.5", "hhd hd hp vhn -0.5"])


def run_noise(info, folder, band, tail, vctrl, points, freq):
    """Device noise at every bias point: the tank's differential current and the gates.

    The tank is held at each bias point by two sources, and hd reads half
    the difference of their currents (1 V per A), the current that a
    differential kick stands for.
    """
    points_p, points_n, _ = points
    spice.run(deck(info, "* VCO device noise at 32 bias points", body(band, tail, vctrl, HELD_TANK),
                   noise_control(points_p, points_n, freq)), folder, "noise", minutes=6)

    white = np.zeros(BIAS_POINTS)
    groups = {}
    flicker = {}
    gates = {gate: 0.0 for gate in GATES}
    for k in range(BIAS_POINTS):
        tank_raw = read_raw(folder / f"tank_{k}.raw")
        if not np.allclose(tank_raw.get("frequency", []), [OFFSET, freq], rtol=1e-6):
            raise BenchError(f"tank_{k}.raw does not hold the offset and the carrier")
        high = device_noise(tank_raw, row=1)
        for device, value in high.items():
            group = tank_group(device)
            groups.setdefault(group, np.zeros(BIAS_POINTS))[k] += value ** 2
            white[k] += value ** 2
        for device, value in device_noise(tank_raw, "1overf").items():
            flicker.setdefault(device, np.zeros(BIAS_POINTS))[k] = value
        if k % GATE_EVERY == 0:
            for gate in GATES:
                gates[gate] += read_density(folder / f"{gate}_{k}.txt") ** 2 * GATE_EVERY / BIAS_POINTS
    return {"white": white, "groups": groups, "flicker": flicker, "gates": gates}


def run_tail_line(info, folder, band, tail, vctrl, points):
    """Noise current of each tail-line source into the tail node, held at its voltage at each bias point.

    The tail node's slow sources act on the frequency through the tail
    current, whose push the gain runs measure in Hz/A, so each source is
    read as the current it drives into the node with the node's voltage held
    (1 V per A at tailsense). A .noise run of the frozen core's node voltage
    would see the 4-17 ohm that the pair in triode presents at the bias
    points, not the node's impedance in the running core.
    """
    held = "\n".join([HELD_TANK, f"vtailhold {TAIL_NODE} 0 dc 0.3", "htail tailsense 0 vtailhold 1"])
    spice.run(deck(info, "* VCO tail-node noise current at 32 bias points", body(band, tail, vctrl, held),
                   tail_control(*points)), folder, "tailline", minutes=4)
    return tail_line_densities(folder)


def tail_line_densities(folder):
    """Low-frequency noise current (A^2/Hz) of each tail-line source from the held tail-node runs.

    Each device's white part, its total less its flicker, is averaged in
    power over the bias points, and its flicker through its mean amplitude.
    """
    white = {group: np.zeros(BIAS_POINTS) for group in TAIL_LINE}
    slow = {}
    for k in range(BIAS_POINTS):
        raw = read_raw(folder / f"tailline_{k}.raw")
        if not np.allclose(raw.get("frequency", []), [OFFSET], rtol=1e-6):
            raise BenchError(f"tailline_{k}.raw does not hold the offset alone")
        totals = device_noise(raw)
        parts = device_noise(raw, "1overf")
        for device, value in totals.items():
            group = tail_line_group(device)
            if group is None:
                if value > 0 and ".xcore." in "." + device and not re.search(PAIRS, "." + device):
                    raise BenchError(f"{device} drives the held tail node but lies in no tail-line group")
                continue
            white[group][k] += max(value ** 2 - parts[device] ** 2, 0.0)
            slow.setdefault(device, np.zeros(BIAS_POINTS))[k] = parts[device]
    if not slow:
        raise BenchError("the tail-node noise runs list no tail-line device")

    densities = {}
    for group in TAIL_LINE:
        devices = [device for device in slow if tail_line_group(device) == group]
        rows = np.array([slow[device] for device in devices]).reshape(-1, BIAS_POINTS)
        white_rows = np.vstack([white[group], np.zeros((rows.shape[0], BIAS_POINTS))])
        flicker_rows = np.vstack([np.zeros(BIAS_POINTS), rows])
        densities[group] = float(np.sum(phase_noise.baseband(white_rows, flicker_rows)))
    return densities


def line_shares(pushing, densities):
    """L(OFFSET) of each tail-line source from its noise current (A^2/Hz) and the tail pushing (Hz/A)."""
    missing = [group for group in TAIL_LINE if group not in densities]
    if missing:
        raise BenchError(f"no tail-node noise current for {', '.join(missing)}")
    return {group: phase_noise.current_share(pushing, densities[group], OFFSET) for group in TAIL_LINE}


# ---- bench ------------------------------------------------------------------------------

def phase_noise_limit():
    """The locked row's bound on the phase noise at 1 MHz, dBc/Hz."""
    rows = tomllib.loads((spice.ROOT / LIMITS).read_text()).get("spec", [])
    found = [row["max"] for row in rows if row.get("name") == "vco_phase_noise" and "max" in row]
    if len(found) != 1:
        raise BenchError(f"{LIMITS} does not hold one bound for vco_phase_noise")
    return float(found[0])


def main():
    info = spice.corner()
    folder = info["folder"] / "vco_noise"
    limit = phase_noise_limit()

    trimmed = trim.find_trip(info, folder / "trim")
    tail = int(trimmed["trimmed"])
    band, vctrl, kvco = lock_band(info, folder, tail)
    progress(f"tail code {tail} ({trimmed['outcome']}), band {band}, vctrl {vctrl:.3f} V")

    found = measure_gains(info, folder, band, tail, vctrl)
    gains = frequency_gains(found)
    freq = found["nominal"]["freq"]
    amplitude = found["nominal"]["amplitude"]

    data, edges, period, phases, sensitivity = run_kicks(info, folder, band, tail, vctrl, freq)
    points = bias_points(data, edges, period)
    noise = run_noise(info, folder, band, tail, vctrl, points, 1 / period)
    line = run_tail_line(info, folder, band, tail, vctrl, points)

    # tank: white noise at the carrier and each device's flicker at the offset
    grid = phase_noise.resample(phases, sensitivity, BIAS_POINTS)
    shares = {f"tank_{group}": phase_noise.white(grid, density, OFFSET)
              for group, density in noise["groups"].items()}

    # The tail line's slow noise acts through the tail current, and the
    # pushing below carries it, so its flicker is left out of the tank's.
    tank_flicker = {device: row for device, row in noise["flicker"].items() if tail_line_group(device) is None}
    line_flicker = [row for device, row in noise["flicker"].items() if tail_line_group(device) is not None]
    shares["tank_flicker"] = phase_noise.flicker(grid, np.array(list(tank_flicker.values())), OFFSET)
    line_isf = phase_noise.flicker(grid, np.array(line_flicker), OFFSET)
    core = sum(shares.values())

    # slow nodes: gate voltages through Hz/V, tail-line currents through Hz/A
    shares["varactor_bias"] = sum(phase_noise.modulation(gains[gate], noise["gates"][gate], OFFSET)
                                  for gate in GATES)
    line_parts = line_shares(gains["tail"], line)
    shares["tail_mirror"] = line_parts["tail"]
    shares["tail_input"] = sum(line_parts[group] for group in TAIL_INPUT)
    tail_line = shares["tail_mirror"] + shares["tail_input"]
    total = sum(shares.values())

    # supply at the stated density, and the density that keeps the total within the row
    supply = phase_noise.modulation(gains["supply"], SUPPLY_DENSITY ** 2, OFFSET)
    allowed = phase_noise.allowed_density(gains["supply"], total, OFFSET, limit)

    capacitance = 1 / ((2 * np.pi / period) ** 2 * tank.SIZES["coil_nh"] * 1e-9)
    charge_swing = capacitance * amplitude
    figures = {
        "pn_1mhz_dbc":            phase_noise.dbc(total),
        "core_1mhz_dbc":          phase_noise.dbc(core),
        "tail_line_dbc":          phase_noise.dbc(tail_line),
        "tail_line_margin_db":    phase_noise.dbc(core) - phase_noise.dbc(tail_line),
        "varactor_margin_db":     phase_noise.dbc(core) - phase_noise.dbc(shares["varactor_bias"]),
        "pn_supply_1mhz_dbc":     phase_noise.dbc(total + supply),
        "supply_share_dbc":       phase_noise.dbc(supply),
        "supply_density_nv_rthz": 1e9 * SUPPLY_DENSITY,
        "supply_allowed_nv_rthz": 1e9 * allowed,
        "tank_estimate_dbc":      phase_noise.dbc(phase_noise.tank_estimate(
                                      1 / period, tank.SIZES["coil_nh"] * 1e-9, 10, amplitude, OFFSET,
                                      info["temp"])),
        "freq_ghz":               1e-9 / period,
        "amplitude_v":            amplitude,
        "band":                   band,
        "tail_code":              tail,
        "vctrl_v":                vctrl,
        "kvco_mhz_v":             kvco / 1e6,
        "isf_rms":                phase_noise.rms(grid) * charge_swing,
        "isf_max":                float(np.max(np.abs(grid))) * charge_swing,
        "gain_gatea1_mhz_v":      gains["gatea1"] / 1e6,
        "gain_gatea2_mhz_v":      gains["gatea2"] / 1e6,
        "tail_pushing_mhz_ma":    gains["tail"] / 1e9,
        "tail_node_v":            found["nominal"]["tail"],
        "tail_node_ohm":          gains["tail_ohm"],
        "tail_device_pa_rthz":    1e12 * np.sqrt(line["tail"]),
        "tail_input_pa_rthz":     1e12 * np.sqrt(sum(line[group] for group in TAIL_INPUT)),
        "supply_pushing_mhz_v":   gains["supply"] / 1e6,
    }
    figures.update({f"tail_{group}_dbc": phase_noise.dbc(line_parts[group]) for group in TAIL_INPUT})
    figures["tail_flicker_isf_dbc"] = phase_noise.dbc(line_isf)
    for name, value in shares.items():
        figures[f"share_{name}_pct"] = 100 * value / total

    print("# every phase-noise figure below is an estimate from simulated sensitivities and .noise densities")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)

    # inputs of the plot generator (python3 -m kisora.plot_noise)
    np.savetxt(folder / "isf.txt", np.column_stack([phases, sensitivity * charge_swing]),
               header="estimate: phase_cycles isf_normalised_to_the_tank_charge_swing")
    lines = ["# estimate: phase noise at 1 MHz by source, dBc/Hz", f"total {figures['pn_1mhz_dbc']:.3f}"]
    lines += [f"{name} {phase_noise.dbc(value):.3f}" for name, value in shares.items() if value > 0]
    lines.append(f"supply {figures['supply_share_dbc']:.3f}")
    (folder / "noise_sources.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"vco_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
