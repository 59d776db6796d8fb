# ----------------------------------------------------------------------------
# loop.py  Closed-loop bench: settling run and transistor run
# ----------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kisora import loop, measure, spice
from kisora.measure import MeasureError
from kisora.spice import SimulationError
from kisora.vco import TAIL_PRESET

# ---- operating point ------------------------------------------------------------
REFERENCE     = 125e6
PERIOD        = 1.0 / REFERENCE
RATIO         = 32
TARGET        = RATIO * REFERENCE
ICP_CODE      = 3
PRESET_VCTRL  = 0.9

# ---- oscillator search ---------------------------------------------------------
COARSE_BANDS  = (0, 5, 10, 15)
TUNING_POINTS = (0.5, 0.8, 1.1, 1.4)
VCO_SPAN      = 6.5e-9
# The CML stages need about 2 ns from the kick to divide cleanly, so the
# TSPC reset is held until then and the first divided period is whole.
VCO_SKIP      = 3e-9
VCO_STEP      = 5e-12

# ---- settling run -------------------------------------------------------------------
SETTLE_SPAN   = 1.6e-6
SETTLE_STEP   = 20e-12
START_ERROR   = 1e-9
EDGE          = 30e-12
SOURCE_OHMS   = 50
SHARPNESS     = 90

# ---- transistor run -----------------------------------------------------------------
RESET_RELEASE = 5e-9

# The multiplexer can leave its operating point with neither input enabled,
# and then spends one whole ref_a pulse on its synchroniser and enable flops.
# That pulse is sent early, while the divider is held in reset.
PREROLL       = 0.3e-9
PROBE_SPAN    = 3e-9
CYCLES        = 10
STEP_CYCLE    = 3
PHASE_STEP    = 250e-12
CORE_STEP     = 5e-12
LOAD          = "250f"

# The kick holds the tank 30 mV apart at the operating point. The coil
# carries that difference over its own resistance, and the current it leaves
# at t = 0 starts the tank at a few hundred mV.
KICK          = 0.015

LEVELS = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice", "spice/kisora.spice")
SUPPLIES = ("bias", "vco", "div", "buf", "pk", "pfd", "cp", "ref")


# ---- deck helpers -----------------------------------------------------------------

