# ----------------------------------------------------------------------------
# refpath.py  Reference multiplexer, logic clock and watchdog bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.measure import MeasureError, crossings
from kisora import reference

# ---- stimulus plan (s) --------------------------------------------------------
PERIOD_A   = 1 / 125e6
PERIOD_B   = 1 / 122.88e6
PERIOD_FD  = 1 / 71.875e6          # fdiv2 with the VCO at 4.6 GHz
EDGE       = 30e-12
SOURCE_OHM = 50

RESET_END  = 20e-9
CLEAR_END  = 60e-9
SEL_TO_B   = 150e-9
SEL_TO_A   = 300e-9
STOP_A     = 450e-9
FIX        = 650e-9                # sel flipped and ref_lost cleared together
RESTART_A  = 700e-9
STOP_B     = 800e-9
END        = 1050e-9

PERIOD_LK  = 1 / 62.5e6            # fdiv2 with the VCO locked at 4.000 GHz
RAMP       = 10e-9                 # supply ramp of the power-up run
RELEASE    = 100e-9                # rst falls
LATE_LEAD  = 0.5e-9                # a late input's first rising edge after rst falls
FIX_AFTER  = 240e-9                # logic writes ref_sel and pulses lost_clr after this
UP_END     = 360e-9                # the case that switches through ref_lost
QUIET_END  = 240e-9                # every other case
RUNT       = 0.75 * PERIOD_A / 2   # a pulse on ref narrower than this is a runt

HOLD_RUN   = 200e-9
HOLD_STOP  = 10e-6
HOLD_END   = 3 * HOLD_RUN + 2 * HOLD_STOP

LATENCY    = 1.5e-9                # ref and clk_logic must follow their clock within this

# Largest time step of the switching and power-up runs. The edges set the
# step almost everywhere, so 400 ps against 200 ps leaves every count and
# switch_pulse_min alone and moves lost_cycles_low by 0.0001 at tt, for
# about a tenth less CPU time.
STEP       = "400p"

# Largest time step of the hold and counter runs. Nothing switches during
# their 10 us stops, where a 4 ns step made over half of the hold run's steps.
STOP_STEP  = "20n"


def transitions(period, start, stop, begin=0, end=None, phase=0.0):
    """Edge times of a clock in [start, stop) that leaves level begin (0 or 1) and halts at end."""
    times = []
    time = start + phase
    while time < stop:
        times.append(time)
        time += period / 2
    if end is not None and len(times) % 2 != (begin != end):
        times.pop()
    return times


def source(name, node, points):
    return (f"V{name} {node}_src 0 PWL({reference.pwl_text(points)})\n"
            f"R{name} {node}_src {node} {SOURCE_OHM}")


def level(name, node, vdd, changes):
    """A logic level that steps between 0 and vdd at the given (time, high) pairs."""
    points = [(0.0, vdd * changes[0][1])]
    for time, high in changes[1:]:
        points += [(time, points[-1][1]), (time + 50e-12, vdd * high)]
    return source(name, node, points)


def deck(info, body, stop, step, vectors, data, supply="Vdd vdd 0 {vdd}"):
    return f"""* {data}
{spice.preamble(info)}
{supply}
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(vectors)} i(Vdd)
tran {step} {stop}
wrdata {data}.txt {" ".join(vectors)} i(Vdd)
quit
.endc
.end
"""


# ---- hold run: reference stopped high, then low --------------------------------

def hold_deck(info):
    vdd = info["vdd"]
    first = HOLD_RUN + HOLD_STOP
    second = first + HOLD_RUN + HOLD_STOP
    edges = (transitions(PERIOD_A, 0, HOLD_RUN, 0, 1, 1e-9)
             + transitions(PERIOD_A, first, first + HOLD_RUN, 1, 0)
             + transitions(PERIOD_A, second, HOLD_END, 0))
    body = "\n".join([
        source("a", "ref_a", reference.clock_pwl(edges, vdd, EDGE)),
        level("b", "ref_b", vdd, [(0, 0)]),
        level("sel", "sel", vdd, [(0, 0)]),
        level("lost", "ref_lost", vdd, [(0, 0)]),
        level("rst", "rst", vdd, [(0, 1), (RESET_END, 0)]),
        "Xmux ref_a ref_b sel ref_lost rst ref vdd 0 refmux",
        "Xdiv ref rst clk_logic clk_logic_b vdd 0 static_div2",
        "* loads: PFD input and wire, logic clock tree, watchdog",
        "Cpfd ref 0 10f",
        "Ctree clk_logic 0 30f",
        "Cqb clk_logic_b 0 5f",
    ])
    return deck(info, body, HOLD_END, STOP_STEP,
                ["v(ref_a)", "v(ref)", "v(clk_logic)", "v(clk_logic_b)"], "hold")


