# ----------------------------------------------------------------------------
# loop.py  Closed-loop bench: settling run and transistor run
# ----------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kisora import loop, measure, spice
from kisora.benches import model as model_bench
from kisora.measure import MeasureError
from kisora.spice import ROOT, SimulationError
from kisora.vco import TAIL_PRESET

# ---- operating point ------------------------------------------------------------
REFERENCE     = 125e6
PERIOD        = 1.0 / REFERENCE
RATIO         = 32
TARGET        = RATIO * REFERENCE
PRESET_VCTRL  = 0.9
PUMP_CODES    = ROOT / "rtl/pump_codes.svh"
DEFAULT_CODE  = 3

# ---- oscillator search ---------------------------------------------------------
COARSE_BANDS  = (0, 5, 10, 15)
TUNING_POINTS = (0.5, 0.8, 1.1, 1.4)
VCO_SPAN      = 6.5e-9
# The CML stages need about 2 ns from the kick to divide cleanly, so the
# TSPC reset is held until then and the first divided period is whole.
VCO_SKIP      = 3e-9
VCO_STEP      = 5e-12

# The tuning points are taken a few ns after the kick, before the tail line
# and the varactor gate nodes have recovered. The lock point run holds the
# divider in reset for as long as the transistor run does, and its settled
# frequency corrects the fitted curve. The tank's start lifts vctrl by about
# 45 mV, which decays through R1 into C1 with about 18 ns, so the loop is
# held for 64 ns.
SETTLE        = 64e-9
LOCK_SPAN     = SETTLE + 24e-9
LOCK_WINDOW   = 8e-9
LOCK_TOLERANCE = 5e-3
LOCK_ATTEMPTS = 3

# ---- settling run -------------------------------------------------------------------
SETTLE_SPAN   = 1.6e-6
SETTLE_STEP   = 20e-12
# The edges and the pump's pulses take up under a tenth of each cycle, so
# the run takes a largest step of 200 ps with ngspice's truncation-error
# tolerance tightened from 7 to 1, which keeps the steps short through the
# edges. Against a run with a fixed 10 ps step at tt, the phase errors lay
# within 1.5 ps and the static error within 0.74 ps, at 239 s of CPU
# against 1166 s. The fixed 19 ps step of before lay within 0.9 ps, and a
# fixed 50 ps step moved the static error by 7 ps. The offset runs take the
# same steps, and their offset lay within 0.8 ps of the 10 ps runs'.
SETTLE_MAX    = 200e-12
SETTLE_TOLERANCE = ".option trtol=1"
START_ERROR   = 1e-9
EDGE          = 30e-12
SOURCE_OHMS   = 50
# The behavioural divider's edge is tanh(S sin(2 pi phase)), so its 10-90 %
# time is TANH_SPAN / (2 pi fref S). S is set per corner from the transistor
# divider's own edge, which takes about 175 ps into the detector at tt.
TANH_SPAN     = 2 * np.arctanh(0.8)
MODEL_CYCLES  = 100
OFFSET_SHIFTS = (-120e-12, -60e-12, 0.0)

# ---- transistor run -----------------------------------------------------------------
CYCLES        = 10
STEP_CYCLE    = 5
PHASE_STEP    = 250e-12
CORE_STEP     = 5e-12
LOAD          = "250f"
# The run pauses at SETTLE with rst high, reads the phase of the 1 GHz
# divider stage and resumes with rst released half a stage period before
# one of its edges, so the TSPC chain can't miss or catch an edge by chance.
ALIGN_LEAD    = 1e-9

# The kick holds the tank 30 mV apart at the operating point. The coil
# carries that difference over its own resistance, and the current it leaves
# at t = 0 starts the tank at a few hundred mV.
KICK          = 0.015

# The bias cell's bandgap leaves a pnp base without a conductance at the
# first operating-point iteration, and ngspice reports a singular matrix
# before its gmin stepping finds the point. Starting with gmin stepping
# skips that iteration.
OPTIONS = ".option noopiter"

LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice", "spice/kisora.spice")
SUPPLIES = ("bias", "vco", "div", "buf", "pk", "pfd", "cp", "ref")
STAGE = "xdivider.div4"


# ---- deck helpers -----------------------------------------------------------------

