# ----------------------------------------------------------------------------
# vco.py  VCO sizes, tank measurements and tuning table
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from kisora.spice import ROOT

# ---- sizes (um, nH) -----------------------------------------------------------------
# Core widths are the inductance sweep's choice (python3 -m kisora.sweep). The
# coil sits 4 % under the sweep's 1.6 nH, and it, the bank and the varactors
# were sized on the vco and vco_hot benches.
SIZES = {
    "coil_nh":        1.535,
    "nmos_w":         140,
    "pmos_w":         364,
    "unit_cap_w":     5.45,
    "switch_w":       19,
    "varactor_w":     66.857,
    "varactor_lvt_w": 12,
    "varactor_l":     0.5,
    "coupling_w":     21.57,
    "coupling_lvt_w": 8.92,
    "gate_res_w":     1.41,
    "gate_res_l":     5.64,
    "bank_res_l":     40.0,
    "diode_w":        5,
    "unit_w":         40,
    "tail_l":         0.25,
}

# ---- tail DAC --------------------------------------------------------------------
# I_tail = TAIL_UNIT x (code + TAIL_BASE), mirrored from the 50 uA itail reference
TAIL_UNIT    = 0.4e-3
TAIL_BASE    = 3
TAIL_PRESET  = 15
TAIL_NOMINAL = 9             # nearest the 5 mA budget, used for the tuning curves


def tail_current(code):
    if not 0 <= code <= 15:
        raise ValueError(f"tail code {code} is outside 0..15")
    return TAIL_UNIT * (code + TAIL_BASE)


# ---- tank loads -------------------------------------------------------------------
# The tank drives the first cml_div2, the cml_buf input and the peakdet input.
LOAD_CELLS = ["cml_div2", "cml_buf", "peakdet"]
BIAS_NETS  = ("ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_cp", "ib_clk")


def load_lines(tankp, tankn, supply="vdd", bias=None):
    """Load cells on the tank with a few fF on their outputs, for the small-signal sweep.

    bias names their three ibias nets, else 50 uA bench sources feed them."""
    nets = bias or ("load_ib1", "load_ib2", "load_ib3")
    sources = [] if bias else [f"Iload{index + 1} {supply} {net} 50u" for index, net in enumerate(nets)]
    return "\n".join([
        "* loads on the tank",
        f"Xload_div {tankp} {tankn} load_dp load_dn {nets[0]} {supply} 0 cml_div2",
        f"Xload_buf {tankp} {tankn} load_bp load_bn {nets[1]} {supply} 0 cml_buf",
        f"Xload_pk  {tankp} {tankn} load_low {nets[2]} {supply} 0 peakdet",
        *sources,
        "Cload_dp load_dp 0 5f",
        "Cload_dn load_dn 0 5f",
        "Cload_bp load_bp 0 5f",
        "Cload_bn load_bn 0 5f",
        "Cload_low load_low 0 2f",
    ])


def stage_lines(tankp, tankn, supply="vdd"):
    """The bias cell and the tank's loads as on the chip, each load with its next stage.

    ib_tail is left to the deck, which takes it to the core's itail pin."""
    return "\n".join([
        "* bias cell at the corner, with a diode on ib_cp, which no load here takes",
        f"Xbias {' '.join(BIAS_NETS)} {supply} 0 bias",
        "XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5",
        "",
        "* divider's two CML stages and converter",
        f"Xload_div  {tankp} {tankn} load_d2p load_d2n ib_div1 {supply} 0 cml_div2",
        f"Xload_div2 load_d2p load_d2n load_d4p load_d4n ib_div2 {supply} 0 cml_div2",
        f"Xload_c2c  load_d4p load_d4n load_d4 ib_c2c {supply} 0 cml2cmos",
        "Cload_d4 load_d4 0 3f",
        "",
        "* output buffer into the pin load, and the detector",
        f"Xload_buf {tankp} {tankn} load_outp load_outn ib_clk {supply} 0 cml_buf",
        "Cload_out load_outp load_outn 250f",
        f"Xload_pk  {tankp} {tankn} load_low ib_pk {supply} 0 peakdet",
        "Cload_low load_low 0 2f",
        "",
        "* tank route to the loads",
        f"Cw_tankp {tankp} 0 6f",
        f"Cw_tankn {tankn} 0 6f",
    ])


def stage_start():
    """Tip one latch of each load divider, which a noiseless deck can leave balanced."""
    nodes = [f"v({stage}.mp)={{vdd-0.05}} v({stage}.mn)={{vdd-0.35}}" for stage in ("xload_div", "xload_div2")]
    return ".ic " + " ".join(nodes)


# ---- tank measurements ------------------------------------------------------------

class TankError(ValueError):
    pass


