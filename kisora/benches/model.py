# ----------------------------------------------------------------------------
# model.py  Loop model bench: blocks measured, margin and bandwidth
# ----------------------------------------------------------------------------

import importlib
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

from kisora import loop, measure, spice, tables, vco
from kisora.measure import MeasureError
from kisora.spice import SimulationError

# ---- operating conditions ------------------------------------------------------
REFERENCES    = (122.88e6, 125e6)
RATIO         = 32
GRID          = tables.VCTRL
ANCHOR        = 0.9
SWEEP_BANDS   = (0, 8, 15)
TRIM_BAND     = 8
LOAD_POINTS   = (0.5, 0.9, 1.3)
PUMP_VCTRL    = 0.9
EDGE          = 30e-12
SOURCE_OHMS   = 50

# ---- oscillator runs -------------------------------------------------------------
# 15 ns a point is enough for the settling fit to land within about 0.02 %
# of a 30 ns run, since the fit extrapolates the bias nodes' recovery.
VCO_STEP      = 5e-12
VCO_SPAN      = 15e-9
VCO_START     = 2e-9
KICK          = 0.025

PUMP_CODES    = range(8)
PUMP_BITS     = 3

# Icp x R1 is held within 5 % at every mismatch sample of the pump and bias
# benches, and the loop is judged at both ends of that spread.
ICP_R1_SPREAD = 0.05


class BenchError(MeasureError):
    pass


# ---- deck helpers -----------------------------------------------------------------