def deck(info, title, body, control):
    lines = [title, spice.preamble(info, LEVELS), body, OPTIONS, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_sources(codes):
    """Static code pins, each from its own source so no block supply carries them."""
    return "\n".join(f"vcode_{name} {name} 0 dc {{vdd*{int(bit)}}}" for name, bit in codes.items())


def latch_start(path):
    """Tip one latch of each CML divider, which a noiseless deck can leave balanced."""
    nodes = []
    for stage in ("xcml1", "xcml2"):
        nodes.append(f"v({path}.xdivider.{stage}.mp)={{vdd-0.05}} v({path}.xdivider.{stage}.mn)={{vdd-0.35}}")
    return ".ic " + " ".join(nodes)


def detector_start(path):
    """Both detector flops cleared, since the operating point can leave one set."""
    return " ".join(f"v({path}.{node})=0" for node in ("q_ref", "q_div"))


def check_detector_idle(time, up, down, before, vdd):
    """Raise if the detector drives the pump before the first edge it should see."""
    early = time < before
    if np.max(up[early]) > vdd / 2 or np.max(down[early]) > vdd / 2:
        raise MeasureError("the detector started with a pump pulse pending")


def bits(name, value, width):
    return {f"{name}{i}": (value >> i) & 1 for i in range(width)}


def analysis_seconds(log):
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise SimulationError("ngspice did not report its analysis time")
    return float(found.group(1))


def pump_code(band, path=PUMP_CODES):
    """Pump code of a band from the RTL table, or the default code where there is none yet."""
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        return DEFAULT_CODE, "default"
    table = {int(b): int(c) for b, c in re.findall(r"4'd(\d+)\s*:\s*pump_code\s*=\s*3'd(\d+)\s*;",
                                                      path.read_text())}
    if band not in table:
        raise MeasureError(f"{path.name} gives no pump code for band {band}")
    return table[band], path.name if path.parent != ROOT / "rtl" else f"rtl/{path.name}"


BIAS_LOADS = """* receiving diodes of the bias outputs that this deck leaves out
{loads}
"""


def diode_loads(nets):
    lines = [f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1" for net in nets]
    return BIAS_LOADS.format(loads="\n".join(lines))


# ---- oscillator at the corner ------------------------------------------------------

OSC_BODY = """* oscillator with its loads and the detector on fdiv, vctrl from a source
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
xosc tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl
+    rst fdiv fdiv2 amp_low clk_outp clk_outn
+    ib_tail ib_div1 ib_div2 ib_c2c ib_clk ib_pk
+    vdd vdd vdd vdd 0 kisora_osc
cload clk_outp clk_outn {load}
xpfd_load 0 fdiv up upb dn dnb slip vdd 0 pfd
cw_fdiv fdiv 0 8f
vvctrl vctrl 0 dc {preset}
vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
{codes}
.ic v(tankp)={{vdd/2+{kick}}} v(tankn)={{vdd/2-{kick}}}
{latches}
"""


def oscillator_points(info, folder, name, points, span, minutes):
    """Run the oscillator at (band, vctrl) points and return their data files."""
    codes = {**bits("band", 0, 4), **bits("tail", TAIL_PRESET, 4), "tail_fast": 0}
    body = OSC_BODY.format(kick=KICK, latches=latch_start("xosc"), loads=diode_loads(["ib_cp"]), load=LOAD,
                           preset=PRESET_VCTRL, release=VCO_SKIP, release_end=VCO_SKIP + EDGE,
                           codes=code_sources(codes))
    control = []
    files = []
    for index, (band, vctrl) in enumerate(points):
        for bit, value in bits("band", band, 4).items():
            control.append(f"alter vcode_{bit} dc = {value * info['vdd']}")
        control.append(f"alter vvctrl dc = {vctrl}")
        control.append("save tankp tankn fdiv")
        control.append(f"tran {VCO_STEP} {span} 0 {VCO_STEP}")
        control.append("let tank = v(tankp) - v(tankn)")
        path = f"{name}_{index}.txt"
        control.append(f"wrdata {path} tank v(fdiv)")
        control.append("destroy all")
        files.append(folder / path)
    spice.run(deck(info, f"Kisora oscillator points ({name})", body, "\n".join(control)),
              folder, name, minutes)
    return [spice.read_wrdata(path) for path in files]


def tank_frequency(data, start=VCO_SKIP, stop=None):
    return measure.frequency(data["time"], data["tank"], 0.0, start=start, stop=stop)


def measure_oscillator(info, folder):
    coarse = oscillator_points(info, folder, "coarse", [(band, PRESET_VCTRL) for band in COARSE_BANDS],
                               VCO_SPAN, 4)
    coarse_freq = [tank_frequency(data) for data in coarse]
    guess = min(max(loop.guess_band(COARSE_BANDS, coarse_freq, TARGET), 1), 14)

    bands = (guess - 1, guess, guess + 1)
    points = [(band, vctrl) for band in bands for vctrl in TUNING_POINTS]
    fine = oscillator_points(info, folder, "tuning", points, VCO_SPAN, 8)
    freq = np.array([tank_frequency(data) for data in fine]).reshape(len(bands), len(TUNING_POINTS))

    candidates = {}
    for band, row in zip(bands, freq):
        coefficients = loop.fit_tuning(TUNING_POINTS, row)
        try:
            vlock, kvco = loop.lock_point(coefficients, TARGET)
        except MeasureError:
            continue
        candidates[band] = (abs(vlock - PRESET_VCTRL), vlock, kvco, coefficients)
    if not candidates:
        raise MeasureError(f"no band of {bands} reaches {TARGET / 1e9:.3f} GHz inside the control window")
    band = min(candidates, key=lambda b: candidates[b][0])
    _, vfit, kvco, coefficients = candidates[band]
    if kvco <= 0:
        raise MeasureError(f"band {band} tunes the wrong way at {vfit:.3f} V ({kvco / 1e6:.1f} MHz/V)")

    return {"band": band, "vfit": vfit, "kvco": kvco, "fit": np.array(coefficients, dtype=float),
            "neighbours": {b: candidates[b][1:3] for b in candidates if b != band}}


# ---- lock point --------------------------------------------------------------------

LOCK_BODY = """* oscillator with its loads, vctrl floating on the idle pump and the filter
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
xosc tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl
+    rst fdiv fdiv2 amp_low clk_outp clk_outn
+    ib_tail ib_div1 ib_div2 ib_c2c ib_clk ib_pk
+    vdd vdd vdd vdd 0 kisora_osc
cload clk_outp clk_outn {load}
xpfd_load 0 fdiv up_pfd upb_pfd dn_pfd dnb_pfd slip vdd 0 pfd
cw_fdiv fdiv 0 8f
xpump 0 upb 0 dnb icp0 icp1 icp2 preset vctrl ib_cp vdd 0 cp
xlpf vctrl preset 0 lpf
cw_vctrl vctrl 0 10f
vupb upb 0 dc {{vdd}}
vdnb dnb 0 dc {{vdd}}
vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
{codes}
.ic v(tankp)={{vdd/2+{kick}}} v(tankn)={{vdd/2-{kick}}} v(vctrl)={vctrl}
{latches}
"""


def lock_point(info, folder, osc, code):
    """Free-running oscillator on the loop's own vctrl node, divider held in reset until SETTLE.

    The tank's start pushes charge out of the varactor network onto vctrl,
    so vctrl drifts off its initial value by tens of mV. These runs start
    as the transistor run does, and the settled frequency and vctrl fix the
    behavioural curve and the initial vctrl of the transistor run. The
    curve's shift is only exact near the measured voltage, so the run is
    repeated from the corrected start while the lock voltage lies more than
    LOCK_TOLERANCE from where vctrl settled.
    """
    start = osc["vfit"]
    for attempt in range(1, LOCK_ATTEMPTS + 1):
        point = lock_point_run(info, folder, osc, code, start, f"lock_point_{attempt}")
        if abs(point["vlock"] - point["vsettled"]) <= LOCK_TOLERANCE:
            break
        start = point["vstart"]
    return {**point, "lock_runs": attempt}


def lock_point_run(info, folder, osc, code, start, name):
    codes = {**bits("band", osc["band"], 4), **bits("tail", TAIL_PRESET, 4), "tail_fast": 0,
             **bits("icp", code, 3), "preset": 0}
    body = LOCK_BODY.format(load=LOAD, release=SETTLE, release_end=SETTLE + EDGE, codes=code_sources(codes),
                            kick=KICK, vctrl=start, latches=latch_start("xosc"))
    control = (f"save tankp tankn fdiv vctrl xosc.{STAGE}\n"
               f"tran {VCO_STEP} {LOCK_SPAN} 0 {VCO_STEP}\n"
               "let tank = v(tankp) - v(tankn)\n"
               f"wrdata {name}.txt tank v(fdiv) v(vctrl) v(xosc.{STAGE})")
    spice.run(deck(info, f"Kisora oscillator at the lock point ({name})", body, control), folder, name, 8)
    run = spice.read_wrdata(folder / f"{name}.txt")

    # settled frequency and vctrl after the release
    time = run["time"]
    after = time >= SETTLE
    settled = tank_frequency(run, start=SETTLE)
    before = tank_frequency(run, start=SETTLE - LOCK_WINDOW, stop=SETTLE)
    vctrl = float(np.mean(run["v(vctrl)"][after]))
    coefficients = osc["fit"].copy()
    coefficients[-1] += settled - np.polyval(coefficients, vctrl)
    vlock, kvco = loop.lock_point(coefficients, TARGET)

    # count and delays
    half = info["vdd"] / 2
    tank_edges = measure.crossings(time, run["tank"], 0.0)
    stage_edges = measure.crossings(time, run[f"v(xosc.{STAGE})"], half)
    div_edges = measure.crossings(time, run["v(fdiv)"], half)
    div_edges = div_edges[div_edges > SETTLE]
    counts = measure.cycle_counts(tank_edges, div_edges)
    if counts.size < 1 or measure.count_error(counts, RATIO) != 0:
        raise MeasureError(f"the divider counts {list(counts)} VCO cycles at the lock point, not {RATIO}")
    delay = float(np.mean(div_edges - measure.edge_before(tank_edges, div_edges)))
    stage_delay = float(np.mean(div_edges - measure.edge_before(stage_edges, div_edges)))
    low = measure.crossings(time, run["v(fdiv)"], 0.1 * info["vdd"])
    high = measure.crossings(time, run["v(fdiv)"], 0.9 * info["vdd"])
    high = high[high > SETTLE]
    rise = float(np.mean(high - measure.edge_before(low, high)))

    return {**osc, "vlock": vlock, "kvco": kvco, "coefficients": coefficients,
            "vstart": start + vlock - vctrl, "vsettled": vctrl, "vdrift": vctrl - start, "delay": delay, "rise": rise,
            "stage_delay": stage_delay, "settling_ppm": 1e6 * (before / settled - 1)}


# ---- oscillator control input ----------------------------------------------

VCTRL_BODY = """* control input of the oscillator, small signal at its operating point
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
xvco tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl ib_tail vdd 0 vco
vac vctrl 0 dc {vctrl} ac 1
{codes}
"""


# The varactor slices sit behind unequal bias resistances, so the input is a
# spread of R-C branches that a single series R-C matches only well below
# 100 MHz. The sweep stops at 50 MHz, about 18 times the loop bandwidth.
LOAD_TOP = 50e6


def measure_vctrl_load(info, folder, band, vctrl):
    """Series R-C that the varactor gates and their bias resistors put on vctrl."""
    codes = {**bits("band", band, 4), **bits("tail", TAIL_PRESET, 4), "tail_fast": 0}
    body = VCTRL_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_cp", "ib_clk"]),
                             vctrl=vctrl, codes=code_sources(codes))
    control = (f"ac dec 10 100k {LOAD_TOP:g}\nlet yre = real(-i(vac))\nlet yim = imag(-i(vac))\n"
               "let hz = real(frequency)\nwrdata vctrl_load.txt hz yre yim")
    spice.run(deck(info, "Kisora oscillator control input", body, control), folder, "vctrl_load", 2)
    data = spice.read_wrdata(folder / "vctrl_load.txt")
    return loop.fit_series_rc(data["hz"], data["yre"] + 1j * data["yim"])


# ---- pump and filter ---------------------------------------------------------------

PUMP_BODY = """* pump into a held control voltage
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
xpump up upb dn dnb icp0 icp1 icp2 preset vctrl ib_cp vdd 0 cp
vvctrl vctrl 0 dc {vctrl}
rup   up_src  up  {ohms}
rupb  upb_src upb {ohms}
rdn   dn_src  dn  {ohms}
rdnb  dnb_src dnb {ohms}
vup   up_src  0 pwl(0 0 15n 0 {edge_end1} {{vdd}} 30n {{vdd}} {edge_end2} 0)
vupb  upb_src 0 pwl(0 {{vdd}} 15n {{vdd}} {edge_end1} 0 30n 0 {edge_end2} {{vdd}})
vdn   dn_src  0 pwl(0 0 45n 0 {edge_end3} {{vdd}})
vdnb  dnb_src 0 pwl(0 {{vdd}} 45n {{vdd}} {edge_end3} 0)
{codes}
"""


def measure_pump(info, folder, vctrl, code):
    codes = {**bits("icp", code, 3), "preset": 0}
    body = PUMP_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
                            vctrl=vctrl, ohms=SOURCE_OHMS, edge_end1=15e-9 + EDGE, edge_end2=30e-9 + EDGE,
                            edge_end3=45e-9 + EDGE, codes=code_sources(codes))
    control = "save vvctrl#branch\ntran 10p 60n 0 50p\nlet into = i(vvctrl)\nwrdata pump.txt into"
    spice.run(deck(info, "Kisora pump current", body, control), folder, "pump", 3)
    data = spice.read_wrdata(folder / "pump.txt")

    def mean(start, stop):
        inside = (data["time"] > start) & (data["time"] < stop)
        if inside.sum() < 5:
            raise MeasureError(f"too few points between {start} and {stop}")
        return float(np.mean(data["into"][inside]))

    idle = mean(8e-9, 15e-9)
    up = mean(22e-9, 30e-9) - idle
    down = mean(52e-9, 60e-9) - idle
    if not (up > 0 > down):
        raise MeasureError(f"pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    return 0.5 * (up - down), up, down


FILTER_BODY = """* filter admittance
vac vctrl 0 dc {vctrl} ac 1
xlpf vctrl 0 0 lpf
"""


def measure_filter(info, folder, vctrl):
    control = ("ac dec 10 10k 10g\nlet yre = real(-i(vac))\nlet yim = imag(-i(vac))\n"
               "let hz = real(frequency)\nwrdata filter.txt hz yre yim")
    spice.run(deck(info, "Kisora loop filter", FILTER_BODY.format(vctrl=vctrl), control), folder, "filter", 2)
    data = spice.read_wrdata(folder / "filter.txt")
    return loop.fit_filter(data["hz"], data["yre"] + 1j * data["yim"])


# ---- reference path delay -----------------------------------------------------------

# ref_a through its source resistance into refmux and static_div2, ref_b
# dead, rst released before the first edge
MUX_PATH = """rref ref_src ref_a {ohms}
rrefb ref_b 0 {ohms}
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} {release_end} 0)
rrst rst_src rst {ohms}
xmux ref_a ref_b sel lost rst ref vdd 0 refmux
xlogicclk ref 0 clk_logic clk_logic_b vdd 0 static_div2
vsel sel 0 dc 0
vlost lost 0 dc 0"""


def mux_path():
    return MUX_PATH.format(ohms=SOURCE_OHMS, release_end=1e-9 + EDGE, vdd="{vdd}")


MUX_BODY = """* multiplexer into its loads, out of reset before the first edge
vsupply vdd 0 dc {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 2n {edge} {edge} {half} {period})
{mux_path}
xpfd ref 0 up upb dn dnb slip vdd 0 pfd
cw_ref ref 0 8f
"""


def measure_mux(info, folder):
    """Delay from ref_a to the detector; fails unless every pulse after reset reaches ref."""
    body = MUX_BODY.format(edge=EDGE, half=PERIOD / 2 - EDGE, period=PERIOD, mux_path=mux_path())
    control = "save ref_a ref\ntran 5p 40n 0 20p\nwrdata mux.txt v(ref_a) v(ref)"
    spice.run(deck(info, "Kisora reference multiplexer delay", body, control), folder, "mux", 2)
    data = spice.read_wrdata(folder / "mux.txt")
    half = info["vdd"] / 2
    source = measure.crossings(data["time"], data["v(ref_a)"], half)
    output = measure.crossings(data["time"], data["v(ref)"], half)
    if output.size != source.size or output.size < 3:
        raise MeasureError(f"the multiplexer passed {output.size} of {source.size} reference edges")
    _, delay = measure.phase_error(source, output)
    return float(np.mean(delay))


# ---- detector offset -----------------------------------------------------------------

OFFSET_BODY = """* detector and pump into a held vctrl, divider edge shifted by v(shift) seconds
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
{loads}
xpfd  ref div up upb dn dnb slip vdd 0 pfd
xpump up upb dn dnb icp0 icp1 icp2 preset vctrl ib_cp vdd 0 cp
vvctrl vctrl 0 dc {vctrl}
cw_ref   ref   0 8f
cw_fdiv  div   0 8f
{codes}

* reference through the multiplexer, so the detector sees the core's ref edge
vref ref_src 0 pulse(0 {{vdd}} {first} {edge} {edge} {half} {period})
{mux_path}
vshift shift 0 dc 0
bdiv div_src 0 v = {{vdd/2}} * (1 + tanh({sharp} * sin(2*pi*{fref}*(time - {centre} - v(shift)))))
rdiv div_src div {ohms}
.ic {detector}
{tolerance}
"""


def measure_offset(info, folder, osc, code, mux_delay):
    """Phase error at which the detector and pump give no net charge in a cycle.

    The loop settles there, so the transistor run starts at it. The
    detector's inputs trip well away from vdd/2, so both edges have the
    core's shape. The divider edge has the transistor divider's rise time,
    and the reference comes through refmux as in the core.
    """
    codes = {**bits("icp", code, 3), "preset": 0}
    first = 2e-9
    cycles = 4
    body = OFFSET_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
                              vctrl=osc["vlock"], codes=code_sources(codes), first=first, edge=EDGE,
                              half=PERIOD / 2 - EDGE, period=PERIOD, ohms=SOURCE_OHMS, mux_path=mux_path(),
                              sharp=TANH_SPAN / (2 * np.pi * REFERENCE * osc["rise"]), fref=REFERENCE,
                              centre=first + EDGE / 2 + mux_delay,
                              detector=detector_start("xpfd"), tolerance=SETTLE_TOLERANCE)
    control = []
    for index, shift in enumerate(OFFSET_SHIFTS):
        control += [f"alter vshift dc = {shift}", "save ref div vvctrl#branch",
                    f"tran {SETTLE_STEP} {first + cycles * PERIOD} 0 {SETTLE_MAX}",
                    f"wrdata offset_{index}.txt v(ref) v(div) i(vvctrl)", "destroy all"]
    spice.run(deck(info, "Kisora detector offset", body, "\n".join(control)), folder, "offset", 3)

    half = info["vdd"] / 2
    errors, charges = [], []
    for index in range(len(OFFSET_SHIFTS)):
        data = spice.read_wrdata(folder / f"offset_{index}.txt")
        ref = measure.crossings(data["time"], data["v(ref)"], half)
        div = measure.crossings(data["time"], data["v(div)"], half)
        _, error = measure.phase_error(ref, div)
        start = first + (cycles - 1.5) * PERIOD
        errors.append(float(error[-1]))
        charges.append(PERIOD * measure.average_power(data["time"], data["i(vvctrl)"], 1.0, start, start + PERIOD))
    return measure.zero_crossing(errors, charges)