def _spectrum(freq, *columns):
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(column, dtype=complex) for column in columns]
    if freq.ndim != 1 or freq.size < 3:
        raise TankError("an AC sweep needs at least three frequencies")
    if any(array.shape != freq.shape for array in arrays):
        raise TankError("the admittance columns do not match the frequency column")
    if not (np.all(np.isfinite(freq)) and all(np.all(np.isfinite(array)) for array in arrays)):
        raise TankError("the AC data hold a NaN or an infinity")
    if np.any(np.diff(freq) <= 0):
        raise TankError("frequency does not increase")
    return freq, arrays


def resonance(freq, y_total):
    """Frequency where the susceptance of the whole tank crosses zero going up."""
    freq, (y_total,) = _spectrum(freq, y_total)
    b = y_total.imag
    index = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if index.size != 1:
        raise TankError(f"{index.size} resonances in the sweep; expected exactly one")
    i = index[0]
    return freq[i] - b[i] * (freq[i + 1] - freq[i]) / (b[i + 1] - b[i])


def loop_gain(freq, y_core, y_tank):
    """Start-up loop gain: the core's negative conductance over the tank's loss.

    y_core and y_tank are the differential admittances of the core and of the
    rest of the tank. Returns (gain, frequency of resonance).
    """
    freq, (y_core, y_tank) = _spectrum(freq, y_core, y_tank)
    f0 = resonance(freq, y_core + y_tank)
    g_core = np.interp(f0, freq, y_core.real)
    g_tank = np.interp(f0, freq, y_tank.real)
    if g_tank <= 0:
        raise TankError(f"the tank conductance at {f0:.4g} Hz is {g_tank:.3g} S, not a loss")
    return -g_core / g_tank, f0


def amplitude(time, value, start):
    """Peak amplitude, half the peak-to-peak value after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise TankError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TankError("the waveform holds a NaN or an infinity")
    window = value[time >= start]
    if window.size < 10:
        raise TankError(f"fewer than 10 points after {start:g} s")
    return (window.max() - window.min()) / 2


# ---- tuning curves -----------------------------------------------------------------

def _curves(vctrl, table):
    vctrl = np.asarray(vctrl, dtype=float)
    table = np.asarray(table, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise TankError("control voltages must be at least two and increasing")
    if table.ndim == 1:
        table = table[np.newaxis, :]
    if table.ndim != 2 or table.shape[1] != vctrl.size:
        raise TankError(f"a {table.shape} table does not fit {vctrl.size} control voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TankError("the frequency table holds a missing or non-positive value")
    return vctrl, table


def band_overlap(vctrl, table):
    """Least overlap of adjacent bands in percent of the smaller band span.

    Row k of table is band k's frequency at each control voltage, and a higher
    band code must tune lower. Returns (overlap in %, lower band code of the pair).
    """
    vctrl, table = _curves(vctrl, table)
    if table.shape[0] < 2:
        raise TankError("band overlap needs at least two bands")
    low, high = table.min(axis=1), table.max(axis=1)
    if np.any(np.diff(low) >= 0):
        raise TankError("a higher band code does not tune lower")
    span = high - low
    if np.any(span <= 0):
        raise TankError("a band does not tune")
    shares = 100 * (high[1:] - low[:-1]) / np.minimum(span[1:], span[:-1])
    worst = int(np.argmin(shares))
    return shares[worst], worst


def kvco(vctrl, curve):
    """Gain of each segment of one tuning curve, at the segment midpoints."""
    vctrl, table = _curves(vctrl, curve)
    return (vctrl[1:] + vctrl[:-1]) / 2, np.diff(table[0]) / np.diff(vctrl)


def kvco_peak(vctrl, curve):
    """Control voltage of the steepest segment."""
    middle, gain = kvco(vctrl, curve)
    return middle[int(np.argmax(gain))]


def kvco_spread(vctrl, curve, low=0.5, high=1.3):
    """Largest departure of the gain from its mean between low and high, in percent.

    Returns (spread, mean gain)."""
    middle, gain = kvco(vctrl, curve)
    inside = (middle > low) & (middle < high)
    if np.count_nonzero(inside) < 2:
        raise TankError(f"fewer than two segments between {low} V and {high} V")
    gain = gain[inside]
    mean = gain.mean()
    if mean <= 0:
        raise TankError(f"the mean gain {mean:.3g} is not positive")
    return 100 * np.max(np.abs(gain - mean)) / mean, mean


# ---- tank devices --------------------------------------------------------------------
# A tank device is a MOS device with a terminal on a tank node, which is a tank net,
# the far plate of a kit MIM capacitor on one, or an inner source or drain net of a
# device on one (the core's common source). The devices are found in the simulated
# netlist, so an extracted cell and any new device on the plates are covered. Nodes
# keep their ngspice names (xvco.xcaps.bankp3).

GROUNDS   = {"0", "gnd"}
TERMINALS = ("drain", "gate", "source", "body")


def netlist_lines(text):
    """Lines of a netlist, continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TankError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines (lists of lower-case words) of every .subckt in text."""
    found, current = {}, None
    for line in netlist_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise TankError("a .subckt line has no name")
            current = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current["lines"].append(words)
    return found


def _split_instance(words):
    """Nets and subcircuit or model name of an X line; parameters start at the first '='."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise TankError(f"instance {words[0]} has no nets")
    return words[1:end - 1], words[end - 1]