def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def deck(info, title, body, control, extra=()):
    lines = [title, spice.preamble(info, extra), body, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def subckt_ports(text, cell):
    """Port names of .subckt cell in a netlist text, continuation lines joined."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise SimulationError(f"no .subckt {cell} in the netlist")
    return found.group(1).replace("\n+", " ").split()


def instance(name, cell, ports, nets):
    """Instance line that ties each port to its net, failing on a port it does not know."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise SimulationError(f"the bench does not know how to drive port(s) {unknown} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def code_sources(codes):
    return "\n".join(f"vcode_{name} {name} 0 dc {{vdd*{int(bit)}}}" for name, bit in codes.items())


def alter_codes(codes, vdd):
    return [f"alter vcode_{name} dc = {vdd * int(bit)}" for name, bit in codes.items()]


def diodes(nets):
    return "\n".join(f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1" for net in nets)


# ---- tail trim -----------------------------------------------------------------------

def tail_trim(info, folder):
    """Trimmed tail code and trip code at this corner, from the trim's own run."""
    if importlib.util.find_spec("kisora.trim") is None:
        note = f"kisora.trim is not there, so the tables use the nominal tail code {vco.TAIL_NOMINAL}"
        progress(note)
        return vco.TAIL_NOMINAL, -1, note
    trim = importlib.import_module("kisora.trim")
    result = trim.find_trip(info, folder / "trim")
    trip = result["trip"]
    note = f"tail code {result['trimmed']} from the trim on transistors ({result['outcome']})"
    progress(note)
    return int(result["trimmed"]), -1 if trip is None else int(trip), note


# ---- oscillator -----------------------------------------------------------------------

VCO_BODY = """* VCO with its tank loads, bias from the bias cell, vctrl from a source
vsupply vdd 0 dc {{vdd}}
{stages}
{vco}
vvctrl vctrl 0 dc {anchor}
{codes}
.ic v(tankp)={{vdd/2+{kick}}} v(tankn)={{vdd/2-{kick}}}
{start}
"""


def vco_line():
    ports = subckt_ports((spice.ROOT / "spice" / "vco.spice").read_text(), "vco")
    nets = {"tankp": "tankp", "tankn": "tankn", "vctrl": "vctrl", "itail": "ib_tail", "vdd": "vdd",
            "vss": "0", "tail_fast": "0"}
    nets.update({f"band{k}": f"band{k}" for k in range(4)})
    nets.update({f"tail{k}": f"tail{k}" for k in range(4)})
    return instance("xvco", "vco", ports, nets)


def oscillator_points(info, folder, name, points):
    """Settled tank frequency at each (band, tail code, vctrl) point, one run for the list."""
    first_band, first_tail, _ = points[0]
    codes = {**bits("band", first_band, 4), **bits("tail", first_tail, 4)}
    body = VCO_BODY.format(stages=vco.stage_lines("tankp", "tankn"), vco=vco_line(), anchor=ANCHOR,
                           codes=code_sources(codes), kick=KICK, start=vco.stage_start())
    control = []
    for index, (band, tail, vctrl) in enumerate(points):
        control += alter_codes({**bits("band", band, 4), **bits("tail", tail, 4)}, info["vdd"])
        control += [f"alter vvctrl dc = {vctrl}", "save tankp tankn",
                    f"tran {VCO_STEP} {VCO_SPAN} {VCO_START} {VCO_STEP}",
                    "let tank = v(tankp) - v(tankn)", f"wrdata {name}_{index}.txt tank", "destroy all"]
    spice.run(deck(info, f"Kisora VCO points ({name})", body, "\n".join(control),
                   ["spice/coil.spice", "spice/vco.spice"]), folder, name, minutes=6)
    found = []
    for index in range(len(points)):
        data = spice.read_wrdata(folder / f"{name}_{index}.txt")
        found.append(loop.settled_frequency(data["time"], data["tank"], VCO_START))
    return found


def measure_oscillator(info, folder, tail):
    """Tank fit over every band at the trimmed code, and the push per tail code."""
    runs = {"bands": [(band, tail, ANCHOR) for band in range(16)]}
    for band in SWEEP_BANDS:
        runs[f"sweep_b{band:02d}"] = [(band, tail, v) for v in GRID if v != ANCHOR]
    neighbours = [code for code in (tail - 1, tail + 1) if 0 <= code <= 15]
    runs["push"] = [(TRIM_BAND, code, ANCHOR) for code in neighbours]

    measured = {}
    for name, points in runs.items():
        for point, freq in zip(points, oscillator_points(info, folder, name, points)):
            measured[point] = freq

    tank_points = [(band, v, f) for (band, code, v), f in measured.items() if code == tail]
    bands, vctrl, freq = (np.array(column) for column in zip(*tank_points))
    fit = loop.TankFit(bands, vctrl, freq)

    codes = sorted(neighbours + [tail])
    push_freq = [measured[(TRIM_BAND, code, ANCHOR)] for code in codes]
    push = (push_freq[-1] - push_freq[0]) / ((codes[-1] - codes[0]) * measured[(TRIM_BAND, tail, ANCHOR)])
    np.savetxt(folder / "vco_points.txt", np.array(tank_points),
               header="band vctrl_v settled_hz, at the trimmed tail code")
    return fit, push


# ---- pump ------------------------------------------------------------------------------

PUMP_BODY = """* pump into a held control voltage, bias from the bias cell
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
{pump}
vvctrl vctrl 0 dc {vctrl}
rup   up_src  up  {ohms}
rupb  upb_src upb {ohms}
rdn   dn_src  dn  {ohms}
rdnb  dnb_src dnb {ohms}
vup   up_src  0 pwl(0 0 15n 0 {rise1} {{vdd}} 30n {{vdd}} {fall1} 0)
vupb  upb_src 0 pwl(0 {{vdd}} 15n {{vdd}} {rise1} 0 30n 0 {fall1} {{vdd}})
vdn   dn_src  0 pwl(0 0 45n 0 {rise2} {{vdd}})
vdnb  dnb_src 0 pwl(0 {{vdd}} 45n {{vdd}} {rise2} 0)
{codes}
"""


def pump_line(info, vctrl="vctrl"):
    ports = subckt_ports(info["netlist"].read_text(), "cp")
    nets = {name: name for name in ("up", "upb", "dn", "dnb", "preset")}
    nets.update({"vctrl": vctrl, "iref": "ib_cp", "vdd": "vdd", "vss": "0"})
    nets.update({f"icp{k}": f"icp{k}" for k in range(PUMP_BITS)})
    return instance("xpump", "cp", ports, nets)


def measure_pump(info, folder):
    """Mean of the up and dn currents into vctrl at every pump code, in A."""
    codes = {**bits("icp", 0, PUMP_BITS), "preset": 0}
    body = PUMP_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
                            pump=pump_line(info), vctrl=PUMP_VCTRL, ohms=SOURCE_OHMS, rise1=15e-9 + EDGE,
                            fall1=30e-9 + EDGE, rise2=45e-9 + EDGE, codes=code_sources(codes))
    control = []
    for code in PUMP_CODES:
        control += alter_codes(bits("icp", code, PUMP_BITS), info["vdd"])
        control += ["save vvctrl#branch", "tran 10p 60n 0 50p", "let into = i(vvctrl)",
                    f"wrdata pump_{code}.txt into", "destroy all"]
    spice.run(deck(info, "Kisora pump current by code", body, "\n".join(control)), folder, "pump", minutes=4)

    currents = []
    for code in PUMP_CODES:
        data = spice.read_wrdata(folder / f"pump_{code}.txt")

        def mean(start, stop):
            inside = (data["time"] > start) & (data["time"] < stop)
            if inside.sum() < 5:
                raise BenchError(f"pump code {code}: too few points between {start:g} and {stop:g} s")
            return float(np.mean(data["into"][inside]))

        idle = mean(8e-9, 15e-9)
        up, down = mean(22e-9, 30e-9) - idle, mean(52e-9, 60e-9) - idle
        if not up > 0 > down:
            raise BenchError(f"pump code {code}: up {up:.3e} A and dn {down:.3e} A have the wrong signs")
        currents.append(0.5 * (up - down))
    return currents


# ---- pump against vctrl ------------------------------------------------------------------

# The pump's output current against vctrl, for the model's time-domain path.
# Each code is held at a DC point with up or dn held, closer spaced where
# the output devices run out of headroom. Under the kit's ngspice settings
# every point of a DC sweep restarts with gmin stepping (about 0.16 s at tt),
# so the points are few and uneven. The idle current is left in, since it is
# under 0.1 nA over the whole range.
SWEEP_LEVELS  = (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2,
                 1.3, 1.4, 1.45, 1.5, 1.55, 1.6, 1.65, 1.7, 1.75, 1.8)
SWEEP_STATES  = {"up": (1, 0), "dn": (0, 1)}

SWEEP_BODY = """* pump with one request held, vctrl from a source, bias from the bias cell
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
{pump}
vvctrl vctrl 0 dc {vctrl}
{codes}
"""


def measure_pump_curves(info, folder, codes=PUMP_CODES):
    """Up and dn currents into vctrl against vctrl for each code, as (vctrl, {code: (up, dn)})."""
    requests = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = SWEEP_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
                             pump=pump_line(info), vctrl=PUMP_VCTRL,
                             codes=code_sources({**bits("icp", 0, PUMP_BITS), "preset": 0, **requests}))
    # Each point is appended to its file, so files of an earlier run go first.
    files = {(code, state): Path(folder) / f"sweep_{code}_{state}.txt" for code in codes for state in SWEEP_STATES}
    for path in files.values():
        path.unlink(missing_ok=True)
    control = ["unset wr_vecnames", "set appendwrite"]
    for code in codes:
        control += alter_codes(bits("icp", code, PUMP_BITS), info["vdd"])
        for state, (up, down) in SWEEP_STATES.items():
            control += alter_codes({"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}, info["vdd"])
            control += [f"foreach level {' '.join(f'{v:g}' for v in SWEEP_LEVELS)}",
                        "alter vvctrl dc = $level", "op", "let into = i(vvctrl)", "let level = v(vctrl)",
                        f"wrdata {files[code, state].name} level into", "destroy all", "end"]
    spice.run(deck(info, "Kisora pump current against vctrl", body, "\n".join(control)), folder, "sweep",
              minutes=4)

    grid = np.array(SWEEP_LEVELS)
    curves = {}
    for code in codes:
        into = {}
        for state in SWEEP_STATES:
            path = files[code, state]
            points = np.loadtxt(path, ndmin=2)[:, -2:] if path.is_file() else np.zeros((0, 2))
            if points.shape != (grid.size, 2) or not np.allclose(points[:, 0], grid, atol=1e-6):
                raise BenchError(f"pump sweep, code {code} {state}: {len(points)} of {grid.size} points")
            into[state] = points[:, 1]
        curves[code] = (into["up"], into["dn"])
    return grid, curves


# ---- filter, pump output and control input -------------------------------------------

FILTER_BODY = """* filter alone
vac vctrl 0 dc {vctrl} ac 1
xlpf vctrl 0 0 lpf
"""

OUTPUT_BODY = """* idle pump output, bias from the bias cell
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
{pump}
vac vctrl 0 dc {vctrl} ac 1
{codes}
"""

INPUT_BODY = """* control input of the VCO, small signal at its operating point
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
{vco}
vac vctrl 0 dc {vctrl} ac 1
{codes}
"""

AC_OUT = ("let yre = real(-i(vac))\nlet yim = imag(-i(vac))\nlet hz = real(frequency)\n"
          "wrdata {name}.txt hz yre yim\ndestroy all")


def admittance(folder, name):
    data = spice.read_wrdata(folder / f"{name}.txt")
    return data["hz"], data["yre"] + 1j * data["yim"]


def measure_filter(info, folder):
    control = "ac dec 10 10k 10g\n" + AC_OUT.format(name="filter")
    spice.run(deck(info, "Kisora loop filter", FILTER_BODY.format(vctrl=PUMP_VCTRL), control), folder, "filter",
              minutes=2)
    return loop.fit_filter(*admittance(folder, "filter"))


def measure_pump_output(info, folder):
    """Capacitance that the idle pump puts directly on vctrl, from 1 to 30 MHz.

    Above about 50 MHz the idle-node buffer's loop lifts the output
    capacitance by 20 % at slow, well outside the loop's band.
    """
    codes = {**bits("icp", 3, PUMP_BITS), "preset": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = OUTPUT_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
                              pump=pump_line(info), vctrl=PUMP_VCTRL, codes=code_sources(codes))
    control = "ac dec 10 1meg 30meg\n" + AC_OUT.format(name="pump_output")
    spice.run(deck(info, "Kisora idle pump output", body, control), folder, "pump_output", minutes=2)
    freq, value = admittance(folder, "pump_output")
    capacitance = value.imag / (2 * np.pi * freq)
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0)):
        raise BenchError("the idle pump output does not look capacitive")
    if np.max(capacitance) > 1.2 * np.min(capacitance):
        raise BenchError(f"the idle pump output capacitance moves from {np.min(capacitance):.3e} "
                         f"to {np.max(capacitance):.3e} F over 1-30 MHz")
    return float(np.mean(capacitance))


