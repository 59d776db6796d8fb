# ----------------------------------------------------------------------------
# trim.py  Tail trim and regime-edge finder
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from kisora import spice, vco
from kisora.measure import MeasureError

# ---- trim conditions -------------------------------------------------------------
BAND     = 8
PRESET   = 0.5             # vctrl as a share of vdd, as the pump's preset divider holds it
CODES    = list(range(vco.TAIL_PRESET, -1, -1))
KICK     = 4e-3            # A for half a cycle, about 1.5 V differential in the tank
STEP     = 5e-12           # 50 points a cycle
STOP     = 20e-9
WINDOW   = 2e-9            # amplitude over the last WINDOW
AVERAGE  = 10e-9           # core current over the last AVERAGE, which spans its slow ripple
READS    = (STOP - 1e-9, STOP)

# Ports of the vco level that the trim drives besides its own nets.
FIXED = {"tail_fast": "vdd", "vss": "0"}

# upper points must be this much flatter than the current-limited line
FLATNESS = 0.75

# a tail reference below this means the bias cell did not start
LEAST_REFERENCE = 5e-6


class TrimError(MeasureError):
    pass


def preset_vctrl(info):
    """vctrl of the preset at the corner of info, where the trim and the search run."""
    return PRESET * info["vdd"]


# ---- regime edge -----------------------------------------------------------------

def _curve(currents, amplitudes):
    currents = np.asarray(currents, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if currents.ndim != 1 or currents.shape != amplitudes.shape:
        raise TrimError("currents and amplitudes must be two equal flat lists")
    if currents.size < 4:
        raise TrimError(f"{currents.size} points; the edge needs at least four")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(amplitudes))):
        raise TrimError("a current or an amplitude is not finite")
    if np.any(currents <= 0) or np.any(amplitudes <= 0):
        raise TrimError("a current or an amplitude is not positive")
    order = np.argsort(currents)
    currents, amplitudes = currents[order], amplitudes[order]
    if np.any(np.diff(currents) <= 0):
        raise TrimError("a current is repeated")
    return currents, amplitudes


def regime_edge(currents, amplitudes):
    """Current where the current-limited line meets the voltage-limited plateau.

    The points, in any order, are split in two at every place that leaves at
    least two on each side. A least-squares line is fitted to the lower side
    and a flat level (the mean) to the upper side, and the split with the
    least total squared error wins. The edge is where that line reaches the
    level. The upper points must rise at less than FLATNESS times the line's
    slope, or there is no plateau. Returns a dict with edge (A), plateau (V),
    slope (V/A) and intercept (V).
    """
    currents, amplitudes = _curve(currents, amplitudes)
    best = None
    for split in range(2, currents.size - 1):
        low_i, low_a = currents[:split], amplitudes[:split]
        high_a = amplitudes[split:]
        slope, intercept = np.polyfit(low_i, low_a, 1)
        plateau = high_a.mean()
        error = np.sum((low_a - (slope * low_i + intercept)) ** 2) + np.sum((high_a - plateau) ** 2)
        if best is None or error < best[0]:
            best = (error, slope, intercept, plateau, split)
    _, slope, intercept, plateau, split = best
    if slope <= 0:
        raise TrimError(f"the amplitude falls with current ({slope:.3g} V/A); no current-limited regime")
    upper = np.polyfit(currents[split:], amplitudes[split:], 1)[0]
    if upper > FLATNESS * slope:
        raise TrimError(f"the upper points rise at {upper / slope:.2f} of the line's slope; no plateau")
    edge = (plateau - intercept) / slope
    if not currents[0] < edge < currents[-1]:
        raise TrimError(f"the edge at {edge * 1e3:.3g} mA lies outside the measured "
                        f"{currents[0] * 1e3:.3g}-{currents[-1] * 1e3:.3g} mA")
    return {"edge": edge, "plateau": plateau, "slope": slope, "intercept": intercept}