def _walk(cells, words, node, prefix, found):
    name = words[0]
    if name.startswith("m"):
        if len(words) < 6:
            raise TankError(f"MOS device {name} has fewer than four nets")
        found["mos"].append((prefix + name, [node(net) for net in words[1:5]]))
        return
    if not name.startswith("x"):
        return
    nets, model = _split_instance(words)
    if model in cells:
        cell = cells[model]
        if len(cell["ports"]) != len(nets):
            raise TankError(f"{prefix}{name} gives {len(nets)} nets to {model}, "
                            f"which has {len(cell['ports'])} ports")
        ports = {port: node(net) for port, net in zip(cell["ports"], nets)}
        inner = prefix + name + "."

        def inner_node(net):
            return "0" if net in GROUNDS else ports.get(net, inner + net)

        for line in cell["lines"]:
            _walk(cells, line, inner_node, inner, found)
    elif "fet" in model:
        if len(nets) != 4:
            raise TankError(f"MOS device {prefix}{name} has {len(nets)} nets, not four")
        found["mos"].append((prefix + name, [node(net) for net in nets]))
    elif "cap_mim" in model:
        found["mim"].append([node(net) for net in nets[:2]])
    elif not model.startswith("sky130_"):
        raise TankError(f"{prefix}{name} instances {model}, which the netlist does not define")


def tank_devices(text, instance, tank=("tankp", "tankn")):
    """MOS devices of the tank under one instance line of the bench.

    text holds every .subckt that the instance reaches (cells, the vco level and the
    coil), and tank names the bench's two tank nets. Returns a list of (device,
    {terminal: node}) in netlist order, where a node is the ngspice name of the
    net and "0" is ground.
    """
    cells = subcircuits(text)
    found = {"mos": [], "mim": []}
    _walk(cells, instance.lower().split(), lambda net: "0" if net in GROUNDS else net, "", found)

    def inner(net):
        return "." in net

    nodes = set(tank)
    for plates in found["mim"]:
        if len(plates) == 2 and plates[0] in tank and inner(plates[1]):
            nodes.add(plates[1])
        if len(plates) == 2 and plates[1] in tank and inner(plates[0]):
            nodes.add(plates[0])
    for _, (drain, gate, source, _) in found["mos"]:
        if {drain, gate, source} & set(tank):
            nodes.update(net for net in (drain, source) if inner(net))

    devices = [(name, dict(zip(TERMINALS, nets))) for name, nets in found["mos"] if set(nets) & nodes]
    if not devices:
        raise TankError(f"no MOS device touches the tank nets {', '.join(tank)}")
    return devices


def probe_nodes(devices):
    """Nodes to save for the device voltages, ground left out, in a fixed order."""
    return sorted({node for _, terminals in devices for node in terminals.values()} - {"0"})


def device_voltages(devices, data):
    """Largest voltage across each pair of terminals of each device.

    data maps "v(node)" to a waveform. Returns a list of (volts, device, pair),
    worst first, where pair reads like "gate-drain".
    """
    length = None
    waves = {}
    for node in probe_nodes(devices):
        key = f"v({node})"
        if key not in data:
            raise TankError(f"no waveform of {node}")
        wave = np.asarray(data[key], dtype=float)
        if length is None:
            length = wave.size
        if wave.ndim != 1 or wave.size != length or wave.size == 0:
            raise TankError(f"the waveform of {node} differs in length from the others")
        if not np.all(np.isfinite(wave)):
            raise TankError(f"the waveform of {node} holds a NaN or an infinity")
        waves[node] = wave
    zero = np.zeros(length or 1)

    found = []
    for name, terminals in devices:
        for first in range(len(TERMINALS)):
            for second in range(first + 1, len(TERMINALS)):
                one, other = TERMINALS[first], TERMINALS[second]
                if terminals[one] == terminals[other]:
                    continue
                difference = waves.get(terminals[one], zero) - waves.get(terminals[other], zero)
                found.append((float(np.max(np.abs(difference))), name, f"{one}-{other}"))
    if not found:
        raise TankError("every tank device has all its terminals on one node")
    return sorted(found, key=lambda item: -item[0])