def measure_control_input(info, folder, tail):
    """Series R-C of the VCO's control input at each LOAD_POINTS voltage.

    The sweep stops at ten times the crossover. Above about 50 MHz the
    varactor network shows more than one time constant, which one R-C can't
    follow, and the loop's phase no longer depends on it.
    """
    codes = {**bits("band", TRIM_BAND, 4), **bits("tail", tail, 4)}
    body = INPUT_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_cp"]),
                             vco=vco_line(), vctrl=LOAD_POINTS[0], codes=code_sources(codes))
    control = []
    for k, v in enumerate(LOAD_POINTS):
        control += [f"alter vac dc = {v}", "ac dec 10 100k 30meg", AC_OUT.format(name=f"control_input_{k}")]
    spice.run(deck(info, "Kisora VCO control input", body, "\n".join(control),
                   ["spice/coil.spice", "spice/vco.spice"]), folder, "control_input", minutes=2)
    return [loop.fit_series_rc(*admittance(folder, f"control_input_{k}")) for k in range(len(LOAD_POINTS))]


def wire_load():
    """cw_vctrl of kisora_core, the estimated route on vctrl."""
    text = (spice.ROOT / "spice" / "kisora.spice").read_text()
    found = re.findall(r"(?im)^cw_vctrl\s+vctrl\s+vss\s+([0-9.]+)([fp])\s*$", text)
    if len(found) != 1:
        raise BenchError("spice/kisora.spice must hold exactly one cw_vctrl line in fF or pF")
    value, unit = found[0]
    return float(value) * {"f": 1e-15, "p": 1e-12}[unit.lower()]