def edge_code(codes, currents, edge):
    """Tail code, interpolated, at which the core current equals edge."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or codes.size < 2:
        raise TrimError("codes and currents must be two equal lists of at least two")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(currents)) and np.isfinite(edge)):
        raise TrimError("a code, a current or the edge is not finite")
    order = np.argsort(codes)
    codes, currents = codes[order], currents[order]
    if np.any(np.diff(codes) <= 0):
        raise TrimError("a code is repeated")
    if np.any(np.diff(currents) <= 0):
        raise TrimError("the core current does not rise with the tail code")
    if not currents[0] <= edge <= currents[-1]:
        raise TrimError(f"the edge at {edge * 1e3:.3g} mA lies outside the codes' currents")
    return float(np.interp(edge, currents, codes))


# ---- trim rule -------------------------------------------------------------------

def trim_rule(codes, reads, preset=vco.TAIL_PRESET):
    """Code that the logic keeps, from amp_low read twice at each stepped code.

    codes run down from preset in steps of one, and reads holds one pair of
    booleans for each. The trim stops at the first code whose two reads are
    both high and returns one code above it. Returns (trimmed, trip, outcome),
    where outcome is "edge", "preset" (a trip at the preset, which is kept) or
    "bottom" (no trip down to code 0, which is held), and trip is None for
    "bottom".
    """
    codes = [int(code) for code in codes]
    if not codes or codes[0] != preset or codes != list(range(preset, preset - len(codes), -1)):
        raise TrimError(f"the codes must step down by one from the preset {preset}")
    if codes[-1] != 0:
        raise TrimError("the codes must reach code 0")
    if len(reads) != len(codes):
        raise TrimError(f"{len(reads)} pairs of reads for {len(codes)} codes")
    for pair in reads:
        if len(pair) != 2 or not all(isinstance(read, (bool, np.bool_)) for read in pair):
            raise TrimError("every code needs two boolean reads of amp_low")
    for code, pair in zip(codes, reads):
        if all(pair):
            if code == preset:
                return preset, preset, "preset"
            return code + 1, code, "edge"
    return 0, None, "bottom"


# ---- transistor run --------------------------------------------------------------

def _vco_ports():
    text = (spice.ROOT / "spice" / "vco.spice").read_text()
    found = re.search(r"(?im)^\.subckt\s+vco\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise spice.SimulationError("spice/vco.spice holds no .subckt vco")
    return found.group(1).replace("\n+", " ").split()


def _vco_line(supply):
    nets = {"tankp": "tankp", "tankn": "tankn", "vctrl": "vctrl", "itail": "itail", "vdd": supply}
    nets.update({f"band{k}": f"b{k}" for k in range(4)})
    nets.update({f"tail{k}": f"t{k}" for k in range(4)})
    nets.update(FIXED)
    ports = _vco_ports()
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise spice.SimulationError(f"the trim does not know how to drive vco port(s) {unknown}")
    return "Xvco " + " ".join(nets[port] for port in ports) + " vco"


def deck(info, codes=CODES, references=1, until_trip=False):
    """Stepped-code deck; references bias cells add their ib_tail into itail.

    With until_trip the run ends after the first code whose two reads of
    amp_low are both high.
    """
    band = "\n".join(f"Vb{k} b{k} 0 {{vdd}}" if (BAND >> k) & 1 else f"Vb{k} b{k} 0 0"
                     for k in range(4))
    tails = "\n".join(f"Vt{k} t{k} 0 0" for k in range(4))
    control = []
    for code in codes:
        control += [f"alter vt{k} dc={info['vdd'] if (code >> k) & 1 else 0}" for k in range(4)]
        control += [
            f"tran {STEP:g} {STOP:g} {STOP - AVERAGE - 1e-9:g} {STEP:g}",
            "let vd = v(tankp) - v(tankn)",
            "let idd = -i(vcore)",
            "let low = v(load_low)",
            "let cm = (v(tankp) + v(tankn)) / 2",
            "let iref = i(vref)",
            f"wrdata trim_{code:02d}.txt vd idd low cm iref",
        ]
        if until_trip:
            half = info["vdd"] / 2
            control += [
                f"meas tran read_first find v(load_low) at={READS[0]:g}",
                f"meas tran read_last find v(load_low) at={READS[1]:g}",
                f"if read_first gt {half:g} and read_last gt {half:g}",
                "quit",
                "end",
            ]
        control.append("destroy all")
    return f"""* tail trim, band {BAND}, vctrl {preset_vctrl(info):g} V, {references} tail reference(s)
{spice.preamble(info, ["spice/coil.spice", "spice/vco.spice"])}
Vdd   vdd  0 {{vdd}}
Vcore vddc 0 {{vdd}}
{band}
{tails}
Vctrl vctrl 0 {preset_vctrl(info):g}

* core on its own supply, its reference from the bias cell through an ammeter
{_vco_line("vddc")}
Vref  ib_tail itail 0
{_extra_references(references)}

{vco.stage_lines("tankp", "tankn")}