def hold_figures(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    ref_a = crossings(time, wave["v(ref_a)"], half, "both")
    stops = []
    for index in range(2):
        resume = (index + 1) * (HOLD_RUN + HOLD_STOP)
        last = ref_a[ref_a < resume - 1e-9][-1]
        stops.append((last + 20e-9, resume - 1e-9))
    excursion = max(reference.rail_excursion(time, wave[name], vdd, start, stop)
                    for name in ("v(clk_logic)", "v(clk_logic_b)") for start, stop in stops)
    rises = crossings(time, wave["v(ref)"], half, "rise")
    logic = crossings(time, wave["v(clk_logic)"], half, "both")
    errors = reference.unmatched_edges(rises, logic, LATENCY, RESET_END + 5e-9, HOLD_END)
    if logic.size < 60:
        raise MeasureError(f"clk_logic made only {logic.size} edges")
    return excursion, errors


# ---- switching run: sel, then ref_lost with each input dead ---------------------

def switch_deck(info):
    vdd = info["vdd"]
    edges_a = transitions(PERIOD_A, 0, STOP_A, 0, 1, 1.3e-9) + transitions(PERIOD_A, RESTART_A, END, 1)
    edges_b = transitions(PERIOD_B, 0, STOP_B, 0, 0, 3.1e-9)
    body = "\n".join([
        source("a", "ref_a", reference.clock_pwl(edges_a, vdd, EDGE)),
        source("b", "ref_b", reference.clock_pwl(edges_b, vdd, EDGE)),
        f"Vfd fdiv2_src 0 PULSE(0 {vdd} 0.7n {EDGE} {EDGE} {PERIOD_FD / 2 - EDGE:.6g} {PERIOD_FD:.6g})",
        f"Rfd fdiv2_src fdiv2 {SOURCE_OHM}",
        level("sel", "sel", vdd, [(0, 0), (SEL_TO_B, 1), (SEL_TO_A, 0), (FIX, 1)]),
        level("clr", "clr", vdd, [(0, 1), (CLEAR_END, 0), (FIX, 1), (FIX + 10e-9, 0)]),
        level("rst", "rst", vdd, [(0, 1), (RESET_END, 0)]),
        "Xmux ref_a ref_b sel ref_lost rst ref vdd 0 refmux",
        "Xdiv ref rst clk_logic clk_logic_b vdd 0 static_div2",
        "Xdog fdiv2 clk_logic clr rst ref_lost vdd 0 ref_watchdog",
        "* loads: PFD input and wire, logic clock tree, logic inputs",
        "Cpfd ref 0 10f",
        "Ctree clk_logic 0 30f",
        "Cqb clk_logic_b 0 5f",
        "Clost ref_lost 0 5f",
    ])
    vectors = ["v(ref_a)", "v(ref_b)", "v(ref)", "v(clk_logic)", "v(ref_lost)", "v(fdiv2)"]
    return deck(info, body, END, STEP, vectors, "switch")


def switch_figures(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    edge = {name: crossings(time, wave[f"v({name})"], half, "rise")
            for name in ("ref_a", "ref_b", "ref", "fdiv2")}
    lost = wave["v(ref_lost)"]

    # watchdog
    set_high = reference.first_crossing(time, lost, half, "rise", STOP_A)
    set_low = reference.first_crossing(time, lost, half, "rise", STOP_B)
    last_a = reference.last_crossing(time, wave["v(ref_a)"], half, "rise", STOP_A + 1e-9)
    last_b = reference.last_crossing(time, wave["v(ref_b)"], half, "fall", STOP_B + 1e-9)
    cycles_high = reference.cycles_between(last_a, set_high, edge["fdiv2"])
    cycles_low = reference.cycles_between(last_b, set_low, edge["fdiv2"])
    rises = crossings(time, lost, half, "rise")
    running = [(CLEAR_END + 20e-9, last_a), (FIX + 20e-9, last_b)]
    false_sets = sum(int(np.count_nonzero((rises > start) & (rises < stop))) for start, stop in running)
    logic = crossings(time, wave["v(clk_logic)"], half, "both")
    gaps = []
    for start, stop in running:
        inside = logic[(logic > start) & (logic < stop)]
        gaps += [np.count_nonzero((edge["fdiv2"] > left) & (edge["fdiv2"] < right))
                 for left, right in zip(inside[:-1], inside[1:])]
    if len(gaps) < 20:
        raise MeasureError("too few clk_logic edges while the references run")
    if np.interp(FIX - 10e-9, time, lost) < half:
        raise MeasureError("ref_lost was low before the bench cleared it")

    # shortest pulse on ref around each switch
    events = [SEL_TO_B, SEL_TO_A, last_a, FIX, last_b]
    half_period = max(PERIOD_A, PERIOD_B) / 2
    shortest = min(reference.shortest_pulse(time, wave["v(ref)"], half, start - 20e-9, start + 200e-9)
                   for start in events) / half_period

    # ref follows the live input once settled
    settled = [("ref_b", SEL_TO_B + 100e-9, SEL_TO_A), ("ref_a", SEL_TO_A + 100e-9, last_a),
               ("ref_b", set_high + 100e-9, last_b), ("ref_a", set_low + 100e-9, END - 5e-9)]
    follow = sum(reference.unmatched_edges(edge[live], edge["ref"], LATENCY, start, stop)
                 for live, start, stop in settled)

    logic_errors = reference.unmatched_edges(edge["ref"], logic, LATENCY, RESET_END + 5e-9, END)

    power = reference.mean_power(time, wave["i(Vdd)"], vdd, SEL_TO_B, STOP_A)
    return {
        "lost_cycles_high": cycles_high,
        "lost_cycles_low":  cycles_low,
        "false_lost":       false_sets,
        "run_count_max":    max(gaps),
        "switch_pulse_min": shortest,
        "follow_errors":    follow,
        "logic_errors":     logic_errors,
        "power_uw":         power * 1e6,
    }


# ---- power-up run: rst over the supply ramp, each input live or dead -------------

# name, strapped input (0 ref_a, 1 ref_b), ref_a, ref_b, watchdog at start, fdiv2 period
CASES = (
    ("both",       0, "run",  "run", "clear", PERIOD_LK),
    ("strap_only", 1, "low",  "run", "clear", PERIOD_FD),
    ("other_only", 0, "high", "run", "clear", PERIOD_FD),
    ("set_one",    0, "run",  "low", "set",   PERIOD_FD),
    ("set_both",   1, "run",  "run", "set",   PERIOD_LK),
    ("late",       0, "late", "run", "clear", PERIOD_FD),
)
LIVE = ("run", "late")

# node levels of a watchdog counter bit that holds one
WATCHDOG_SET = {"w{bit}_q": 1, "w{bit}_nq": 0,
                "xw{bit}.state": 1, "xw{bit}.state_b": 0, "xw{bit}.out_b": 0, "xw{bit}.slave": 0,
                "xw{bit}.master": 1, "xw{bit}.master_b": 0, "xw{bit}.master_fb": 1}


def right_input(strap, ref_a, ref_b):
    """The strapped input when it runs, otherwise the other one, reached through ref_lost."""
    runs = (ref_a in LIVE, ref_b in LIVE)
    return strap if runs[strap] else 1 - strap


def case_end(case):
    return QUIET_END if right_input(*case[1:4]) == case[1] else UP_END


def input_edges(state, period, phase, end):
    if state == "run":
        return transitions(period, 0, end, 0, None, phase), 0.0
    if state == "late":
        return transitions(period, RELEASE + LATE_LEAD, end), 0.0
    return [], 1.0 if state == "high" else 0.0


def fix_time():
    """A clk_logic edge while ref follows ref_b: just after a ref_b rising edge."""
    rises = transitions(PERIOD_B, 0, UP_END, 0, None, 3.1e-9)[0::2]
    return next(time for time in rises if time > FIX_AFTER) + 1e-9


def powerup_deck(info, case):
    """One case of CASES with its own deck, so that each run steps on its own edges alone."""
    vdd = info["vdd"]
    name, strap, ref_a, ref_b, watchdog, fdiv2 = case
    end = case_end(case)
    edges_a, start_a = input_edges(ref_a, PERIOD_A, 1.3e-9, end)
    edges_b, start_b = input_edges(ref_b, PERIOD_B, 3.1e-9, end)
    sel, clr = [(0, strap)], [(0, 0)]
    if right_input(strap, ref_a, ref_b) != strap:
        fix = fix_time()
        sel.append((fix, 1 - strap))
        clr += [(fix, 1), (fix + 2 * PERIOD_B, 0)]
    if watchdog == "set":
        # The supply is up at the start, so that the .ic lines leave the
        # watchdog's latch and counter set until rst clears them.
        supply = f"Vdd vdd 0 {vdd}"
        rst = [(0.0, vdd), (RELEASE, vdd), (RELEASE + 50e-12, 0.0)]
    else:
        supply = f"Vdd vdd 0 PWL(0 0 {RAMP:g} {vdd})"
        rst = [(0.0, 0.0), (RAMP, vdd), (RELEASE, vdd), (RELEASE + 50e-12, 0.0)]
    lines = [
        source("a", "ref_a", reference.clock_pwl(edges_a, vdd, EDGE, vdd * start_a)),
        source("b", "ref_b", reference.clock_pwl(edges_b, vdd, EDGE, vdd * start_b)),
        f"Vfd fdiv2_src 0 PULSE(0 {vdd} 0.7n {EDGE} {EDGE} {fdiv2 / 2 - EDGE:.6g} {fdiv2:.6g})",
        f"Rfd fdiv2_src fdiv2 {SOURCE_OHM}",
        source("rst", "rst", rst),
        level("sel", "sel", vdd, sel),
        level("clr", "clr", vdd, clr),
        "Xmux ref_a ref_b sel ref_lost rst ref vdd 0 refmux",
        "* static_div2 runs through reset, as at the top level",
        "Xdiv ref 0 clk_logic clk_logic_b vdd 0 static_div2",
        "Xdog fdiv2 clk_logic clr rst ref_lost vdd 0 ref_watchdog",
        "* loads: PFD input and wire, logic clock tree, logic inputs",
        "Cpfd ref 0 10f",
        "Ctree clk_logic 0 30f",
        "Cqb clk_logic_b 0 5f",
        "Clost ref_lost 0 5f",
    ]
    if watchdog == "set":
        nodes = {f"xdog.{node.format(bit=bit)}": high
                 for bit in range(3) for node, high in WATCHDOG_SET.items()}
        nodes.update({"xdog.held": 1, "xdog.held_b": 0, "xdog.lost_b": 0, "ref_lost": 1})
        ics = [f"v({node})={vdd * high:g}" for node, high in nodes.items()]
        lines += [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
    vectors = ["v(ref_a)", "v(ref_b)", "v(ref)", "v(ref_lost)"]
    return deck(info, "\n".join(lines), end, STEP, vectors, f"powerup_{name}", supply=supply)


def powerup_figures(wave, vdd, case):
    """Input that ref follows after power-up (0 ref_a, 1 ref_b, -1 neither), its lost edges and runts."""
    name, strap, ref_a, ref_b, watchdog, _ = case
    end = case_end(case)
    time = wave["time"]
    half = vdd / 2
    if watchdog == "set" and wave["v(ref_lost)"][0] < 0.8 * vdd:
        raise MeasureError(f"{name}: ref_lost did not start set")
    inputs = [crossings(time, wave[vector], half, "rise") for vector in ("v(ref_a)", "v(ref_b)")]
    out = crossings(time, wave["v(ref)"], half, "rise")
    out = out[out > RAMP]
    follows = reference.followed_input(inputs, out, LATENCY, RAMP, end)
    if follows < 0:
        lost = int(np.count_nonzero(inputs[right_input(strap, ref_a, ref_b)] > RAMP))
    else:
        # Count from the first edge that follows the input. A dead strapped
        # input stopped high can leave ref rising once to its level after the
        # ramp, and the other input's edges before the switch are not lost.
        # An input that starts after rst falls must pass its first pulse, so
        # there the count starts at that pulse.
        first = reference.first_following(inputs[follows], out, LATENCY)
        if (ref_a, ref_b)[follows] == "late":
            first = float(inputs[follows][0])
        lost = reference.unmatched_edges(inputs[follows], out, LATENCY, first - LATENCY, end)
    runts = reference.runt_pulses(time, wave["v(ref)"], half, RUNT, RAMP, end)
    return follows, lost, runts


def powerup(info):
    figures, totals = {}, {"lost": 0, "runts": 0, "wrong": 0}
    for case in CASES:
        name, strap, ref_a, ref_b = case[:4]
        data = f"powerup_{name}"
        spice.run(powerup_deck(info, case), info["folder"], data, minutes=3)
        follows, lost, runts = powerup_figures(spice.read_wrdata(info["folder"] / f"{data}.txt"),
                                               info["vdd"], case)
        figures.update({f"{data}_input": follows, f"{data}_lost": lost, f"{data}_runts": runts})
        totals["lost"] += lost
        totals["runts"] += runts
        totals["wrong"] += int(follows != right_input(strap, ref_a, ref_b))
    figures.update({f"powerup_{key}": value for key, value in totals.items()})
    return figures


# ---- main ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("hold", "switch"):
        print("usage: python3 -m kisora.benches.refpath hold|switch", file=sys.stderr)
        return 2
    info = spice.corner()
    folder = info["folder"]
    vdd = info["vdd"]
    try:
        if argv[1] == "hold":
            spice.run(hold_deck(info), folder, "hold", minutes=4)
            excursion, errors = hold_figures(spice.read_wrdata(folder / "hold.txt"), vdd)
            figures = {"excursion_pct": 100 * excursion, "logic_errors": errors}
        else:
            spice.run(switch_deck(info), folder, "switch", minutes=6)
            figures = switch_figures(spice.read_wrdata(folder / "switch.txt"), vdd)
            figures.update(powerup(info))
    except (spice.SimulationError, MeasureError) as error:
        print(f"refpath: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