def deck(info, title, body, control):
    lines = [title, spice.preamble(info, LEVELS), body, ".control", "set num_threads=1",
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


BIAS_LOADS = """* receiving diodes of the bias outputs that this deck leaves out
{loads}
"""


def diode_loads(nets):
    lines = [f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1" for net in nets]
    return BIAS_LOADS.format(loads="\n".join(lines))


# ---- oscillator at the corner ------------------------------------------------------

OSC_BODY = """* oscillator with its loads, vctrl from a source
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
xosc tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 vctrl
+    rst fdiv fdiv2 amp_low clk_outp clk_outn
+    ib_tail ib_div1 ib_div2 ib_c2c ib_buf ib_pk
+    vdd vdd vdd vdd 0 kisora_osc
cload clk_outp clk_outn {load}
vvctrl vctrl 0 dc {preset}
vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
{codes}
.ic v(tankp)={{vdd/2+{kick}}} v(tankn)={{vdd/2-{kick}}}
{latches}
"""


def oscillator_points(info, folder, name, points, span, minutes):
    """Run the oscillator at (band, vctrl) points and return their data files."""
    codes = {**bits("band", 0, 4), **bits("tail", TAIL_PRESET, 4)}
    body = OSC_BODY.format(kick=KICK, latches=latch_start("xosc"), loads=diode_loads(["ib_cp"]), load=LOAD, preset=PRESET_VCTRL,
                           release=VCO_SKIP, release_end=VCO_SKIP + EDGE, codes=code_sources(codes))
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


def tank_frequency(data, start=VCO_SKIP):
    return measure.frequency(data["time"], data["tank"], 0.0, start=start)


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
    _, vlock, kvco, coefficients = candidates[band]
    if kvco <= 0:
        raise MeasureError(f"band {band} tunes the wrong way at {vlock:.3f} V ({kvco / 1e6:.1f} MHz/V)")

    # divider delay and count at the lock point
    run = oscillator_points(info, folder, "divider", [(band, vlock)], 30e-9, 4)[0]
    tank_edges = measure.crossings(run["time"], run["tank"], 0.0)
    div_edges = measure.crossings(run["time"], run["v(fdiv)"], info["vdd"] / 2)
    div_edges = div_edges[div_edges > VCO_SKIP]
    counts = measure.cycle_counts(tank_edges, div_edges)
    if counts.size < 1 or measure.count_error(counts, RATIO) != 0:
        raise MeasureError(f"the divider counts {list(counts)} VCO cycles at the lock point, not {RATIO}")
    last = tank_edges[np.searchsorted(tank_edges, div_edges) - 1]
    delay = float(np.mean(div_edges - last))

    return {"band": band, "vlock": vlock, "kvco": kvco, "coefficients": coefficients,
            "delay": delay, "neighbours": {b: candidates[b][1:3] for b in candidates if b != band}}


# ---- oscillator control input ----------------------------------------------

VCTRL_BODY = """* control input of the oscillator, small signal at its operating point
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
xvco tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 vctrl ib_tail vdd 0 vco
vac vctrl 0 dc {vctrl} ac 1
{codes}
"""


def measure_vctrl_load(info, folder, band, vctrl):
    """Series R-C that the varactor gates and their bias resistors put on vctrl."""
    codes = {**bits("band", band, 4), **bits("tail", TAIL_PRESET, 4)}
    body = VCTRL_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_cp"]),
                             vctrl=vctrl, codes=code_sources(codes))
    control = ("ac dec 10 100k 1g\nlet yre = real(-i(vac))\nlet yim = imag(-i(vac))\n"
               "let hz = real(frequency)\nwrdata vctrl_load.txt hz yre yim")
    spice.run(deck(info, "Kisora oscillator control input", body, control), folder, "vctrl_load", 2)
    data = spice.read_wrdata(folder / "vctrl_load.txt")
    return loop.fit_series_rc(data["hz"], data["yre"] + 1j * data["yim"])


# ---- pump and filter ---------------------------------------------------------------

PUMP_BODY = """* pump into a held control voltage
vsupply vdd 0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd 0 bias
{loads}
xpump up upb dn dnb icp0 icp1 preset vctrl ib_cp vdd 0 cp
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


def measure_pump(info, folder, vctrl):
    codes = {**bits("icp", ICP_CODE, 2), "preset": 0}
    body = PUMP_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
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
xlpf vctrl 0 lpf
"""


def measure_filter(info, folder, vctrl):
    control = ("ac dec 10 10k 10g\nlet yre = real(-i(vac))\nlet yim = imag(-i(vac))\n"
               "let hz = real(frequency)\nwrdata filter.txt hz yre yim")
    spice.run(deck(info, "Kisora loop filter", FILTER_BODY.format(vctrl=vctrl), control), folder, "filter", 2)
    data = spice.read_wrdata(folder / "filter.txt")
    return loop.fit_filter(data["hz"], data["yre"] + 1j * data["yim"])


# ---- reference path delay -----------------------------------------------------------

MUX_BODY = """* multiplexer into its loads
vsupply vdd 0 dc {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 2n {edge} {edge} {half} {period})
rref ref_src ref_a {ohms}
rrefb ref_b 0 {ohms}
xmux ref_a ref_b sel lost ref vdd 0 refmux
xlogicclk ref 0 clk_logic clk_logic_b vdd 0 static_div2
xpfd ref 0 up upb dn dnb slip vdd 0 pfd
cw_ref ref 0 8f
vsel sel 0 dc 0
vlost lost 0 dc 0
"""


def measure_mux(info, folder):
    body = MUX_BODY.format(edge=EDGE, half=PERIOD / 2 - EDGE, period=PERIOD, ohms=SOURCE_OHMS)
    control = "save ref_a ref\ntran 5p 40n 0 20p\nwrdata mux.txt v(ref_a) v(ref)"
    spice.run(deck(info, "Kisora reference multiplexer delay", body, control), folder, "mux", 2)
    data = spice.read_wrdata(folder / "mux.txt")
    half = info["vdd"] / 2
    source = measure.crossings(data["time"], data["v(ref_a)"], half)
    output = measure.crossings(data["time"], data["v(ref)"], half)
    _, delay = measure.phase_error(source[1:], output[output > source[1] - PERIOD / 2])
    return float(np.mean(delay))


# ---- settling run ----------------------------------------------------------------------

SETTLE_BODY = """* transistor bias, detector, pump and filter
vbias vdd_bias 0 dc {{vdd}}
vpfd  vdd_pfd  0 dc {{vdd}}
vcp   vdd_cp   0 dc {{vdd}}
xbias ib_div1 ib_div2 ib_c2c ib_buf ib_pk ib_tail ib_cp vdd_bias 0 bias
{loads}
xpfd  ref div up upb dn dnb slip vdd_pfd 0 pfd
xpump up upb dn dnb icp0 icp1 preset vctrl ib_cp vdd_cp 0 cp
xlpf  vctrl 0 lpf
cw_ref   ref   0 8f
cw_fdiv  div   0 8f
cw_vctrl vctrl 0 10f
{codes}

* reference through its source resistance
vref ref_src 0 pulse(0 {{vdd}} {first} {edge} {edge} {half} {period})
rref ref_src ref {ohms}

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
"""


def tuning_expression(coefficients):
    clamp = "min(max(v(vco_in), 0.2), 1.6)"
    terms = [f"({c:.9e})*pwr({clamp},{len(coefficients) - 1 - i})" for i, c in enumerate(coefficients)]
    return " + ".join(terms)


def settling_run(info, folder, osc, vctrl_load):
    codes = {**bits("icp", ICP_CODE, 2), "preset": 0}
    first = 4e-9

    # divider edges START_ERROR after the reference edges at the start
    cycles = REFERENCE * (first + EDGE / 2 + START_ERROR - osc["delay"])
    theta = -RATIO * (cycles - round(cycles))
    body = SETTLE_BODY.format(loads=diode_loads(["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail"]),
                              codes=code_sources(codes), first=first, edge=EDGE, half=PERIOD / 2 - EDGE,
                              period=PERIOD, ohms=SOURCE_OHMS, tuning=tuning_expression(osc["coefficients"]),
                              target=TARGET, sharp=SHARPNESS, fref=REFERENCE, delay=osc["delay"],
                              ratio=RATIO, vstart=PRESET_VCTRL, theta=theta,
                              detector=detector_start("xpfd"), load_r=vctrl_load[0], load_c=vctrl_load[1])
    control = ("save ref div vctrl theta up dn\n"
               f"tran {SETTLE_STEP} {SETTLE_SPAN} 0 {SETTLE_STEP}\n"
               "wrdata settle.txt v(ref) v(div) v(vctrl) v(theta) v(up) v(dn)")
    spice.run(deck(info, "Kisora settling run, behavioural oscillator", body, control), folder, "settle", 12)
    data = spice.read_wrdata(folder / "settle.txt")
    half = info["vdd"] / 2
    check_detector_idle(data["time"], data["v(up)"], data["v(dn)"], first - 0.1e-9, info["vdd"])
    ref = measure.crossings(data["time"], data["v(ref)"], half)
    div = measure.crossings(data["time"], data["v(div)"], half)
    times, errors = measure.phase_error(ref, div)
    vctrl = np.interp(times - PERIOD / 4, data["time"], data["v(vctrl)"])
    np.savetxt(folder / "lock_transient.csv", np.column_stack((times, errors, vctrl)), delimiter=",",
               header="time_s,phase_error_s,vctrl_v", comments="")
    return {"settled": measure.settled(errors), "static": float(np.mean(errors[-32:])),
            "vctrl": float(np.mean(vctrl[-32:])), "cycles": errors.size}


# ---- transistor run --------------------------------------------------------------------

CORE_BODY = """* the whole core on transistors
{supplies}
xcore ref_a ref_b ref_sel ref_lost lost_clr rst
+     band0 band1 band2 band3 tail0 tail1 tail2 tail3 icp0 icp1 preset
+     cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+     amp_low slip clk_logic clk_outp clk_outn
+     {supply_pins} 0 kisora_core
cload clk_outp clk_outn {load}
{codes}

* Both inputs carry the same reference, so either multiplexer state passes
* it. lost_clr is held until the reference has cleared the watchdog's
* counter, which can come out of the operating point full.
vref ref_src 0 pwl({reference})
rref  ref_src ref_a {ohms}
rrefb ref_src ref_b {ohms}
vrst  rst_src 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
rrst  rst_src rst {ohms}
vclr  clr_src 0 pwl(0 {{vdd}} {clear} {{vdd}} {clear_end} 0)
rclr  clr_src lost_clr {ohms}
.ic v(xcore.tankp)={{vdd/2+{kick}}} v(xcore.tankn)={{vdd/2-{kick}}} v(xcore.vctrl)={vctrl}
+   {detector}
{latches}
"""


def reference_pwl(first, vdd, cycles, step=0.0, step_cycle=None, preroll=True):
    """An optional pre-roll pulse, then rising edges at first + k T (plus step from step_cycle on)."""
    points = [(0.0, 0.0)]
    if preroll:
        points += [(PREROLL - EDGE / 2, 0.0), (PREROLL + EDGE / 2, vdd),
                   (PREROLL + PERIOD / 2 - EDGE / 2, vdd), (PREROLL + PERIOD / 2 + EDGE / 2, 0.0)]
    if first is None:
        return " ".join(f"{t:.6e} {v:g}" for t, v in points)
    for k in range(cycles + 1):
        rise = first + k * PERIOD + (step if step_cycle is not None and k + 1 >= step_cycle else 0.0)
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def core_run(info, folder, name, osc, vctrl, span, first, step=0.0, preroll=True, minutes=26):
    clear = 1.0 if first is None else first + 1.5 * PERIOD
    codes = {**bits("band", osc["band"], 4), **bits("tail", TAIL_PRESET, 4), **bits("icp", ICP_CODE, 2),
             "preset": 0, "ref_sel": 0, "cnt_en": 0, "cnt_clr": 1}
    supplies = "\n".join(f"vdd_{group} vdd_{group} 0 dc {{vdd}}" for group in SUPPLIES)
    body = CORE_BODY.format(supplies=supplies, supply_pins=" ".join(f"vdd_{g}" for g in SUPPLIES),
                            load=LOAD, codes=code_sources(codes),
                            reference=reference_pwl(first, info["vdd"], CYCLES + 1, step, STEP_CYCLE, preroll),
                            ohms=SOURCE_OHMS, release=RESET_RELEASE, release_end=RESET_RELEASE + EDGE,
                            clear=clear, clear_end=clear + EDGE, vctrl=vctrl, kick=KICK, latches=latch_start("xcore.xosc"),
                            detector=detector_start("xcore.xpfd"))
    currents = " ".join(f"i(vdd_{group})" for group in SUPPLIES)
    saved = " ".join(f"vdd_{group}#branch" for group in SUPPLIES)
    control = (f"save xcore.tankp xcore.tankn xcore.fdiv xcore.ref xcore.vctrl xcore.up xcore.dn ref_lost {saved}\n"
               f"tran {CORE_STEP} {span} 0 {CORE_STEP}\n"
               "let tank = v(xcore.tankp) - v(xcore.tankn)\n"
               f"wrdata {name}.txt tank v(xcore.fdiv) v(xcore.ref) v(xcore.vctrl) v(xcore.up) v(xcore.dn) "
               f"v(ref_lost) {currents}\nrusage all")
    log = spice.run(deck(info, f"Kisora core on transistors ({name})", body, control), folder, name, minutes)
    return spice.read_wrdata(folder / f"{name}.txt"), analysis_seconds(log)


def transistor_run(info, folder, osc, mux_delay, icp, filter_values):
    """Ten reference cycles of the whole core, started at the fitted lock point.

    The run starts from vctrl at the lock voltage and the reference edges on
    the divider's, rather than from the settling run's end, so that the two
    runs can share the bench's time. The settling run ends at the same vctrl
    to within a millivolt and a static phase error of a few tens of ps.
    """
    half = info["vdd"] / 2

    # probe: no reference edge but the pre-roll, find the divider's first edge after reset
    preroll = True
    probe, _ = core_run(info, folder, "probe", osc, osc["vlock"], RESET_RELEASE + PROBE_SPAN, None)
    if measure.crossings(probe["time"], probe["v(xcore.ref)"], half).size:
        # The multiplexer came out of its operating point already passing
        # ref_a, so the pre-roll pulse reached the detector: probe again
        # without it.
        preroll = False
        probe, _ = core_run(info, folder, "probe_plain", osc, osc["vlock"], RESET_RELEASE + PROBE_SPAN,
                            None, preroll=False)
    check_detector_idle(probe["time"], probe["v(xcore.up)"], probe["v(xcore.dn)"], RESET_RELEASE, info["vdd"])
    edges = measure.crossings(probe["time"], probe["v(xcore.fdiv)"], half)
    edges = edges[edges > RESET_RELEASE]
    if edges.size == 0:
        raise MeasureError("the divider gave no edge after reset in the probe run")
    first = edges[0] - mux_delay

    # main run, in lock, with the phase step
    span = first + (CYCLES + 0.5) * PERIOD
    data, cpu = core_run(info, folder, "core", osc, osc["vlock"], span, first, PHASE_STEP, preroll)
    time = data["time"]
    ref = measure.crossings(time, data["v(xcore.ref)"], half)
    fdiv = measure.crossings(time, data["v(xcore.fdiv)"], half)
    if ref.size < CYCLES or abs(ref[0] - first - mux_delay) > 0.1 * PERIOD:
        raise MeasureError(f"the detector saw {ref.size} reference edges from {ref[0]:.4e} s, "
                           f"the source gave {CYCLES + 1} from {first:.4e} s")
    if np.max(data["v(ref_lost)"][time > first + 1.5 * PERIOD + 1e-9]) > half:
        raise MeasureError("ref_lost was set during the transistor run")

    # count
    tank = measure.crossings(time, data["tank"], 0.0)
    counted = fdiv[(fdiv > RESET_RELEASE) & (fdiv < tank[-1])]
    counts = measure.cycle_counts(tank, counted)

    # correction
    _, errors = measure.phase_error(ref, fdiv)
    nominal = ref[0] + PERIOD * np.arange(CYCLES)
    samples = np.interp(nominal - PERIOD / 4, time, data["v(xcore.vctrl)"])
    measured = samples[STEP_CYCLE:] - samples[STEP_CYCLE - 1]
    r1, c1, c2 = filter_values
    predicted = loop.step_response(icp, osc["kvco"], r1, c1, c2, PHASE_STEP, PERIOD, CYCLES, STEP_CYCLE)
    predicted = predicted[STEP_CYCLE:] - predicted[STEP_CYCLE - 1]
    ratio = measure.correction_ratio(measured, predicted)

    # power over whole cycles in lock
    start, stop = ref[0], ref[0] + PERIOD * (CYCLES - 1)
    currents = {group: measure.average_power(time, -data[f"i(vdd_{group})"], 1.0, start, stop)
                for group in SUPPLIES}
    power = info["vdd"] * sum(currents.values())

    np.savetxt(folder / "core_phase.csv", np.column_stack((ref[:errors.size], errors)), delimiter=",",
               header="time_s,phase_error_s", comments="")
    return {"count_error": measure.count_error(counts, RATIO), "counts": counts, "ratio": ratio,
            "power": power, "currents": currents, "cpu": cpu, "span": span, "errors": errors,
            "measured": measured, "predicted": predicted}


# ---- bench ----------------------------------------------------------------------------------

def main():
    info = spice.corner()
    folder = info["folder"]
    figures = {}

    osc = measure_oscillator(info, folder)
    icp, up, down = measure_pump(info, folder, osc["vlock"])
    r1, c1, c2 = measure_filter(info, folder, osc["vlock"])
    mux_delay = measure_mux(info, folder)
    vctrl_load = measure_vctrl_load(info, folder, osc["band"], osc["vlock"])
    bandwidth, margin = loop.crossover(icp, osc["kvco"], r1, c1, c2, RATIO)
    figures.update(band=osc["band"], vlock_v=osc["vlock"], kvco_mhz_v=osc["kvco"] / 1e6,
                   div_delay_ps=osc["delay"] * 1e12, icp_ua=icp * 1e6, icp_mismatch_pct=100 * (up + down) / icp,
                   r1_kohm=r1 / 1e3, c1_pf=c1 * 1e12, c2_pf=c2 * 1e12, crossover_mhz=bandwidth / 1e6,
                   margin_deg=margin, mux_delay_ps=mux_delay * 1e12,
                   vctrl_load_pf=vctrl_load[1] * 1e12, vctrl_load_kohm=vctrl_load[0] / 1e3)

    # the two loop runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, info, folder, osc, vctrl_load)
        transistors = pool.submit(transistor_run, info, folder, osc, mux_delay, icp, (r1, c1, c2))
        settle, core = settling.result(), transistors.result()
    figures.update(settled_ps=settle["settled"] * 1e12, static_error_ps=settle["static"] * 1e12)
    figures.update(count_error=core["count_error"], correction_ratio=core["ratio"],
                   power_mw=core["power"] * 1e3)
    figures.update({f"i_{group}_ma": current * 1e3 for group, current in core["currents"].items()})
    (folder / "cpu.txt").write_text(f"core_span_s = {core['span']:.4e}\ncore_cpu_s = {core['cpu']:.1f}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