# ---- settling run ----------------------------------------------------------------------

SETTLE_BODY = """* transistor bias, detector, pump and filter
vbias vdd_bias 0 dc {{vdd}}
vpfd  vdd_pfd  0 dc {{vdd}}
vcp   vdd_cp   0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd_bias 0 bias
{loads}
xpfd  ref div up upb dn dnb slip vdd_pfd 0 pfd
xpump up upb dn dnb icp0 icp1 icp2 preset vctrl ib_cp vdd_cp 0 cp
xlpf  vctrl preset 0 lpf
cw_ref   ref   0 8f
cw_fdiv  div   0 8f
cw_vctrl vctrl 0 10f
{codes}

* reference through refmux, as in the core
vmux vdd 0 dc {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {first} {edge} {edge} {half} {period})
{mux_path}

* behavioural oscillator and divider, its control input the measured R-C
rvco_in vctrl vco_in {load_r}
cvco_in vco_in 0 {load_c}
* theta is the VCO phase in cycles ahead of 32 x the reference, so the
* node never holds the whole phase and the time step follows the pump edges.
ctheta theta 0 1
rtheta theta 0 1e12
btheta 0 theta i = {tuning} - {target}
bdiv div_src 0 v = {{vdd/2}} * (1 + tanh({sharp} * sin(2*pi*({fref}*(time - {delay}) + v(theta)/{ratio}))))
rdiv div_src div {ohms}
.ic v(vctrl)={vstart} v(vco_in)={vstart} v(theta)={theta}
.ic {detector}
{tolerance}
"""


