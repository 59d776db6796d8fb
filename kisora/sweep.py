# ----------------------------------------------------------------------------
# sweep.py  Inductance selection for the VCO core
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kisora import spice, trim, vco

# ---- design targets ---------------------------------------------------------------
F_LOW        = 3.58e9        # band 15 at vctrl 0.4 V, below the 3.60 GHz budget
F_HIGH       = 4.45e9        # band 0 at vctrl 1.4 V, above the 4.40 GHz budget
SPAN_STEPS   = 2.5           # varactor span in bank steps
AMPLITUDE    = 1.1           # V, differential peak at the 5 mA budget
LOOP_GAIN    = 3.0           # at the slow corner, band 15, preset tail code
TAIL_BUDGET  = 5e-3
EDGE_LIMIT   = 5.5e-3        # regime-edge current, so the trim can reach it
GAIN_MARGIN  = 1.25          # on the width pick, for what the small-signal model leaves out
REACH_MARGIN = 1.1           # preset current over the edge current at tt
Q_COIL       = 10
F_Q          = 4e9
SHUNT_PER_NH = 30e-15        # coil capacitance to substrate at each end
ROUTES       = 40e-15        # core and bank routes, each side

INDUCTANCES  = np.round(np.arange(0.5, 3.0001, 0.1), 2) * 1e-9
NMOS_WIDTHS  = np.array([40, 60, 80, 100, 120, 140, 160, 180, 200, 250, 300, 350])
PMOS_RATIO   = 2.6
F_DATA       = 4e9

# bias outputs of the three load cells
LOAD_BIAS    = ("ib_div1", "ib_clk", "ib_pk")

# ---- corners, built like signoff's headers -----------------------------------------
CORNERS = {
    "tt":   {"fet": "tt", "rescap": ("nom", "nom", "typical", "typical"), "vdd": 1.8, "temp": 27},
    "slow": {"fet": "ss", "rescap": ("high", "high", "high", "high"), "vdd": 1.71, "temp": 125},
}