* A charge kick starts every code near its own amplitude. An .ic on the tank
* would force a DC current through the coil instead.
Ikick tankn tankp PULSE(0 {KICK:g} 0 10p 10p 105p 1)
{vco.stage_start()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def _extra_references(count):
    lines = []
    for index in range(2, count + 1):
        outputs = [f"r{index}_{name}" for name in ("div1", "div2", "c2c", "pk", "tail", "cp", "clk")]
        lines.append(f"Xbias{index} {' '.join(outputs)} vdd 0 bias")
        lines.append(f"Vref{index} r{index}_tail itail 0")
        lines += [f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5"
                  for net in outputs if net != f"r{index}_tail"]
    return "\n".join(lines)


def read_code(path, vdd):
    """Amplitude, mean core current and the two amp_low reads of one code's run."""
    data = spice.read_wrdata(path)
    time = data["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise TrimError(f"{path.name} stops at {time[-1]:.4g} s, before {STOP:g} s")
    reference = float(np.mean(data["iref"][time >= STOP - AVERAGE]))
    if reference < LEAST_REFERENCE:
        raise TrimError(f"{path.name}: the bias cell gives {reference * 1e6:.3g} uA; it did not start")
    start = STOP - WINDOW
    try:
        amplitude = vco.amplitude(time, data["vd"], start)
    except vco.TankError as error:
        raise TrimError(f"{path.name}: {error}") from None
    current = float(np.mean(data["idd"][time >= STOP - AVERAGE]))
    reads = tuple(bool(level > 0.5 * vdd) for level in np.interp(READS, time, data["low"]))
    return amplitude, current, reads


def voltage_limit(info, folder, minutes=2):
    """Voltage-limited amplitude and tank common mode at the corner of info.

    The VCO runs at band 8, the preset vctrl and the preset code with two bias
    cells feeding itail, so the core has about twice its preset current.
    Returns (amplitude in V differential peak, common mode in V, current in A).
    """
    folder = Path(folder)
    spice.run(deck(info, [vco.TAIL_PRESET], references=2), folder, "limit", minutes=minutes)
    path = folder / f"trim_{vco.TAIL_PRESET:02d}.txt"
    amplitude, current, _ = read_code(path, info["vdd"])
    data = spice.read_wrdata(path)
    common = float(np.mean(data["cm"][data["time"] >= STOP - WINDOW]))
    return amplitude, common, current


def find_trip(info, folder, minutes=6):
    """Trimmed and trip codes alone, from a run that stops at the first trip.

    The codes below the trip are not run, because the rule never reads them.
    Returns a dict: trimmed, trip, outcome, and the lists codes and reads of
    the codes that ran.
    """
    folder = Path(folder)
    for stale in folder.glob("trim_*.txt"):
        stale.unlink()
    spice.run(deck(info, until_trip=True), folder, "trim", minutes=minutes)
    reads = []
    for code in CODES:
        path = folder / f"trim_{code:02d}.txt"
        if not path.is_file():
            break
        reads.append(read_code(path, info["vdd"])[2])
    ran = len(reads)
    if ran == 0:
        raise TrimError(f"the run wrote no code's data in {folder}")
    trimmed, trip, outcome = trim_rule(CODES, reads + [(False, False)] * (len(CODES) - ran))
    if ran < len(CODES) and trip != CODES[ran - 1]:
        raise TrimError(f"the run stopped at code {CODES[ran - 1]}, but the reads trip at {trip}")
    return {"trimmed": trimmed, "trip": trip, "outcome": outcome, "codes": CODES[:ran], "reads": reads}


def find_trim(info, folder, minutes=6):
    """Step the tail code down from the preset on transistors at the corner of info.

    info is the dict of kisora.spice.corner() and folder the run's own folder.
    Returns a dict: trimmed, trip (None when nothing trips), outcome, edge (the
    interpolated code of the regime edge), edge_ma, plateau_v, and the lists
    codes, amplitudes (V, differential peak), currents (A) and reads.
    """
    folder = Path(folder)
    spice.run(deck(info), folder, "trim", minutes=minutes)
    amplitudes, currents, reads = [], [], []
    for code in CODES:
        amplitude, current, pair = read_code(folder / f"trim_{code:02d}.txt", info["vdd"])
        amplitudes.append(amplitude)
        currents.append(current)
        reads.append(pair)
    trimmed, trip, outcome = trim_rule(CODES, reads)
    edge = regime_edge(currents, amplitudes)
    return {
        "trimmed":    trimmed,
        "trip":       trip,
        "outcome":    outcome,
        "edge":       edge_code(CODES, currents, edge["edge"]),
        "edge_ma":    edge["edge"] * 1e3,
        "plateau_v":  edge["plateau"],
        "codes":      list(CODES),
        "amplitudes": amplitudes,
        "currents":   currents,
        "reads":      reads,
    }