def tuning_expression(coefficients):
    clamp = "min(max(v(vco_in), 0.2), 1.6)"
    terms = [f"({c:.9e})*pwr({clamp},{len(coefficients) - 1 - i})" for i, c in enumerate(coefficients)]
    return " + ".join(terms)


def settling_run(info, folder, osc, vctrl_load, code):
    """Behavioural VCO and divider in lock at the fitted lock point, divider START_ERROR late."""
    codes = {**bits("icp", code, 3), "preset": 0}
    first = 4e-9

    cycles = REFERENCE * (first + EDGE / 2 + START_ERROR - osc["delay"])
    theta = -RATIO * (cycles - round(cycles))
    body = SETTLE_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_clk"]),
                              codes=code_sources(codes), first=first, edge=EDGE, half=PERIOD / 2 - EDGE,
                              period=PERIOD, ohms=SOURCE_OHMS, mux_path=mux_path(),
                              tuning=tuning_expression(osc["coefficients"]),
                              target=TARGET, sharp=TANH_SPAN / (2 * np.pi * REFERENCE * osc["rise"]), fref=REFERENCE,
                              delay=osc["delay"],
                              ratio=RATIO, vstart=osc["vlock"], theta=theta,
                              detector=detector_start("xpfd"), load_r=vctrl_load[0], load_c=vctrl_load[1],
                              tolerance=SETTLE_TOLERANCE)
    control = ("save ref div vctrl theta up dn\n"
               f"tran {SETTLE_STEP} {SETTLE_SPAN} 0 {SETTLE_MAX}\n"
               "wrdata settle.txt v(ref) v(div) v(vctrl) v(theta) v(up) v(dn)")
    spice.run(deck(info, "Kisora settling run, behavioural oscillator", body, control), folder, "settle", 28)
    data = spice.read_wrdata(folder / "settle.txt")
    half = info["vdd"] / 2
    check_detector_idle(data["time"], data["v(up)"], data["v(dn)"], first - 0.1e-9, info["vdd"])
    ref = measure.crossings(data["time"], data["v(ref)"], half)
    div = measure.crossings(data["time"], data["v(div)"], half)
    times, errors = measure.phase_error(ref, div)
    vctrl = np.interp(measure.sample_times(times[0], PERIOD, times.size), data["time"], data["v(vctrl)"])
    np.savetxt(folder / "lock_transient.csv", np.column_stack((times, errors, vctrl)), delimiter=",",
               header="time_s,phase_error_s,vctrl_v", comments="")
    static = float(np.mean(errors[-32:]))
    return {"settled": measure.settled(errors), "static": static, "vctrl": float(np.mean(vctrl[-32:])),
            "errors": errors, "start": float(errors[0]), "rest": osc["vlock"]}


