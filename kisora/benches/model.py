# ----------------------------------------------------------------------------
# model.py  Loop model bench: blocks measured, margin and bandwidth
# ----------------------------------------------------------------------------

import importlib
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from kisora import jitter, loop, measure, phase_noise, spice, tables, vco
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
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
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
    body = PUMP_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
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
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
{pump}
vvctrl vctrl 0 dc {vctrl}
{codes}
"""


def measure_pump_curves(info, folder, codes=PUMP_CODES):
    """Up and dn currents into vctrl against vctrl for each code, as (vctrl, {code: (up, dn)})."""
    requests = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = SWEEP_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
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
              minutes=8)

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
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
{pump}
vac vctrl 0 dc {vctrl} ac 1
{codes}
"""

INPUT_BODY = """* control input of the VCO, small signal at its operating point
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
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
    body = OUTPUT_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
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
    body = INPUT_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_cp", "ib_clk"]),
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
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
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
    body = PFD_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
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

# Lock from reset is run with each reference started at these shares of its
# period, since where the reference's edges fall against the logic's reset
# moves every count of the search by up to one and the loop's first edges.
LOCK_PHASES = (0.0, 0.1, 0.25, 0.4, 0.55, 0.7, 0.85)


def reference_name(reference):
    """A reference in units of 10 kHz, as figure and run names carry it: 12288, 12500."""
    return f"{int(round(reference / 1e4))}"


def lock_label(reference, phase):
    return f"lock_{reference_name(reference)}_p{int(round(100 * phase)):02d}"


def lock_time(table_path, pump_path, folder, vdd):
    """Lock time from reset in s for each reference, the worst over LOCK_PHASES.

    The logic's pump model runs on the measured pump table, and the filter
    presets vctrl to half of this run's supply.
    """
    if importlib.util.find_spec("kisora.logic") is None:
        progress("kisora.logic is not there, so lock_us is not printed")
        return None
    logic = importlib.import_module("kisora.logic")
    logic.read_table(table_path)
    tables.read_pump_table(pump_path)
    vvp = logic.compile_bench(folder / "lock")
    worst = {}
    for reference in REFERENCES:
        times = []
        for phase in LOCK_PHASES:
            label = lock_label(reference, phase)
            result = logic.run_case(vvp, folder / "lock", label, "lock", table_path,
                                    ["+strap=0", f"+ref_a_hz={reference:.9g}", "+ref_b_hz=0",
                                     f"+delay_ps={1e12 * phase / reference:.3f}",
                                     f"+pump_table={pump_path.resolve()}", f"+vdd={vdd:.6g}"])
            if not result["lock_us"]:
                raise BenchError(f"{label}: no lock within the bench's limit on {table_path}")
            times.append(result["lock_us"][0] * 1e-6)
            progress(f"lock from reset, {reference / 1e6:g} MHz at phase {phase:g}: {1e6 * times[-1]:.2f} us")
        worst[reference] = measure.worst(times)
    return worst


# ---- locked-loop phase noise -------------------------------------------------------------

# The VCO's noise takes the vco_noise bench's runs (gains, kicks, held tank and
# tail node) at this bench's lock point, over the offsets of NOISE_SWEEP, which
# costs about 1.5 CPU-minutes, so the loop's noise is integrated at tt only.
NOISE_CORNERS   = ("tt",)
CARRIER         = 4.0e9
NOISE_REF       = 125e6
NOISE_SWEEP     = "dec 2 10k 100meg"
REPORT_OFFSETS  = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
ESTIMATE        = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, "
                   "so the loop's phase noise comes from .noise densities, the VCO's ISF and gains, "
                   "and the closed-loop transfers of the model")

# ---- edge-forming stages ---------------------------------------------------------------
# Each edge on the way from the tank to the detector, and from the reference
# pin to the detector, is taken to add the converter's measured edge jitter:
# two cml_div2, cml2cmos, three tspc_div2 and the detector's div input, then
# refmux's two gates and the detector's ref input.
DIVIDER_EDGES   = 7
REFERENCE_EDGES = 3
EDGE_STEP       = 2e-12
EDGE_SPAN       = 8e-9
EDGE_WINDOW     = 4e-9
EDGE_BAND       = (1e6, 10e9)
TANK_OHMS       = 200

EDGE_BODY = """* divider's CML stages and converter, and the output buffer, from a tank stand-in
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
vsp src_p 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {carrier}) ac 1
vsn src_n 0 dc {{vdd/2}} sin({{vdd/2}} {minus} {carrier})
rsp src_p tankp {ohms}
rsn src_n tankn {ohms}
{stages}
* first tspc_div2's clock devices on the converter
xc2cp div4b div4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5
xc2cn div4b div4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3
cw_div4 div4 0 3f
xbuf tankp tankn clk_outp clk_outn ib_clk vdd 0 cml_buf
cpin clk_outp clk_outn 250f
"""

CHAIN = """xcml1 tankp tankn div2p div2n ib_div1 vdd 0 cml_div2
xcml2 div2p div2n div4p div4n ib_div2 vdd 0 cml_div2
xc2c div4p div4n div4 ib_c2c vdd 0 cml2cmos
.ic v(xcml1.mp)={vdd-0.05} v(xcml1.mn)={vdd-0.35} v(xcml2.mp)={vdd-0.05} v(xcml2.mn)={vdd-0.35}"""

# The .noise deck drives the converter straight from the stand-in, because
# a cml_div2 held at DC sits at its latch's balance point.
HELD_CHAIN = "xc2c tankp tankn div4 ib_c2c vdd 0 cml2cmos"

PUMP_NOISE_BODY = """* pump with its requests held, vctrl held at the lock point, bias from the bias cell
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
{pump}
vvctrl vctrl 0 dc {vctrl} ac 1
hsense sense 0 vvctrl 1
{codes}
"""


def noise_lock_point(fit, target=CARRIER):
    """Band whose lock point for target lies nearest ANCHOR, with vctrl and Kvco there."""
    found = {}
    for band in range(16):
        def miss(v, band=band):
            return float(fit.frequency(band, v)) - target
        if miss(GRID[0]) * miss(GRID[-1]) > 0:
            continue
        found[band] = brentq(miss, GRID[0], GRID[-1], xtol=1e-6)
    if not found:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz between {GRID[0]} and {GRID[-1]} V")
    band = min(found, key=lambda b: abs(found[b] - ANCHOR))
    return band, float(found[band]), float(fit.kvco(band, found[band]))


def read_noise_raw(path):
    """Vectors of an ngspice ASCII raw file of a real noise sweep.

    A swept run adds a grid field to the frequency's line, which the
    vco_noise bench's single-frequency reader does not take.
    """
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    head, _, values = path.read_text().partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+(?:\s+grid=\d+)?\s*$", head.split("Variables:", 1)[-1])
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not names or not count or not points or int(count.group(1)) != len(names):
        raise BenchError(f"{path.name}: unreadable header")
    words = values.split()
    if len(words) != int(points.group(1)) * (len(names) + 1):
        raise BenchError(f"{path.name}: {len(words)} values do not fit {points.group(1)} points of {len(names)} vectors")
    table = np.array(words, dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_rows(raw, name):
    if "frequency" not in raw or raw["frequency"].size < 2:
        raise BenchError(f"{name} holds no swept frequencies")
    return raw["frequency"]


def device_flicker(vco_noise, raw, row, keep):
    """Sum over the devices that keep() passes of their flicker power at one row."""
    parts = vco_noise.device_noise(raw, "1overf", row)
    return sum(value ** 2 for device, value in parts.items() if keep(device))


# ---- VCO --------------------------------------------------------------------------------

def vco_spectrum(vco_noise, info, folder, band, tail, vctrl, points, phases, sensitivity, gains, period):
    """Free-running L(f) of the VCO and of its supply at the stated density, at the swept offsets."""
    points_p, points_n, points_tail = points
    carrier = 1 / period
    control = ["set filetype=ascii", "option sparse"]
    for k, (vp, vn) in enumerate(zip(points_p, points_n)):
        control += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}",
                    f"noise v(hd) vhp lin 1 {carrier:.6e} {carrier:.6e} 1", "setplot noise1",
                    f"write carrier_{k}.raw", "destroy all",
                    f"noise v(hd) vhp {NOISE_SWEEP} 1", "setplot noise1", f"write slow_{k}.raw", "destroy all"]
        if k % vco_noise.GATE_EVERY == 0:
            for gate in vco_noise.GATES:
                control += [f"noise v(xvco.xcaps.{gate}) vhp {NOISE_SWEEP} 1", "setplot noise1",
                            f"write {gate}_{k}.raw", "destroy all"]
    spice.run(vco_noise.deck(info, "* VCO device noise over the offsets",
                             vco_noise.body(band, tail, vctrl, vco_noise.HELD_TANK), "\n".join(control)),
              folder, "vco_held", minutes=6)

    held = "\n".join([vco_noise.HELD_TANK, f"vtailhold {vco_noise.TAIL_NODE} 0 dc 0.3",
                      "htail tailsense 0 vtailhold 1"])
    control = ["set filetype=ascii", "option sparse"]
    for k, (vp, vn, vt) in enumerate(zip(points_p, points_n, points_tail)):
        control += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}", f"alter vtailhold dc = {vt:.6f}",
                    f"noise v(tailsense) vhp {NOISE_SWEEP} 1", "setplot noise1", f"write tailline_{k}.raw",
                    "destroy all"]
    spice.run(vco_noise.deck(info, "* VCO tail-node noise current over the offsets",
                             vco_noise.body(band, tail, vctrl, held), "\n".join(control)),
              folder, "tail_held", minutes=4)

    count = vco_noise.BIAS_POINTS
    grid = phase_noise.resample(phases, sensitivity, count)
    offsets = noise_rows(read_noise_raw(folder / "slow_0.raw"), "slow_0.raw")

    # tank: white at the carrier through the ISF squared
    white = np.zeros(count)
    for k in range(count):
        raw = read_noise_raw(folder / f"carrier_{k}.raw")
        white[k] = sum(value ** 2 for value in vco_noise.device_noise(raw).values())
    tank_white = np.array([phase_noise.white(grid, white, f) for f in offsets])

    # tank: each device's flicker at each offset, less the tail line's
    flicker = {}
    for k in range(count):
        raw = read_noise_raw(folder / f"slow_{k}.raw")
        if not np.allclose(raw.get("frequency", []), offsets, rtol=1e-9):
            raise BenchError(f"slow_{k}.raw holds other offsets than slow_0.raw")
        for row in range(offsets.size):
            for device, value in vco_noise.device_noise(raw, "1overf", row).items():
                if vco_noise.tail_line_group(device) is None:
                    flicker.setdefault(device, np.zeros((offsets.size, count)))[row, k] = value
    tank_flicker = np.array([phase_noise.flicker(grid, np.array([rows[row] for rows in flicker.values()]), f)
                             for row, f in enumerate(offsets)])

    # varactor gates through their Hz/V
    sampled = range(0, count, vco_noise.GATE_EVERY)
    varactor = np.zeros(offsets.size)
    for gate in vco_noise.GATES:
        density = np.mean([read_noise_raw(folder / f"{gate}_{k}.raw")["onoise_spectrum"] ** 2
                           for k in sampled], axis=0)
        if density.shape != offsets.shape:
            raise BenchError(f"the {gate} runs hold other offsets than the tank's")
        varactor += [phase_noise.modulation(gains[gate], value, f) for value, f in zip(density, offsets)]

    # tail line through the pushing in Hz/A
    line = tail_line_spectrum(vco_noise, folder, offsets)
    tail_line = np.array([sum(phase_noise.current_share(gains["tail"], line[group][row], f)
                              for group in vco_noise.TAIL_LINE) for row, f in enumerate(offsets)])

    supply = np.array([phase_noise.modulation(gains["supply"], vco_noise.SUPPLY_DENSITY ** 2, f) for f in offsets])
    parts = {"tank_white": tank_white, "tank_flicker": tank_flicker, "varactor_bias": varactor,
             "tail_line": tail_line}
    return offsets, parts, supply


def tail_line_spectrum(vco_noise, folder, offsets):
    """Noise current (A^2/Hz) of each tail-line group into the held tail node at each offset.

    As in the vco_noise bench, a device's white part is averaged in power over
    the bias points and its flicker part through its mean amplitude.
    """
    count = vco_noise.BIAS_POINTS
    white = {group: np.zeros((offsets.size, count)) for group in vco_noise.TAIL_LINE}
    slow = {}
    for k in range(count):
        raw = read_noise_raw(folder / f"tailline_{k}.raw")
        if not np.allclose(raw.get("frequency", []), offsets, rtol=1e-9):
            raise BenchError(f"tailline_{k}.raw holds other offsets than the tank's runs")
        for row in range(offsets.size):
            totals = vco_noise.device_noise(raw, row=row)
            parts = vco_noise.device_noise(raw, "1overf", row)
            for device, value in totals.items():
                group = vco_noise.tail_line_group(device)
                if group is None:
                    if value > 0 and ".xcore." in "." + device and not re.search(vco_noise.PAIRS, "." + device):
                        raise BenchError(f"{device} drives the held tail node but lies in no tail-line group")
                    continue
                white[group][row, k] += max(value ** 2 - parts[device] ** 2, 0.0)
                slow.setdefault(device, np.zeros((offsets.size, count)))[row, k] = parts[device]
    if not slow:
        raise BenchError("the tail-node noise runs list no tail-line device")

    densities = {}
    for group in vco_noise.TAIL_LINE:
        devices = [device for device in slow if vco_noise.tail_line_group(device) == group]
        values = []
        for row in range(offsets.size):
            rows = np.array([slow[device][row] for device in devices]).reshape(-1, count)
            white_rows = np.vstack([white[group][row], np.zeros((rows.shape[0], count))])
            flicker_rows = np.vstack([np.zeros(count), rows])
            values.append(float(np.sum(phase_noise.baseband(white_rows, flicker_rows))))
        densities[group] = np.array(values)
    return densities


# ---- pump and detector -----------------------------------------------------------------

def pump_noise(vco_noise, info, folder, code, vctrl):
    """Noise current (A^2/Hz) into vctrl held at the lock point with up and dn both on, and both off.

    Returns the offsets and, for each state, its white and flicker parts.
    """
    requests = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = PUMP_NOISE_BODY.format(loads=diodes(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
                                  pump=pump_line(info), vctrl=f"{vctrl:.6f}",
                                  codes=code_sources({**bits("icp", code, PUMP_BITS), "preset": 0, **requests}))
    control = ["set filetype=ascii", "option sparse"]
    for state, level in (("on", 1), ("off", 0)):
        control += alter_codes({"up": level, "upb": 1 - level, "dn": level, "dnb": 1 - level}, info["vdd"])
        control += [f"noise v(sense) vvctrl {NOISE_SWEEP} 1", "setplot noise1", f"write pump_{state}.raw",
                    "destroy all"]
    spice.run(deck(info, "Kisora pump noise at the lock point", body, "\n".join(control)), folder, "pump_noise",
              minutes=2)

    found = {}
    offsets = None
    for state in ("on", "off"):
        raw = read_noise_raw(folder / f"pump_{state}.raw")
        rows = noise_rows(raw, f"pump_{state}.raw")
        if offsets is not None and not np.allclose(rows, offsets, rtol=1e-9):
            raise BenchError("the pump's two noise runs hold different offsets")
        offsets = rows
        found[state] = split_noise(raw, f"pump_{state}.raw")[1:]
    return offsets, found


def split_noise(raw, name):
    """Offsets, and the white and flicker power of the output noise of a swept noise run.

    The flicker part is the sum of every device's 1overf component, and the
    white part the rest of the total.
    """
    from kisora.benches import vco_noise

    rows = noise_rows(raw, name)
    if "onoise_spectrum" not in raw:
        raise BenchError(f"{name} holds no onoise_spectrum")
    total = raw["onoise_spectrum"] ** 2
    flicker = np.array([device_flicker(vco_noise, raw, row, lambda device: True) for row in range(rows.size)])
    if np.any(flicker > total * (1 + 1e-9)):
        raise BenchError(f"{name}: the devices' flicker exceeds the total noise")
    return rows, np.clip(total - flicker, 0.0, None), flicker


# ---- dividers and output buffer -----------------------------------------------------------

def edge_noise(vco_noise, info, folder, amplitude):
    """Edge jitter (s rms) of the converter and the buffer's added L at the carrier.

    The converter's jitter is the noise of its first stage's output (x2),
    held at the balance point, over EDGE_BAND, divided by that node's slope
    at its crossings in the running chain. The buffer's L is its own
    devices' differential output noise at the carrier, inputs balanced,
    over the square of its peak differential output.
    """
    common = dict(amplitude=amplitude, minus=-amplitude, carrier=CARRIER, ohms=TANK_OHMS)
    loads = ["ib_pk", "ib_tail", "ib_cp"]
    running = EDGE_BODY.format(stages=CHAIN, loads=diodes(loads), **common)
    held = EDGE_BODY.format(stages=HELD_CHAIN, loads=diodes(loads + ["ib_div1", "ib_div2"]), **common)

    control = ["save tankp tankn clk_outp clk_outn xc2c.x2 div4",
               f"tran {EDGE_STEP:g} {EDGE_SPAN:g} 0 {EDGE_STEP:g}",
               "wrdata edges.txt v(clk_outp) v(clk_outn) v(xc2c.x2) v(div4)"]
    spice.run(deck(info, "Kisora divider and buffer edges", running, "\n".join(control)), folder, "edges", minutes=2)
    control = ["set filetype=ascii", "option sparse",
               f"noise v(xc2c.x2) vsp dec 5 {EDGE_BAND[0]:g} {EDGE_BAND[1]:g} 1", "setplot noise1",
               "write c2c_noise.raw", "destroy all",
               f"noise v(clk_outp,clk_outn) vsp lin 1 {CARRIER:g} {CARRIER:g} 1", "setplot noise1",
               "write buffer_noise.raw", "destroy all"]
    spice.run(deck(info, "Kisora converter and buffer noise", held, "\n".join(control)), folder, "edge_noise",
              minutes=2)

    data = spice.read_wrdata(folder / "edges.txt")
    keep = data["time"] >= EDGE_SPAN - EDGE_WINDOW
    time = data["time"][keep]
    output = data["v(clk_outp)"][keep] - data["v(clk_outn)"][keep]
    swing = 0.5 * (np.max(output) - np.min(output))
    node = data["v(xc2c.x2)"][keep]
    middle = 0.5 * (np.max(node) + np.min(node))
    slope = np.gradient(node, time)
    edges = np.concatenate([measure.crossings(time, node, middle, "rise"),
                            measure.crossings(time, node, middle, "fall")])
    if edges.size < 4 or not swing > 0:
        raise BenchError(f"the converter gave {edges.size} crossings and the buffer {swing:.3g} V in the window")
    speed = float(np.mean(np.abs(np.interp(edges, time, slope))))

    raw = read_noise_raw(folder / "c2c_noise.raw")
    rows = noise_rows(raw, "c2c_noise.raw")
    density = np.array([sum(value ** 2 for device, value in vco_noise.device_noise(raw, row=row).items()
                            if ".xc2c." in "." + device) for row in range(rows.size)])
    if not np.any(density > 0):
        raise BenchError("the converter's noise run lists no device of xc2c")
    sigma = float(np.sqrt(jitter.integral(rows, density, *EDGE_BAND))) / speed

    raw = read_noise_raw(folder / "buffer_noise.raw")
    floor = sum(value ** 2 for device, value in vco_noise.device_noise(raw).items() if ".xbuf." in "." + device)
    if not floor > 0:
        raise BenchError("the buffer's noise run lists no device of xbuf")
    return {"c2c_sigma": sigma, "c2c_slope": speed, "buffer_swing": float(swing),
            "buffer_floor": float(floor / swing ** 2)}


# ---- loop ----------------------------------------------------------------------------------

def loop_noise(info, folder, blocks, codes):
    """Phase noise of the locked loop by source at CARRIER, its jitter, and the figures to print."""
    from kisora.benches import vco_noise

    place = folder / "noise"
    table, fit = blocks["table"], blocks["fit"]
    band, vctrl, kvco = noise_lock_point(fit)
    tail = int(table["tail_trim"])
    code = int(codes[band])
    progress(f"loop noise at band {band}, vctrl {vctrl:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, pump code {code}")

    found = vco_noise.measure_gains(info, place, band, tail, vctrl)
    gains = vco_noise.frequency_gains(found)
    data, edges, period, phases, sensitivity = vco_noise.run_kicks(info, place, band, tail, vctrl,
                                                                   found["nominal"]["freq"])
    points = vco_noise.bias_points(data, edges, period)
    swept, vco_parts, supply = vco_spectrum(vco_noise, info, place, band, tail, vctrl, points, phases,
                                            sensitivity, gains, period)
    vco_free = sum(vco_parts.values())

    pump_offsets, pump = pump_noise(vco_noise, info, place, code, vctrl)
    duty = table["pfd_delay"] * NOISE_REF
    pump_density = jitter.gated(*pump["on"], duty) + jitter.gated(*pump["off"], 1 - duty)

    edge = edge_noise(vco_noise, info, place, 0.5 * found["nominal"]["amplitude"])
    divider_sigma = edge["c2c_sigma"] * np.sqrt(DIVIDER_EDGES + REFERENCE_EDGES)

    load = tables.load_curve([vctrl], blocks["loads"])[0]
    model = jitter.Loop(table["icp"][code], kvco, table["r1"], table["c1"], table["c2"], RATIO, load,
                        loop.sampling_delay(1 / NOISE_REF, table["pfd_delay"]))
    grid = jitter.offsets()
    flat = np.ones(grid.size)
    spectra = {
        "vco":       jitter.shaped(model, grid, "vco", jitter.resample(swept, vco_free, grid)),
        "pump":      jitter.shaped(model, grid, "current", jitter.resample(pump_offsets, pump_density, grid)),
        "reference": jitter.shaped(model, grid, "reference", jitter.crystal(grid)),
        "filter":    jitter.shaped(model, grid, "resistor", jitter.thermal(table["r1"], info["temp"]) * flat),
        "divider":   jitter.shaped(model, grid, "reference", jitter.edge_jitter(divider_sigma, NOISE_REF) * flat),
        "buffer":    jitter.shaped(model, grid, "output", edge["buffer_floor"] * flat),
    }
    shares, total = jitter.budget(grid, spectra, CARRIER)
    supply_out = jitter.shaped(model, grid, "vco", jitter.resample(swept, supply, grid))
    supply_share = jitter.rms_jitter(grid, supply_out, CARRIER)
    locked = sum(spectra.values())
    unity, margin = loop.crossover(model.icp, model.kvco, model.r1, model.c1, model.c2, RATIO, load, model.delay)

    figures = {"jitter_ps": 1e12 * total}
    figures.update({f"jitter_{name}_fs": 1e15 * value for name, value in shares.items()})
    for name, part in vco_parts.items():
        shaped = jitter.shaped(model, grid, "vco", jitter.resample(swept, part, grid))
        figures[f"jitter_vco_{name}_fs"] = 1e15 * jitter.rms_jitter(grid, shaped, CARRIER)
    figures["jitter_supply_fs"] = 1e15 * supply_share
    figures["jitter_with_supply_ps"] = 1e12 * np.hypot(total, supply_share)
    for name, offset in REPORT_OFFSETS.items():
        figures[f"loop_pn_{name}_dbc"] = float(jitter.to_dbc(jitter.resample(grid, locked, [offset]))[0])
    figures["vco_pn_1mhz_dbc"] = float(jitter.to_dbc(jitter.resample(swept, vco_free, [1e6]))[0])
    figures.update({
        "noise_band":           band,
        "noise_vctrl_v":        vctrl,
        "noise_kvco_mhz_v":     kvco / 1e6,
        "noise_icp_ua":         1e6 * model.icp,
        "noise_bw_mhz":         unity / 1e6,
        "noise_pm_deg":         margin,
        "pump_on_pct":          100 * duty,
        "c2c_edge_fs":          1e15 * edge["c2c_sigma"],
        "divider_edge_fs":      1e15 * divider_sigma,
        "buffer_floor_dbc":     float(jitter.to_dbc(edge["buffer_floor"])),
        "buffer_swing_v":       edge["buffer_swing"],
    })

    columns = {"total": locked, **spectra, "supply": supply_out,
               "vco_free": jitter.resample(swept, vco_free, grid)}
    header = (f"{ESTIMATE}\nlocked loop at {info['name'] or 'unnamed'}, band {band}, vctrl {vctrl:.4f} V, "
              f"carrier {CARRIER:.6g} Hz, single-sideband L in dBc/Hz; supply at "
              f"{1e9 * vco_noise.SUPPLY_DENSITY:g} nV/sqrt(Hz) is not in the total\n"
              "offset_hz " + " ".join(columns))
    np.savetxt(folder / "loop_phase_noise.txt",
               np.column_stack([grid] + [jitter.to_dbc(values) for values in columns.values()]), header=header)
    return figures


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


def loop_figures(table, codes, loads):
    """Least margin and the crossover's range over every band's lock points."""
    result = tables.loop_figures(table, codes, 1.0 / min(REFERENCES), loads)
    return {
        "pm_deg":            result["pm_min"],
        "pm_band":           result["pm_band"],
        "pm_vctrl":          result["pm_vctrl"],
        "bw_min_mhz":        result["bw_min"] / 1e6,
        "bw_min_band":       result["bw_min_band"],
        "bw_max_mhz":        result["bw_max"] / 1e6,
        "bw_max_band":       result["bw_max_band"],
        "f3db_min_mhz":      result["f3db_min"] / 1e6,
        "f3db_max_mhz":      result["f3db_max"] / 1e6,
        **spread_figures(table, codes, loads),
    }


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
        **pump_figures(blocks["pump"], table["icp"]),
    }
    # Where a band's frequency falls with vctrl inside the landing zone, as
    # it does at -40 C and 1.71 V, the loop has no crossover there, so its
    # margin and bandwidth are not printed, and a note says why.
    try:
        tables.band_gains(table)
    except tables.TableError as error:
        note = f"margin and bandwidth are not printed: {error}"
        progress(note)
        print(f"# {note}", flush=True)
    else:
        figures.update(loop_figures(table, codes, blocks["loads"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    lock = lock_time(table_path, pump_path, folder, info["vdd"])
    if lock is not None:
        for reference, value in lock.items():
            print(f"lock_{reference_name(reference)}_us = {value * 1e6:.6g}", flush=True)
        print(f"lock_us = {max(lock.values()) * 1e6:.6g}", flush=True)

    corner = info["name"] or "unnamed"
    if corner not in NOISE_CORNERS:
        note = f"phase noise and jitter are integrated at {', '.join(NOISE_CORNERS)} only, not at {corner}"
        progress(note)
        print(f"# {note}", flush=True)
        return
    progress(ESTIMATE)
    print(f"# {ESTIMATE}", flush=True)
    for name, value in loop_noise(info, folder, blocks, codes).items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    # The trim and the logic raise errors of their own, each a RuntimeError or a ValueError.
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
