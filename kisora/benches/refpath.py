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

HOLD_RUN   = 200e-9
HOLD_STOP  = 10e-6
HOLD_END   = 3 * HOLD_RUN + 2 * HOLD_STOP

LATENCY    = 1.5e-9                # ref and clk_logic must follow their clock within this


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


def deck(info, body, stop, step, vectors, data):
    return f"""* {data}
{spice.preamble(info)}
Vdd vdd 0 {{vdd}}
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
        "Xmux ref_a ref_b sel ref_lost ref vdd 0 refmux",
        "Xdiv ref rst clk_logic clk_logic_b vdd 0 static_div2",
        "* loads: PFD input and wire, logic clock tree, watchdog",
        "Cpfd ref 0 10f",
        "Ctree clk_logic 0 30f",
        "Cqb clk_logic_b 0 5f",
    ])
    return deck(info, body, HOLD_END, "4n",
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
        "Xmux ref_a ref_b sel ref_lost ref vdd 0 refmux",
        "Xdiv ref rst clk_logic clk_logic_b vdd 0 static_div2",
        "Xdog fdiv2 clk_logic clr ref_lost vdd 0 ref_watchdog",
        "* loads: PFD input and wire, logic clock tree, logic inputs",
        "Cpfd ref 0 10f",
        "Ctree clk_logic 0 30f",
        "Cqb clk_logic_b 0 5f",
        "Clost ref_lost 0 5f",
    ])
    vectors = ["v(ref_a)", "v(ref_b)", "v(ref)", "v(clk_logic)", "v(ref_lost)", "v(fdiv2)"]
    return deck(info, body, END, "100p", vectors, "switch")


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
    except (spice.SimulationError, MeasureError) as error:
        print(f"refpath: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