def measure_pump_curve(info, folder, code):
    """The pump's up and dn currents against vctrl at the loop's code, for the model."""
    sweep, curves = model_bench.measure_pump_curves(info, folder, [code])
    return loop.PumpCurve(sweep, *curves[code])


def settling_model_error(settle, icp, kvco, filter_values, vctrl_load, pump):
    """Model's phase-step response against the settling run, both about their own static error.

    The first pulses lift vctrl toward the supply, so the model's pump
    follows the measured curve from the lock point on.
    """
    r1, c1, c2 = filter_values
    cycles = min(MODEL_CYCLES, settle["errors"].size)
    measured = settle["errors"][:cycles] - settle["static"]
    step = -measured[0]
    model = loop.phase_step_response(icp, kvco, r1, c1, c2, step, PERIOD, cycles, 1, load=vctrl_load,
                                     pump=pump, rest=settle["rest"])
    return measure.model_error_pct(measured, model, step)


# ---- transistor run --------------------------------------------------------------------

CORE_BODY = """* the whole core on transistors
{supplies}
xcore ref_a ref_b ref_sel ref_lost lost_clr rst
+     band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast icp0 icp1 icp2 preset
+     cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+     amp_low slip clk_logic clk_outp clk_outn
+     {supply_pins} 0 kisora_core
cload clk_outp clk_outn {load}
{codes}

* ref_a carries the reference, ref_b is a dead input. Two sources in series
* give the edges before and after the step, which are placed once the run
* has paused at SETTLE. ref_a stays low during reset.
vref_pre   ref_pre   ref_src pulse(0 {{vdd}} 1 {edge} {edge} {half} {period} 1)
vref_post  ref_src   0       pulse(0 {{vdd}} 1 {edge} {edge} {half} {period} 1)
rref  ref_pre ref_a {ohms}
rrefb ref_b 0 {ohms}
vrst  rst_src 0 pulse({{vdd}} 0 1 {edge} {edge} 1 2)
rrst  rst_src rst {ohms}
vclr  lost_clr 0 dc 0
.ic v(xcore.tankp)={{vdd/2+{kick}}} v(xcore.tankn)={{vdd/2-{kick}}} v(xcore.vctrl)={vctrl}
+   {detector}
{latches}
"""