# ---- detector ------------------------------------------------------------------------

PFD_BODY = """* detector with aligned inputs into the pump, bias from the bias cell
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
{pfd}
{pump}
vvctrl vctrl 0 dc {vctrl}
vclock clock 0 pulse(0 {{vdd}} 2n {edge} {edge} {high} {period})
rref clock ref {ohms}
rdiv clock div {ohms}
cw_ref ref 0 8f
cw_div div 0 8f
cslip slip 0 2f
{codes}
"""


def measure_detector(info, folder):
    """Reset delay of the detector: the up and dn pulse widths with aligned inputs."""
    period = 1.0 / REFERENCES[-1]
    ports = subckt_ports(info["netlist"].read_text(), "pfd")
    nets = {name: name for name in ("ref", "div", "up", "upb", "dn", "dnb", "slip")}
    nets.update({"vdd": "vdd", "vss": "0"})
    codes = {**bits("icp", 3, PUMP_BITS), "preset": 0}
    body = PFD_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
                           pfd=instance("xpfd", "pfd", ports, nets), pump=pump_line(info), vctrl=PUMP_VCTRL,
                           edge=EDGE, high=period / 2 - EDGE, period=period, ohms=SOURCE_OHMS,
                           codes=code_sources(codes))
    control = "save up dn\ntran 2p 34n 0 5p\nwrdata pfd.txt v(up) v(dn)"
    spice.run(deck(info, "Kisora detector reset delay", body, control), folder, "pfd", minutes=2)
    data = spice.read_wrdata(folder / "pfd.txt")
    half = info["vdd"] / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = measure.crossings(data["time"], data[name], half, "rise")
        fall = measure.crossings(data["time"], data[name], half, "fall")
        rise = rise[rise > 2e-9 + period]
        if rise.size < 2:
            raise BenchError(f"{name} gave {rise.size} pulses after the first reference cycle")
        ends = [fall[fall > start][0] for start in rise if np.any(fall > start)]
        widths += [end - start for start, end in zip(rise, ends)]
    widths = np.array(widths)
    if np.max(widths) > 0.25 * period:
        raise BenchError(f"a detector pulse of {np.max(widths) * 1e12:.0f} ps with aligned inputs")
    return float(np.mean(widths))