def header(name):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous" / "models_fet.spice").is_file():
        raise spice.SimulationError(f"no sky130A model files under {kit}; set PDK_ROOT")
    corner = CORNERS[name]
    fet, (res, cap, res_file, cap_file) = corner["fet"], corner["rescap"]
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/res_{res_file}__cap_{cap_file}.spice", f"rescap/res_{res_file}__cap_{cap_file}__lin.spice"]
    lines += [f".include {kit / item}" for item in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def mos(name, d, g, s, b, model, w, l, finger=5):
    # The kit's model bins stop near 1000 um of total width, so wide devices are split.
    copies = int(np.ceil(w / 300))
    w = w / copies
    nf = max(1, round(w / finger))
    return "\n".join(
        f"X{name}{'' if copy == 0 else f'_{copy}'} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w:.4g} nf={nf} "
        f"ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' "
        f"pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' "
        f"nrd='0.29/W' nrs='0.29/W'" for copy in range(copies))


def bias_cell(tag, used=()):
    """A bias cell at the deck's corner with a diode on every output outside used.

    Returns its lines and its output nets by pin name."""
    nets = {pin: f"{tag}_{pin}" for pin in vco.BIAS_NETS}
    lines = [f"Xbias_{tag} {' '.join(nets.values())} vdd 0 bias"]
    lines += [f"XD_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5"
              for pin, net in nets.items() if pin not in used]
    return lines, nets


def check_reference(value, cells, name):
    if value < cells * trim.LEAST_REFERENCE:
        raise spice.SimulationError(f"{name}: the bias cells give {value * 1e6:.3g} uA; they did not start")


def run_ac(deck, folder, name):
    text = spice.run(deck, folder, name, minutes=5)
    found = spice.measures(text)
    return found


# ---- device data -------------------------------------------------------------------

def core_data(corner, units, folder):
    """Differential admittance and tail current of the core for every NMOS width.

    The tail is the cell's own mirror with units of TAIL_UNIT nominal each,
    and each width's mirror diode takes ib_tail from its own bias cell. The
    current the tail really gives is read from the operating point.
    """
    sizes = vco.SIZES
    lines = [f"* core admittance, {corner}, {units:g} tail units", header(corner), netlists(["bias"]),
             "Vdd vdd 0 {vdd}"]
    for index, wn in enumerate(NMOS_WIDTHS):
        p, n, t, g = f"p{index}", f"n{index}", f"t{index}", f"g{index}"
        wp = wn * PMOS_RATIO
        bias, nets = bias_cell(f"b{index}", ["ib_tail"])
        lines += bias + [
            mos(f"N1_{index}", p, n, t, 0, "nfet_01v8_lvt", wn, 0.15),
            mos(f"N2_{index}", n, p, t, 0, "nfet_01v8_lvt", wn, 0.15),
            mos(f"P1_{index}", p, n, "vdd", "vdd", "pfet_01v8", wp, 0.15),
            mos(f"P2_{index}", n, p, "vdd", "vdd", "pfet_01v8", wp, 0.15),
            f"Vtail{index} {t} {t}m 0",
            mos(f"T_{index}", f"{t}m", g, 0, 0, "nfet_01v8_lvt", sizes["unit_w"] * units, sizes["tail_l"]),
            mos(f"D_{index}", g, g, 0, 0, "nfet_01v8_lvt", sizes["diode_w"], sizes["tail_l"]),
            f"Vref{index} {nets['ib_tail']} {g} 0",
            f"Vtest{index} {p} {n} dc 0 ac 1",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(NMOS_WIDTHS)):
        lines.append(f"let idd{index} = i(vtail{index})")
        lines.append(f"let iref{index} = i(vref{index})")
        lines.append(f'echo "idd{index} = $&idd{index}"')
        lines.append(f'echo "iref{index} = $&iref{index}"')
    lines.append(f"ac lin 1 {F_DATA:g} {F_DATA:g}")
    for index in range(len(NMOS_WIDTHS)):
        lines.append(f"let y{index} = -i(vtest{index}) / (v(p{index}) - v(n{index}))")
        lines.append(f"let g{index} = real(y{index})")
        lines.append(f"let c{index} = imag(y{index}) / (2 * pi * {F_DATA:g})")
        lines.append(f'echo "g{index} = $&g{index}"')
        lines.append(f'echo "c{index} = $&c{index}"')
    lines += ["quit", ".endc", ".end"]
    name = f"core_{corner}_{units:g}".replace(".", "p")
    found = run_ac("\n".join(lines), folder, name)
    try:
        check_reference(min(found[f"iref{i}"] for i in range(len(NMOS_WIDTHS))), 1, name)
        return {"g": np.array([found[f"g{i}"] for i in range(len(NMOS_WIDTHS))]),
                "c": np.array([found[f"c{i}"] for i in range(len(NMOS_WIDTHS))]),
                "i": np.array([found[f"idd{i}"] for i in range(len(NMOS_WIDTHS))])}
    except KeyError as missing:
        raise spice.SimulationError(f"core_{corner}: no value for {missing}") from None


def netlists(cells):
    paths = [spice.ROOT / "build" / "sch" / f"{cell}.spice" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise spice.SimulationError(f"{path.relative_to(spice.ROOT)} is missing; run make netlists")
    return "\n".join(f".include {path}" for path in paths)


def tank_parts(corner, folder):
    """Differential admittance of one bank unit (on and off), the varactor set and the loads."""
    sizes = vco.SIZES
    cu, sw = sizes["unit_cap_w"], sizes["switch_w"]
    bias, nets = bias_cell("b1", LOAD_BIAS)
    lines = [f"* bank unit, varactors and loads, {corner}", header(corner), netlists(vco.LOAD_CELLS + ["bias"]),
             "Vdd vdd 0 {vdd}", "Von on 0 {vdd}", "Voff off 0 0", *bias,
             "Vpload pload 0 dc 0.9 ac 0.5", "Vnload nload 0 dc 0.9 ac -0.5",
             vco.load_lines("pload", "nload", bias=[nets[pin] for pin in LOAD_BIAS])]
    for state, gate, plate in (("on", "on", "off"), ("off", "off", "on")):
        lines += [
            f"Vp{state} p{state} 0 dc 0.9 ac 0.5",
            f"Vn{state} n{state} 0 dc 0.9 ac -0.5",
            f"XCa{state} p{state} a{state} sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu}",
            f"XCb{state} n{state} b{state} sky130_fd_pr__cap_mim_m3_1 W={cu} L={cu}",
            mos(f"S{state}", f"a{state}", gate, f"b{state}", 0, "nfet_01v8", sw, 0.15, 4),
            f"XRa{state} a{state} {plate} 0 sky130_fd_pr__res_high_po W=0.35 L={sizes['bank_res_l']}",
            f"XRb{state} b{state} {plate} 0 sky130_fd_pr__res_high_po W=0.35 L={sizes['bank_res_l']}",
        ]
    lines += ["Vpv pv 0 dc 0.9 ac 0.5", "Vnv nv 0 dc 0.9 ac -0.5", "Vctrl vctrl 0 0.4"]
    for side in ("pv", "nv"):
        for tag, model, w, cc in (("r", "pfet_01v8", sizes["varactor_w"], sizes["coupling_w"]),
                                  ("l", "pfet_01v8_lvt", sizes["varactor_lvt_w"], sizes["coupling_lvt_w"])):
            gate = f"g{side}{tag}"
            lines += [
                f"XC{side}{tag} {side} {gate} sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc}",
                mos(f"V{side}{tag}", "vdd", gate, "vdd", "vdd", model, w, sizes["varactor_l"]),
                f"XR{side}{tag} {gate} vctrl 0 sky130_fd_pr__res_high_po W={sizes['gate_res_w']} "
                f"L={sizes['gate_res_l']}",
            ]
    lines += [".control", "set num_threads=1"]
    for vctrl in (0.4, 1.4):
        tag = f"{vctrl:g}".replace(".", "p")
        lines += [f"alter vctrl dc={vctrl}", f"ac lin 1 {F_DATA:g} {F_DATA:g}"]
        for item in (["on", "off", "load"] if vctrl == 0.4 else []) + ["v"]:
            name = f"{item}{tag}" if item == "v" else item
            lines += [f"let y{name} = -i(vp{item})",
                      f"let g_{name} = real(y{name})",
                      f"let c_{name} = imag(y{name}) / (2 * pi * {F_DATA:g})",
                      f'echo "g_{name} = $&g_{name}"', f'echo "c_{name} = $&c_{name}"']
    lines += ["quit", ".endc", ".end"]
    found = run_ac("\n".join(lines), folder, f"tank_{corner}")
    names = [f"{kind}_{item}" for kind in "gc" for item in ("on", "off", "load", "v0p4", "v1p4")]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"tank_{corner}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def voltage_limit(folder):
    """Amplitude of the committed VCO far past the regime edge at tt.

    Two bias cells add their ib_tail into itail and the tail code is 15, about
    14 mA nominal. The first cell also feeds the loads.
    """
    first, nets = bias_cell("b1", LOAD_BIAS + ("ib_tail",))
    second, extra = bias_cell("b2", ["ib_tail"])
    deck = f"""* voltage-limited amplitude
{header("tt")}
{netlists(["vco_core", "vco_caps", "bias"] + vco.LOAD_CELLS)}
.include {spice.ROOT / "spice" / "coil.spice"}
.include {spice.ROOT / "spice" / "vco.spice"}
Vdd vdd 0 {{vdd}}
Xvco tankp tankn vdd 0 0 vdd vdd vdd vdd vdd vdd vctrl itail vdd 0 vco

* tail reference from two bias cells through ammeters
{chr(10).join(first + second)}
Vref1 {nets["ib_tail"]} itail 0
Vref2 {extra["ib_tail"]} itail 0

{vco.load_lines("tankp", "tankn", bias=[nets[pin] for pin in LOAD_BIAS])}
Vctrl vctrl 0 0.9
.ic v(tankp)=0.925 v(tankn)=0.875
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p 12n 8n 4p
let vd = v(tankp) - v(tankn)
let iref = i(vref1) + i(vref2)
wrdata vlimit.txt vd iref
quit
.endc
.end
"""
    spice.run(deck, folder, "vlimit", minutes=5)
    data = spice.read_wrdata(Path(folder) / "vlimit.txt")
    check_reference(float(np.mean(data["iref"][data["time"] >= 8e-9])), 2, "vlimit")
    return vco.amplitude(data["time"], data["vd"], 8e-9)


# ---- the sweep ------------------------------------------------------------------------

def coil_conductance(inductance, freq):
    """Parallel conductance of the coil's series loss at freq, differential."""
    resistance = 2 * np.pi * F_Q * inductance / Q_COIL
    reactance = 2 * np.pi * freq * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def diff_capacitance(inductance, freq):
    return 1 / ((2 * np.pi * freq) ** 2 * inductance)


def evaluate(inductance, core_tt, core_preset, core_slow, parts_tt, parts_slow, v_limit):
    """Constraints at one inductance for every core width."""
    shunt = SHUNT_PER_NH * inductance / 1e-9
    fixed = core_tt["c"] + parts_tt["c_load"] + (shunt + ROUTES) / 2
    c_min = diff_capacitance(inductance, F_HIGH)
    c_max = diff_capacitance(inductance, F_LOW)

    unit_step = parts_tt["c_on"] - parts_tt["c_off"]
    var_swing = parts_tt["c_v0p4"] - parts_tt["c_v1p4"]
    step = (c_max - c_min) / (15 + SPAN_STEPS)
    bank_scale = step / unit_step
    var_scale = SPAN_STEPS * step / var_swing
    pad = c_min - fixed - 15 * bank_scale * parts_tt["c_off"] - var_scale * parts_tt["c_v1p4"]

    def tank_loss(parts, freq):
        scale = (freq / F_DATA) ** 2
        return (coil_conductance(inductance, freq)
                + scale * (15 * bank_scale * parts["g_on"] + var_scale * parts["g_v0p4"] + parts["g_load"]))

    gain = -core_slow["g"] / tank_loss(parts_slow, F_LOW)
    resistance = 1 / tank_loss(parts_tt, F_LOW)
    amplitude = np.minimum(4 / np.pi * core_tt["i"] * resistance, v_limit)
    edge = np.full(gain.shape, np.pi / 4 * v_limit / resistance)
    reach = core_preset["i"] >= REACH_MARGIN * edge
    feasible = (gain >= LOOP_GAIN) & (amplitude >= AMPLITUDE) & (pad >= 0) & (edge <= EDGE_LIMIT) & reach
    return {"gain": gain, "amplitude": amplitude, "pad": pad, "edge": edge, "feasible": feasible,
            "reach": core_preset["i"] - REACH_MARGIN * edge,
            "bank_scale": bank_scale, "var_scale": var_scale, "step": step}


def sweep(folder):
    folder = Path(folder)
    preset = vco.TAIL_PRESET + vco.TAIL_BASE
    core_tt = core_data("tt", TAIL_BUDGET / vco.TAIL_UNIT, folder)
    core_preset = core_data("tt", preset, folder)
    core_slow = core_data("slow", preset, folder)
    parts_tt, parts_slow = tank_parts("tt", folder), tank_parts("slow", folder)
    v_limit = voltage_limit(folder)
    results = [evaluate(inductance, core_tt, core_preset, core_slow, parts_tt, parts_slow, v_limit)
               for inductance in INDUCTANCES]
    return results, v_limit


def choose(results):
    """Smallest feasible inductance and, there, the narrowest core with the gain margin."""
    for index, result in enumerate(results):
        widths = np.nonzero(result["feasible"])[0]
        if widths.size:
            margin = widths[result["gain"][widths] >= LOOP_GAIN * GAIN_MARGIN]
            return index, int(margin[0] if margin.size else widths[0])
    raise ValueError("no inductance in the sweep meets every constraint")


def plot(results, choice, v_limit, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inductance = INDUCTANCES * 1e9
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    grid = np.array([result["feasible"] for result in results]).T
    left.contourf(inductance, NMOS_WIDTHS, grid.astype(float), levels=[0.5, 1.5], colors=["#9fd49f"])
    for key, level, style, label in (("gain", LOOP_GAIN, "r-", "start-up gain 3 (slow)"),
                                     ("amplitude", AMPLITUDE, "b--", "amplitude 1.1 V (tt)"),
                                     ("pad", 0.0, "k:", "tuning range"),
                                     ("reach", 0.0, "m-.", "preset reaches the edge")):
        field = np.array([result[key] for result in results]).T
        left.contour(inductance, NMOS_WIDTHS, field, levels=[level], colors=style[0],
                     linestyles={"-": "solid", "--": "dashed", ":": "dotted", "-.": "dashdot"}[style[1:]])
        left.plot([], [], style, label=label)
    index, width = choice
    left.plot(inductance[index], NMOS_WIDTHS[width], "ko", label="choice")
    left.set_xlabel("differential inductance (nH)")
    left.set_ylabel("NMOS pair width (um)")
    left.set_title("feasible region (shaded)", fontsize=9)
    left.legend(fontsize=7, loc="upper right")

    edge = [result["edge"][choice[1]] * 1e3 for result in results]
    right.plot(inductance, edge, "k-")
    right.axhline(EDGE_LIMIT * 1e3, color="r", linestyle="--", label=f"{EDGE_LIMIT * 1e3:g} mA limit")
    right.set_xlabel("differential inductance (nH)")
    right.set_ylabel("regime-edge tail current (mA)")
    right.set_title(f"edge current, V_lim = {v_limit:.2f} V", fontsize=9)
    right.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.sweep")
    parser.add_argument("--plot", default=str(spice.ROOT / "doc" / "plots" / "inductance_sweep.png"))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "sweep"))
    args = parser.parse_args(argv)

    results, v_limit = sweep(args.folder)
    index, width = choose(results)
    best = results[index]
    inductance = INDUCTANCES[index]
    figures = {
        "inductance_nh":   inductance * 1e9,
        "nmos_w_um":       NMOS_WIDTHS[width],
        "pmos_w_um":       NMOS_WIDTHS[width] * PMOS_RATIO,
        "loop_gain_slow":  best["gain"][width],
        "amplitude_v":     best["amplitude"][width],
        "edge_current_ma": best["edge"][width] * 1e3,
        "voltage_limit_v": v_limit,
        "bank_step_ff":    best["step"] * 1e15,
        "bank_scale":      best["bank_scale"],
        "varactor_scale":  best["var_scale"],
        "pad_diff_ff":     best["pad"][width] * 1e15,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    plot(results, (index, width), v_limit, args.plot, "inductance sweep, python3 -m kisora.sweep (tt and slow)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, vco.TankError, ValueError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