ALIGN = """* pause with rst high, then place the release and the reference edges
stop when time > {settle}
tran {step} {span} 0 {step}
meas tran stage_cycles trig v(xcore.xosc.{stage}) val={half} td={window} rise=1 targ v(xcore.xosc.{stage}) val={half} td={window} rise=9
meas tran stage_last when v(xcore.xosc.{stage})={half} rise=last
let stage_period = stage_cycles / 8
let stage_count = ceil(({settle} + {lead} - stage_last) / stage_period)
let stage_edge = stage_last + stage_count * stage_period
let release_at = stage_edge - stage_period / 2
let reference_at = stage_edge + {stage_delay} - {offset} - {mux_delay} - {edge} / 2
let stepped_at = reference_at + {before} * {period} + {phase_step}
print stage_period release_at reference_at stepped_at
alter @vrst[pulse] = [ {vdd} 0 $&release_at {edge} {edge} 1 2 ]
alter @vref_pre[pulse] = [ 0 {vdd} $&reference_at {edge} {edge} {half_wide} {period} {before} ]
alter @vref_post[pulse] = [ 0 {vdd} $&stepped_at {edge} {edge} {half_wide} {period} {after} ]
delete all
resume
"""


def core_run(info, folder, name, osc, mux_delay, offset, code, minutes=28):
    vdd = info["vdd"]
    codes = {**bits("band", osc["band"], 4), **bits("tail", TAIL_PRESET, 4), "tail_fast": 0,
             **bits("icp", code, 3), "preset": 0, "ref_sel": 0, "cnt_en": 0, "cnt_clr": 1}
    supplies = "\n".join(f"vdd_{group} vdd_{group} 0 dc {{vdd}}" for group in SUPPLIES)
    body = CORE_BODY.format(supplies=supplies, supply_pins=" ".join(f"vdd_{g}" for g in SUPPLIES),
                            load=LOAD, codes=code_sources(codes), edge=EDGE, half=PERIOD / 2 - EDGE,
                            period=PERIOD, ohms=SOURCE_OHMS, vctrl=osc["vstart"], kick=KICK,
                            latches=latch_start("xcore.xosc"), detector=detector_start("xcore.xpfd"))
    span = SETTLE + ALIGN_LEAD + 1.5e-9 + (CYCLES + 0.5) * PERIOD
    before = STEP_CYCLE - 1
    align = ALIGN.format(settle=SETTLE, step=CORE_STEP, span=span, stage=STAGE, half=vdd / 2,
                         window=SETTLE - 9e-9, lead=ALIGN_LEAD, stage_delay=osc["stage_delay"], offset=offset,
                         mux_delay=mux_delay, edge=EDGE, before=before, period=PERIOD, phase_step=PHASE_STEP,
                         vdd=vdd, half_wide=PERIOD / 2 - EDGE, after=CYCLES + 2 - before)
    currents = " ".join(f"i(vdd_{group})" for group in SUPPLIES)
    saved = " ".join(f"vdd_{group}#branch" for group in SUPPLIES)
    control = (f"save xcore.tankp xcore.tankn xcore.fdiv xcore.ref xcore.vctrl xcore.up xcore.dn ref_lost "
               f"xcore.xosc.{STAGE} rst {saved}\n"
               f"{align}"
               "let tank = v(xcore.tankp) - v(xcore.tankn)\n"
               f"wrdata {name}.txt tank v(xcore.fdiv) v(xcore.ref) v(xcore.vctrl) v(xcore.up) v(xcore.dn) "
               f"v(ref_lost) v(rst) {currents}\nrusage all")
    log = spice.run(deck(info, f"Kisora core on transistors ({name})", body, control), folder, name, minutes)
    placed = spice.measures(log)
    missing = [key for key in ("stage_period", "release_at", "reference_at", "stepped_at") if key not in placed]
    if missing or re.search(r"(?m)^\s*meas\b.*\bfailed", log):
        raise SimulationError(f"{name}: the pause did not place the release and the reference edges")
    return spice.read_wrdata(folder / f"{name}.txt"), placed, analysis_seconds(log), span