# ---- lock time ------------------------------------------------------------------------

def lock_time(table_path, pump_path, folder):
    """Worse lock time of the two references, the logic's pump model on the measured pump table."""
    if importlib.util.find_spec("kisora.logic") is None:
        progress("kisora.logic is not there, so lock_us is not printed")
        return None
    logic = importlib.import_module("kisora.logic")
    logic.read_table(table_path)
    tables.read_pump_table(pump_path)
    vvp = logic.compile_bench(folder / "lock")
    times = []
    for reference in REFERENCES:
        label = f"lock_time_{int(round(reference))}"
        result = logic.run_case(vvp, folder / "lock", label, "lock", table_path,
                                ["+strap=0", f"+ref_a_hz={reference:.9g}", "+ref_b_hz=0",
                                 f"+pump_table={pump_path.resolve()}", logic.supply_option(table_path)])
        if not result["lock_us"]:
            raise BenchError(f"{label}: no lock on {table_path}")
        times.append(result["lock_us"][0] * 1e-6)
    return measure.worst(times)


# ---- bench ----------------------------------------------------------------------------

def measure_blocks(info, folder):
    """Every block the model needs, measured at the corner of info.

    Returns a dict: table (the shared VCO and loop table), fit (the tank
    fit), loads (rows of vctrl, load_r, load_c), parts (the pieces of C2)
    and note (where the tail code came from).
    """
    trimmed, trip, note = tail_trim(info, folder)
    fit, push = measure_oscillator(info, folder, trimmed)
    progress(f"tank fit misses its points by {100 * fit.worst_error():.3f} % at most")
    icp = measure_pump(info, folder)
    sweep, curves = measure_pump_curves(info, folder)
    r1, c1, c2_drawn = measure_filter(info, folder)
    c2_pump = measure_pump_output(info, folder)
    inputs = measure_control_input(info, folder, trimmed)
    pfd_delay = measure_detector(info, folder)

    load_r, load_c = inputs[LOAD_POINTS.index(ANCHOR)]
    parts = {"drawn": c2_drawn, "pump": c2_pump, "wire": wire_load()}
    table = {
        "corner":        info["name"] or "unnamed",
        "tail_trim":     trimmed,
        "tail_trip":     trip,
        "push_per_code": push,
        "vctrl":         np.array(GRID),
        "band":          np.array([fit.frequency(band, GRID) for band in range(16)]),
        "icp":           np.array(icp),
        "r1":            r1,
        "c1":            c1,
        "c2":            sum(parts.values()),
        "load_r":        load_r,
        "load_c":        load_c,
        "pfd_delay":     pfd_delay,
    }
    tables.check_table(table, "measured table")
    pump = {"corner": table["corner"], "vctrl": sweep,
            "up": np.array([curves[code][0] for code in PUMP_CODES]),
            "down": np.array([curves[code][1] for code in PUMP_CODES])}
    tables.check_pump_table(pump, "measured pump table")
    loads = [(v, r, c) for v, (r, c) in zip(LOAD_POINTS, inputs)]
    return {"table": table, "pump": pump, "fit": fit, "loads": loads, "parts": parts, "note": note}