# ---- supply pushing -----------------------------------------------------------------

def pushing(supplies, freqs):
    """Slope of frequency against supply (Hz/V), a least-squares line through the points."""
    supplies = np.asarray(supplies, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if supplies.ndim != 1 or supplies.shape != freqs.shape or supplies.size < 2:
        raise TankError("pushing needs at least two supplies with one frequency each")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise TankError("a supply or a frequency is missing or not positive")
    if np.ptp(supplies) <= 0:
        raise TankError("the supplies do not differ")
    return float(np.polyfit(supplies, freqs, 1)[0])


# ---- tuning table --------------------------------------------------------------
# Plain text, one key a line: corner, tail_trim, vctrl and one band line per band
# code. The loop's own keys (icp, r1, c1 and the rest) may follow and are skipped.
TABLE_KEYS = {"corner", "tail_trim", "tail_trip", "push_per_code", "vctrl", "band",
              "icp", "r1", "c1", "c2", "load_r", "load_c", "pfd_delay"}


def write_table(path, corner, tail, vctrl, table, trip=None):
    vctrl, table = _curves(vctrl, table)
    lines = ["# Written by the vco bench (python3 -m kisora.benches.vco); frequencies in Hz",
             f"{'corner':<15} {corner}",
             f"{'tail_trim':<15} {int(tail)}"]
    if trip is not None:
        lines.append(f"{'tail_trip':<15} {int(trip)}")
    lines.append(f"{'vctrl':<15} " + " ".join(f"{v:g}" for v in vctrl))
    lines += [f"{'band ' + format(band, '>2'):<15} " + " ".join(f"{f:.6e}" for f in row)
              for band, row in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_table(text):
    """Corner, tail code, control voltages and band rows of a tuning table."""
    found = {"bands": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in TABLE_KEYS:
            raise TankError(f"line {number}: unknown key {key!r}")
        if not values:
            raise TankError(f"line {number}: {key} has no value")
        if key == "corner":
            found["corner"] = values[0]
            continue
        try:
            numbers = [float(word) for word in values]
        except ValueError:
            raise TankError(f"line {number}: {key} holds a word that is not a number") from None
        if key == "band":
            band = numbers[0]
            if band != int(band) or int(band) in found["bands"]:
                raise TankError(f"line {number}: band {values[0]} is not a new band code")
            found["bands"][int(band)] = numbers[1:]
        elif key in ("tail_trim", "vctrl"):
            if key in found:
                raise TankError(f"line {number}: {key} is given twice")
            found[key] = numbers
    for key in ("corner", "tail_trim", "vctrl"):
        if key not in found:
            raise TankError(f"the table has no {key} line")
    codes = sorted(found["bands"])
    if not codes or codes != list(range(len(codes))):
        raise TankError(f"band codes {codes} are not 0 to N without a gap")
    if any(len(found["bands"][code]) != len(found["vctrl"]) for code in codes):
        raise TankError("a band line does not hold one frequency per control voltage")
    vctrl, table = _curves(found["vctrl"], [found["bands"][code] for code in codes])
    tail = found["tail_trim"]
    if len(tail) != 1 or tail[0] != int(tail[0]) or not 0 <= tail[0] <= 15:
        raise TankError(f"tail_trim {tail} is not one code of 0..15")
    return {"corner": found["corner"], "tail_trim": int(tail[0]), "vctrl": vctrl, "table": table}


def read_table(path):
    """Control voltages and band rows of a tuning table file."""
    path = Path(path)
    if not path.is_file():
        raise TankError(f"{path} does not exist")
    parsed = parse_table(path.read_text())
    return parsed["vctrl"], parsed["table"]


def plot_tuning(table_path, output, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vctrl, table = read_table(table_path)
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 1, table.shape[0]))
    for band, (row, colour) in enumerate(zip(table, colours)):
        axes.plot(vctrl, row / 1e9, "-", marker=".", color=colour, linewidth=1,
                  label=f"{band}" if band % 3 == 0 or band == 15 else None)
    axes.axvspan(0.5, 1.3, color="0.92", zorder=0)
    axes.axhline(3.6, color="r", linestyle=":", linewidth=0.8)
    axes.axhline(4.4, color="r", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"tuning curves, {run}", fontsize=8)
    axes.legend(title="band", fontsize=7, title_fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.vco")
    parser.add_argument("--plot", metavar="TABLE", help="tuning table of a vco bench run")
    parser.add_argument("--run", default="signoff sim signoff/kisora.toml vco --corner tt",
                        help="the run that wrote TABLE, for the title")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "tuning_curves.png"))
    args = parser.parse_args(argv)
    if args.plot:
        plot_tuning(args.plot, args.output, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