def transistor_run(info, folder, osc, mux_delay, offset, code):
    """Ten reference cycles of the whole core, started in lock after the oscillator has settled."""
    half = info["vdd"] / 2
    data, placed, cpu, span = core_run(info, folder, "core", osc, mux_delay, offset, code)
    first = placed["reference_at"] + EDGE / 2 + mux_delay
    time = data["time"]
    release = placed["release_at"]

    check_detector_idle(time, data["v(xcore.up)"], data["v(xcore.dn)"], first - PERIOD / 4, info["vdd"])
    ref = measure.crossings(time, data["v(xcore.ref)"], half)
    fdiv = measure.crossings(time, data["v(xcore.fdiv)"], half)
    fdiv = fdiv[fdiv > release]
    if ref.size < CYCLES:
        raise MeasureError(f"the detector saw {ref.size} reference edges, the source placed {CYCLES + 2}")
    if abs(ref[0] - first) > 0.1 * PERIOD:
        raise MeasureError(f"the detector's first reference edge is at {ref[0]:.4e} s, "
                           f"the source placed it for {first:.4e} s")
    if np.max(data["v(ref_lost)"][time > release]) > half:
        raise MeasureError("ref_lost was set during the transistor run")

    # count
    tank = measure.crossings(time, data["tank"], 0.0)
    counted = fdiv[fdiv < tank[-1]]
    counts = measure.cycle_counts(tank, counted)

    # phase before and after the step
    times, errors = measure.phase_error(ref, fdiv)
    if abs(times[0] - first) > 0.1 * PERIOD:
        raise MeasureError(f"the first divider edge after reset missed the first reference edge "
                           f"by {errors[0] * 1e12:.0f} ps")
    index = measure.step_index(times, first, PERIOD, STEP_CYCLE)
    drift = measure.drift(errors, index)

    # correction of vctrl
    samples = np.interp(measure.sample_times(first, PERIOD, CYCLES), time, data["v(xcore.vctrl)"])
    measured = samples[STEP_CYCLE:] - samples[STEP_CYCLE - 1]

    # power over whole cycles in lock
    start, stop = first, first + PERIOD * (CYCLES - 1)
    power, currents = measure.supply_power(time, {g: data[f"i(vdd_{g})"] for g in SUPPLIES},
                                           info["vdd"], start, stop)

    np.savetxt(folder / "core_phase.csv", np.column_stack((times, errors)), delimiter=",",
               header="time_s,phase_error_s", comments="")
    return {"count_error": measure.count_error(counts, RATIO), "counts": counts, "power": power,
            "currents": currents, "cpu": cpu, "span": span, "errors": errors, "index": index,
            "drift": drift, "start_error": float(errors[0] - offset), "measured": measured,
            "stage_period": placed["stage_period"], "rest": float(samples[STEP_CYCLE - 1])}