def pump_figures(pump, icp):
    """Where the pump keeps 90 % of its current, and its swept current against the pulsed one."""
    spans = [tables.pump_curve(pump, code).span(PUMP_VCTRL) for code in PUMP_CODES]
    middle = [0.5 * (curve.up(PUMP_VCTRL) - curve.down(PUMP_VCTRL))
              for curve in (tables.pump_curve(pump, code) for code in PUMP_CODES)]
    error = max(abs(swept / pulsed - 1) for swept, pulsed in zip(middle, icp))
    return {"pump_low_v": max(low for low, _ in spans), "pump_high_v": min(high for _, high in spans),
            "pump_sweep_error_pct": 100 * error}


def spread_figures(table, codes, loads):
    """Margin and crossover range with every code's Icp ICP_R1_SPREAD low and high."""
    figures = {}
    for name, scale in (("low", 1 - ICP_R1_SPREAD), ("high", 1 + ICP_R1_SPREAD)):
        result = tables.loop_figures({**table, "icp": table["icp"] * scale}, codes, 1.0 / min(REFERENCES), loads)
        figures.update({f"pm_icp_{name}_deg":     result["pm_min"],
                        f"bw_min_icp_{name}_mhz": result["bw_min"] / 1e6,
                        f"bw_max_icp_{name}_mhz": result["bw_max"] / 1e6})
    return figures


def main():
    info = spice.corner()
    folder = info["folder"]
    blocks = measure_blocks(info, folder)
    table, fit, parts = blocks["table"], blocks["fit"], blocks["parts"]
    table_path = folder / f"vco_table_{table['corner']}.txt"
    tables.write_table(table_path, table, [f"Model bench table at {table['corner']}, {blocks['note']}"])
    pump_path = folder / f"pump_table_{table['corner']}.txt"
    tables.write_pump_table(pump_path, blocks["pump"],
                            [f"Model bench pump table at {table['corner']}, up and dn currents into vctrl in A"])

    codes = tables.read_pump_codes(tables.PUMP_CODES_PATH)
    result = tables.loop_figures(table, codes, 1.0 / min(REFERENCES), blocks["loads"])
    spread = np.array([c for _, _, c in blocks["loads"]])

    figures = {
        "tail_trim":         table["tail_trim"],
        "tail_trip":         table["tail_trip"],
        "push_ppm_code":     1e6 * table["push_per_code"],
        "fit_error_pct":     100 * fit.worst_error(),
        "fit_beta":          fit.beta,
        "f_low_ghz":         table["band"].min() / 1e9,
        "f_high_ghz":        table["band"].max() / 1e9,
        **{f"icp_ua_c{code}": 1e6 * current for code, current in enumerate(table["icp"])},
        "r1_kohm":           table["r1"] / 1e3,
        "c1_pf":             table["c1"] * 1e12,
        "c2_pf":             table["c2"] * 1e12,
        "c2_drawn_pf":       parts["drawn"] * 1e12,
        "c2_pump_pf":        parts["pump"] * 1e12,
        "load_r_ohm":        table["load_r"],
        "load_c_pf":         table["load_c"] * 1e12,
        "load_c_spread_pct": 100 * (spread.max() / spread.min() - 1),
        "pfd_delay_ps":      table["pfd_delay"] * 1e12,
        "pm_deg":            result["pm_min"],
        "pm_band":           result["pm_band"],
        "pm_vctrl":          result["pm_vctrl"],
        "bw_min_mhz":        result["bw_min"] / 1e6,
        "bw_min_band":       result["bw_min_band"],
        "bw_max_mhz":        result["bw_max"] / 1e6,
        "bw_max_band":       result["bw_max_band"],
        "f3db_min_mhz":      result["f3db_min"] / 1e6,
        "f3db_max_mhz":      result["f3db_max"] / 1e6,
        **spread_figures(table, codes, blocks["loads"]),
        **pump_figures(blocks["pump"], table["icp"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    lock = lock_time(table_path, pump_path, folder)
    if lock is not None:
        print(f"lock_us = {lock * 1e6:.6g}", flush=True)


if __name__ == "__main__":
    # The trim and the logic raise errors of their own, each a RuntimeError or a ValueError.
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