def correction(core, icp, kvco, filter_values, vctrl_load, pump):
    r1, c1, c2 = filter_values
    predicted = loop.step_response(icp, kvco, r1, c1, c2, PHASE_STEP, PERIOD, CYCLES, STEP_CYCLE,
                                   load=vctrl_load, pump=pump, rest=core["rest"])
    predicted = predicted[STEP_CYCLE:] - predicted[STEP_CYCLE - 1]
    return measure.correction_ratio(core["measured"], predicted)


def core_model_error(core, icp, kvco, filter_values, vctrl_load, pump):
    """Model's phase-step response against the transistor trace from the step on."""
    r1, c1, c2 = filter_values
    index = core["index"]
    measured = core["errors"][index:] - core["errors"][index - 1]
    cycles = STEP_CYCLE - 1 + measured.size
    model = loop.phase_step_response(icp, kvco, r1, c1, c2, PHASE_STEP, PERIOD, cycles, STEP_CYCLE,
                                     load=vctrl_load, pump=pump, rest=core["rest"])
    return measure.model_error_pct(measured, model[STEP_CYCLE - 1:], PHASE_STEP)


# ---- bench ----------------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def fail(run, error):
    """Report a failed run and go on, so the other run still prints its figures."""
    kind = "" if isinstance(error, (SimulationError, MeasureError)) else f"{type(error).__name__}: "
    print(f"loop bench, {run} failed: {kind}{error}", file=sys.stderr, flush=True)


def main():
    info = spice.corner()
    folder = info["folder"]

    osc = measure_oscillator(info, folder)
    code, source = pump_code(osc["band"])
    print(f"loop bench: pump code {code} for band {osc['band']} from {source}", file=sys.stderr, flush=True)
    osc = lock_point(info, folder, osc, code)
    vctrl_load = measure_vctrl_load(info, folder, osc["band"], osc["vlock"])
    report({"band": osc["band"], "icp_code": code, "vlock_v": osc["vlock"], "vlock_fit_v": osc["vfit"],
            "vctrl_start_v": osc["vstart"], "vctrl_kick_mv": osc["vdrift"] * 1e3, "lock_point_runs": osc["lock_runs"],
            "kvco_mhz_v": osc["kvco"] / 1e6, "osc_settling_ppm": osc["settling_ppm"],
            "div_delay_ps": osc["delay"] * 1e12, "div_rise_ps": osc["rise"] * 1e12, "vctrl_load_pf": vctrl_load[1] * 1e12,
            "vctrl_load_kohm": vctrl_load[0] / 1e3})

    # The settling run goes on beside the block runs and the transistor run,
    # so each prints its own figures whatever becomes of the other.
    failed = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_run, info, folder, osc, vctrl_load, code)

        blocks = core = None
        try:
            icp, up, down = measure_pump(info, folder, osc["vlock"], code)
            pump = measure_pump_curve(info, folder, code)
            filter_values = measure_filter(info, folder, osc["vlock"])
            r1, c1, c2 = filter_values
            blocks = (icp, filter_values, pump)
            report({"icp_ua": icp * 1e6, "icp_mismatch_pct": 100 * (up + down) / icp, "r1_kohm": r1 / 1e3,
                    "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
                    "pump_reach_low_v": pump.reach[0], "pump_reach_high_v": pump.reach[1],
                    "pump_up_rest_ua": 1e6 * float(pump.up(osc["vlock"])),
                    "pump_dn_rest_ua": -1e6 * float(pump.down(osc["vlock"]))})
            mux_delay = measure_mux(info, folder)
            report({"mux_delay_ps": mux_delay * 1e12})
            offset = measure_offset(info, folder, osc, code, mux_delay)
            report({"detector_offset_ps": offset * 1e12})
            core = transistor_run(info, folder, osc, mux_delay, offset, code)
            report({"count_error": core["count_error"], "drift_ps": core["drift"] * 1e12,
                    "start_error_ps": core["start_error"] * 1e12, "power_mw": core["power"] * 1e3})
            report({f"i_{group}_ma": current * 1e3 for group, current in core["currents"].items()})
            (folder / "cpu.txt").write_text(f"core_span_s = {core['span']:.4e}\ncore_cpu_s = {core['cpu']:.1f}\n")
            report({"correction_ratio": correction(core, icp, osc["kvco"], filter_values, vctrl_load, pump)})
        except Exception as error:
            failed.append("transistor run")
            fail("transistor run", error)
            core = None

        settle = None
        try:
            settle = settling.result()
            report({"settled_ps": settle["settled"] * 1e12, "static_error_ps": settle["static"] * 1e12,
                    "settle_vctrl_v": settle["vctrl"]})
        except Exception as error:
            failed.append("settling run")
            fail("settling run", error)

    # model against both runs
    errors = {}
    if blocks is not None:
        icp, filter_values, pump = blocks
        for run, result, compare in (("settle", settle, settling_model_error), ("core", core, core_model_error)):
            if result is None:
                continue
            try:
                errors[run] = compare(result, icp, osc["kvco"], filter_values, vctrl_load, pump)
                report({f"{run}_model_error_pct": errors[run]})
            except Exception as error:
                failed.append(f"{run} model comparison")
                fail(f"{run} model comparison", error)
    if len(errors) == 2:
        report({"model_error_pct": measure.worst(errors.values())})
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
