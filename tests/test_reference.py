# ----------------------------------------------------------------------------
# test_reference.py  Reference path and counter measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import reference as ref
from kisora.benches import counter, refpath
from kisora.measure import MeasureError, crossings

VDD = 1.8


def square(high, low, cycles, step=1e-12, start=1e-9):
    """A clock from 0 to VDD with the given high and low times and 10 ps edges."""
    edges, time = [], start
    for _ in range(cycles):
        edges += [time, time + high]
        time += high + low
    points = ref.clock_pwl(edges, VDD, 10e-12)
    grid = np.arange(0.0, time + 1e-9, step)
    return grid, np.interp(grid, *zip(*points))


# ---- stimuli ------------------------------------------------------------------

def test_clock_pwl_alternates_levels():
    points = ref.clock_pwl([1.0, 2.0], VDD, 0.1)
    assert points == [(0.0, 0.0), (1.0, 0.0), (1.1, VDD), (2.0, VDD), (2.1, 0.0)]


def test_clock_pwl_rejects_edges_closer_than_a_rise():
    with pytest.raises(MeasureError):
        ref.clock_pwl([1.0, 1.05], VDD, 0.1)


@pytest.mark.parametrize("begin, end", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_transitions_halt_at_the_asked_level(begin, end):
    edges = refpath.transitions(8e-9, 0.0, 100e-9, begin, end)
    assert (begin + len(edges)) % 2 == end
    assert np.allclose(np.diff(edges), 4e-9)


def test_counter_plan_puts_exactly_the_count_inside_each_window():
    edges, windows, end = counter.plan()
    rises = np.array(edges[0::2])
    for count, _, rise, fall in windows:
        assert np.count_nonzero((rises > rise) & (rises < fall)) == count
    assert [window[0] for window in windows] == [128, 256]
    assert end > windows[-1][3] + counter.HOLD


# ---- pulses -------------------------------------------------------------------------

def test_shortest_pulse_of_known_clock():
    time, value = square(3e-9, 5e-9, 10)
    assert ref.shortest_pulse(time, value, VDD / 2, 0, time[-1]) == pytest.approx(3e-9, rel=1e-3)


def test_shortest_pulse_finds_a_runt_first_or_last():
    for order in (0, 1):
        edges = [1e-9, 5e-9, 9e-9, 13e-9]
        runt = [0.2e-9, 0.5e-9] if order == 0 else [17e-9, 17.3e-9]
        points = ref.clock_pwl(sorted(edges + runt), VDD, 10e-12)
        time = np.arange(0, 20e-9, 1e-12)
        value = np.interp(time, *zip(*points))
        width = ref.shortest_pulse(time, value, VDD / 2, 0, 20e-9)
        assert width == pytest.approx(runt[1] - runt[0], rel=1e-2)


def test_shortest_pulse_needs_pulses():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        ref.shortest_pulse(time, np.full_like(time, VDD), VDD / 2, 0, 1e-8)


# ---- rail excursion ----------------------------------------------------------------

@pytest.mark.parametrize("where", [0.2, 0.8])
def test_rail_excursion_high_and_low(where):
    time = np.linspace(0, 1.0, 1001)
    droop = 0.2 * np.exp(-((time - where) / 0.05) ** 2)
    assert ref.rail_excursion(time, VDD - droop, VDD, 0, 1) == pytest.approx(0.2 / VDD, rel=1e-3)
    assert ref.rail_excursion(time, droop / 2, VDD, 0, 1) == pytest.approx(0.1 / VDD, rel=1e-3)


def test_rail_excursion_fails_on_an_empty_window_or_nan():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasureError):
        ref.rail_excursion(time, np.zeros(11), VDD, 2, 3)
    value = np.zeros(11)
    value[3] = np.nan
    with pytest.raises(MeasureError):
        ref.rail_excursion(time, value, VDD, 0, 1)


# ---- edge following ------------------------------------------------------------------

def test_unmatched_edges_counts_extra_missing_and_early_edges():
    cause = np.arange(10) * 10.0
    assert ref.unmatched_edges(cause, cause + 1, 2, 0, 100) == 0
    assert ref.unmatched_edges(cause, np.append(cause + 1, 55.0), 2, 0, 100) == 1
    assert ref.unmatched_edges(cause, np.delete(cause + 1, 4), 2, 0, 100) == 1
    assert ref.unmatched_edges(cause, cause - 1, 2, 5, 100) > 0
    assert ref.unmatched_edges(cause, np.sort(np.append(cause + 1, cause + 1.5)), 2, 0, 100) > 0


def test_unmatched_edges_rejects_a_bad_window():
    with pytest.raises(MeasureError):
        ref.unmatched_edges([1.0], [1.5], 0, 0, 10)
    with pytest.raises(MeasureError):
        ref.unmatched_edges([1.0], [1.5], 1, 10, 0)


def test_cycles_between_regular_and_irregular_clocks():
    edges = np.arange(0, 100, 10.0)
    assert ref.cycles_between(5, 40, edges) == pytest.approx(3.5)
    assert ref.cycles_between(5, 40, edges) != pytest.approx(1.75)
    uneven = np.array([0.0, 10.0, 30.0, 40.0])
    assert ref.cycles_between(0, 20, uneven) == pytest.approx(1.5)


def test_cycles_between_fails_outside_the_clock():
    edges = np.arange(0, 100, 10.0)
    with pytest.raises(MeasureError):
        ref.cycles_between(40, 5, edges)
    with pytest.raises(MeasureError):
        ref.cycles_between(5, 200, edges)


def test_first_and_last_crossing_keep_their_edges():
    time, value = square(3e-9, 5e-9, 4)
    assert ref.first_crossing(time, value, VDD / 2, "fall", 0) == pytest.approx(4.005e-9, abs=2e-12)
    assert ref.first_crossing(time, value, VDD / 2, "rise", 2e-9) == pytest.approx(9.005e-9, abs=2e-12)
    assert ref.last_crossing(time, value, VDD / 2, "rise", 10e-9) == pytest.approx(9.005e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        ref.first_crossing(time, value, VDD / 2, "rise", time[-1])


# ---- counter readout ------------------------------------------------------------------

def levels_of(number, bits=9):
    return [VDD * ((number >> bit) & 1) for bit in range(bits)]


def test_read_count_is_lsb_first():
    assert ref.read_count(levels_of(128), VDD) == (128, 0)
    assert ref.read_count(levels_of(1), VDD) == (1, 0)
    assert ref.read_count(levels_of(256), VDD) == (256, 0)


def test_count_error_in_both_directions():
    assert ref.count_error(levels_of(130), VDD, 128) == 2
    assert ref.count_error(levels_of(126), VDD, 128) == 2


def test_undefined_bit_counts_at_its_worst():
    levels = levels_of(128)
    levels[7] = VDD / 2
    assert ref.count_error(levels, VDD, 128) == 128
    levels = levels_of(128)
    levels[2] = 0.7
    assert ref.count_error(levels, VDD, 128) == 4


@pytest.mark.parametrize("levels", [[], [0.0, np.nan], [[0.0, 1.8]]])
def test_read_count_rejects_garbled_levels(levels):
    with pytest.raises(MeasureError):
        ref.read_count(levels, VDD)


def test_sample_interpolates_and_fails_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert ref.sample(time, np.array([0.0, 1.0, 3.0]), 1.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        ref.sample(time, np.array([0.0, 1.0, 3.0]), 2.5)


def test_counter_errors_on_a_synthetic_readout():
    _, windows, end = counter.plan()
    time = np.linspace(0, end, 20001)
    wave = {"time": time}
    for bit in range(counter.BITS):
        value = np.zeros_like(time)
        for count, _, _, fall in windows:
            shown = count if count == 128 else count + 1
            value[time > fall] = VDD * ((shown >> bit) & 1)
        wave[f"v(count{bit})"] = value
    assert counter.errors(wave, VDD) == {"read128": 0, "hold128": 0, "read256": 1, "hold256": 1}


# ---- bench figures on ideal waveforms ---------------------------------------------------

def wave_of(signals, end, step=1e-9):
    """Sample PWL signals on the union of their corners and a coarse grid."""
    grid = [np.arange(0.0, end, step)]
    for points in signals.values():
        grid.append(np.array([time for time, _ in points]))
    time = np.unique(np.concatenate(grid))
    wave = {"time": time}
    for name, points in signals.items():
        wave[name] = np.interp(time, *zip(*points))
    return wave


def hold_wave(extra=()):
    first = refpath.HOLD_RUN + refpath.HOLD_STOP
    second = first + refpath.HOLD_RUN + refpath.HOLD_STOP
    edges = (refpath.transitions(refpath.PERIOD_A, 0, refpath.HOLD_RUN, 0, 1, 1e-9)
             + refpath.transitions(refpath.PERIOD_A, first, first + refpath.HOLD_RUN, 1, 0)
             + refpath.transitions(refpath.PERIOD_A, second, refpath.HOLD_END, 0))
    rises = [time for index, time in enumerate(edges) if index % 2 == 0]
    logic = sorted([time + 0.5e-9 for time in rises] + list(extra))
    signals = {"v(ref_a)": ref.clock_pwl(edges, VDD, 30e-12),
               "v(ref)": ref.clock_pwl([time + 0.3e-9 for time in edges], VDD, 30e-12),
               "v(clk_logic)": ref.clock_pwl(logic, VDD, 30e-12),
               "v(clk_logic_b)": ref.clock_pwl(logic, VDD, 30e-12, start_level=VDD)}
    return wave_of(signals, refpath.HOLD_END, 20e-9)


def test_hold_figures_of_an_ideal_divider():
    excursion, errors = refpath.hold_figures(hold_wave(), VDD)
    assert excursion == pytest.approx(0.0, abs=1e-9)
    assert errors == 0


def test_hold_figures_catch_a_glitch_during_the_stop():
    glitch = refpath.HOLD_RUN + 5e-6
    excursion, errors = refpath.hold_figures(hold_wave([glitch, glitch + 0.5e-9]), VDD)
    assert excursion == pytest.approx(1.0, abs=0.01)
    assert errors == 2


def switch_wave(runt=None, false_set=None):
    """Ideal refmux, static_div2 and watchdog waveforms for the switching run."""
    r = refpath
    time = np.arange(0.0, r.END, 10e-12)
    restart = r.transitions(r.PERIOD_A, r.RESTART_A, r.END, 1)
    edges_a = r.transitions(r.PERIOD_A, 0, r.STOP_A, 0, 1, 1.3e-9)
    edges_b = r.transitions(r.PERIOD_B, 0, r.STOP_B, 0, 0, 3.1e-9)
    edges_fd = r.transitions(r.PERIOD_FD, 0, r.END, 0, None, 0.7e-9)
    set_high = edges_a[-1] + 3.8 * r.PERIOD_FD
    set_low = edges_b[-1] + 3.8 * r.PERIOD_FD
    lost_edges = sorted([set_high, r.FIX + 1e-9, set_low] + list(false_set or []))

    # ref: the old input up to its falling edge, then the new one from its next rising edge
    falls_a, falls_b = np.array(edges_a[1::2] + restart[0::2]), np.array(edges_b[1::2])
    rises_a, rises_b = np.array(edges_a[0::2] + restart[1::2]), np.array(edges_b[0::2])
    plan = [(r.SEL_TO_B, falls_a, rises_b, falls_b), (r.SEL_TO_A, falls_b, rises_a, falls_a)]
    out, edge = [], 0.0
    source = (rises_a, falls_a)
    for start, old_falls, new_rises, new_falls in plan:
        last = old_falls[old_falls > start + 15e-9][0]
        out += sorted([t for t in np.concatenate(source) if edge <= t <= last])
        wait = new_falls[new_falls > last][0]
        edge = new_rises[new_rises > wait][0]
        source = (new_rises, new_falls)
    out += sorted([t for t in np.concatenate(source) if edge <= t <= edges_a[-1]])
    kill = set_high + 4 * r.PERIOD_B
    out.append(kill)
    edge = rises_b[rises_b > falls_b[falls_b > kill][0]][0]
    out += sorted([t for t in np.concatenate((rises_b, falls_b)) if t >= edge])
    kill = set_low + 4 * r.PERIOD_A
    edge = rises_a[rises_a > falls_a[falls_a > kill][0]][0]
    out += sorted([t for t in np.concatenate((rises_a, falls_a)) if t >= edge])
    if runt is not None:
        out = sorted(out + [runt, runt + 0.3e-9])
    out = [t + 0.3e-9 for t in out]
    logic = [t + 0.5e-9 for t in out[0::2]]

    def wave(edges, start_level=0.0):
        return np.interp(time, *zip(*ref.clock_pwl(edges, VDD, 30e-12, start_level)))

    return {"time": time, "v(ref_a)": wave(edges_a + restart), "v(ref_b)": wave(edges_b),
            "v(fdiv2)": wave(edges_fd), "v(ref)": wave(out), "v(clk_logic)": wave(logic),
            "v(ref_lost)": wave(lost_edges), "i(Vdd)": np.full_like(time, -50e-6)}


def test_switch_figures_of_an_ideal_path():
    figures = refpath.switch_figures(switch_wave(), VDD)
    assert figures["lost_cycles_high"] == pytest.approx(3.8, abs=0.01)
    assert figures["lost_cycles_low"] == pytest.approx(3.8, abs=0.01)
    assert figures["false_lost"] == 0
    assert figures["switch_pulse_min"] == pytest.approx(refpath.PERIOD_A / refpath.PERIOD_B, abs=0.01)
    assert figures["follow_errors"] == 0
    assert figures["logic_errors"] == 0
    assert figures["power_uw"] == pytest.approx(90.0, rel=1e-3)


def test_switch_figures_catch_a_runt_and_a_false_set():
    figures = refpath.switch_figures(switch_wave(runt=refpath.SEL_TO_B + 30e-9,
                                                 false_set=[200e-9, 210e-9]), VDD)
    assert figures["switch_pulse_min"] < 0.1
    assert figures["false_lost"] == 1


def test_run_count_sees_the_fdiv2_edges_between_logic_edges():
    assert refpath.switch_figures(switch_wave(), VDD)["run_count_max"] in (1, 2)


# ---- supply power --------------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    assert ref.mean_power(time, current, VDD, 0, 10e-9) == pytest.approx(VDD * 200e-6, rel=1e-2)
    assert ref.mean_power(time, current, VDD, 6e-9, 10e-9) == pytest.approx(VDD * 300e-6, rel=1e-6)
    assert ref.mean_power(time, -current, VDD, 0, 10e-9) < 0


def test_mean_power_needs_points_in_the_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        ref.mean_power(time, np.zeros(11), VDD, 20e-9, 30e-9)


# ---- power-up measurements -------------------------------------------------------------

def test_runt_pulses_counts_only_narrow_pulses():
    time, value = square(4e-9, 4e-9, 10)
    assert ref.runt_pulses(time, value, VDD / 2, 3e-9, 0, time[-1]) == 0
    assert ref.runt_pulses(time, value, VDD / 2, 5e-9, 0, time[-1]) > 0


@pytest.mark.parametrize("where", ["first", "last"])
def test_runt_pulses_find_a_runt_first_or_last(where):
    edges = [5e-9, 9e-9, 13e-9, 17e-9]
    runt = [1e-9, 1.4e-9] if where == "first" else [21e-9, 21.4e-9]
    points = ref.clock_pwl(sorted(edges + runt), VDD, 10e-12)
    time = np.arange(0, 25e-9, 1e-12)
    value = np.interp(time, *zip(*points))
    assert ref.runt_pulses(time, value, VDD / 2, 3e-9, 0, 25e-9) == 1


def test_runt_pulses_reject_a_bad_limit_or_waveform():
    time, value = square(4e-9, 4e-9, 4)
    with pytest.raises(MeasureError):
        ref.runt_pulses(time, value, VDD / 2, 0, 0, time[-1])
    value = value.copy()
    value[10] = np.nan
    with pytest.raises(MeasureError):
        ref.runt_pulses(time, value, VDD / 2, 3e-9, 0, time[-1])


def test_followed_input_picks_the_clock_in_either_order():
    clock_a = np.arange(20) * 8.0e-9 + 1.3e-9
    clock_b = np.arange(20) * 8.14e-9 + 4.9e-9
    assert ref.followed_input([clock_a, clock_b], clock_a + 0.3e-9, 1.5e-9, 0, 160e-9) == 0
    assert ref.followed_input([clock_a, clock_b], clock_b + 0.3e-9, 1.5e-9, 0, 160e-9) == 1
    assert ref.followed_input([clock_b, clock_a], clock_b + 0.3e-9, 1.5e-9, 0, 160e-9) == 0


def test_followed_input_is_minus_one_for_a_stopped_or_foreign_output():
    clock_a = np.arange(20) * 8.0e-9 + 1.3e-9
    clock_b = np.arange(20) * 8.14e-9 + 4.9e-9
    assert ref.followed_input([clock_a, clock_b], clock_a[:5] + 0.3e-9, 1.5e-9, 0, 160e-9) == -1
    assert ref.followed_input([clock_a, clock_b], clock_a + 3.2e-9, 1.5e-9, 0, 160e-9) == -1
    assert ref.followed_input([clock_a, clock_a], clock_a + 0.3e-9, 1.5e-9, 0, 160e-9) == -1


def test_followed_input_rejects_bad_arguments():
    clock = np.arange(20) * 8.0e-9
    with pytest.raises(MeasureError):
        ref.followed_input([clock], clock, 1.5e-9, 0, 160e-9)
    with pytest.raises(MeasureError):
        ref.followed_input([clock, clock], clock, 0, 0, 160e-9)
    with pytest.raises(MeasureError):
        ref.followed_input([clock, clock], clock, 1.5e-9, 160e-9, 0)


def test_right_input_of_every_case():
    expected = {"both": 0, "strap_only": 1, "other_only": 1, "set_one": 0, "set_both": 1, "late": 0}
    for name, strap, ref_a, ref_b, _, _ in refpath.CASES:
        assert refpath.right_input(strap, ref_a, ref_b) == expected[name]
    assert refpath.right_input(1, "run", "low") == 0


def test_fix_lands_just_after_a_ref_b_rising_edge():
    rises = np.array(refpath.transitions(refpath.PERIOD_B, 0, refpath.UP_END, 0, None, 3.1e-9)[0::2])
    fix = refpath.fix_time()
    assert fix > refpath.FIX_AFTER
    assert np.min(fix - rises[rises < fix]) == pytest.approx(1e-9, abs=1e-12)


def deck_of(name):
    info = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    case = next(case for case in refpath.CASES if case[0] == name)
    return refpath.powerup_deck(info, case)


def seconds(text):
    return float(text[:-1]) * {"p": 1e-12, "n": 1e-9}[text[-1]]


def test_stop_and_switch_runs_keep_their_time_steps():
    info = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    assert f"tran {refpath.STOP_STEP} {refpath.HOLD_END}" in refpath.hold_deck(info)
    assert f"tran {refpath.STOP_STEP} " in counter.counter_deck(info)
    assert f"tran {refpath.STEP} {refpath.END}" in refpath.switch_deck(info)
    assert 100 * seconds(refpath.STOP_STEP) <= min(refpath.HOLD_STOP, counter.HOLD)
    assert 10 * seconds(refpath.STEP) <= refpath.PERIOD_A / 2


def test_powerup_decks_force_the_watchdog_only_in_the_set_cases():
    for name in ("set_one", "set_both"):
        text = deck_of(name)
        assert "v(xdog.held)=1.8" in text and "v(xdog.w2_q)=1.8" in text
        assert f"Vdd vdd 0 {VDD}" in text
    for name in ("both", "strap_only", "other_only", "late"):
        assert ".ic" not in deck_of(name)
        assert "Vdd vdd 0 PWL(0 0" in deck_of(name)


def test_only_the_dead_strap_case_writes_sel_and_pulses_clr():
    for name in ("both", "strap_only", "set_one", "set_both", "late"):
        text = deck_of(name)
        assert "Vclr clr_src 0 PWL(0 0)" in text
    text = deck_of("other_only")
    fix = refpath.fix_time()
    assert f"Vsel sel_src 0 PWL(0 0 {fix:.12g} 0" in text
    assert f"Vclr clr_src 0 PWL(0 0 {fix:.12g} 0" in text


def powerup_wave(case, follow=None, drop=None, runt=None, lost_start=0.0, skip=None):
    """Ideal power-up waveforms: ref repeats one input 0.3 ns late from its third rising edge.

    An input that starts after rst falls is repeated from its first edge.
    """
    r = refpath
    name, strap, ref_a, ref_b, _, _ = case
    follow = r.right_input(strap, ref_a, ref_b) if follow is None else follow
    end = r.case_end(case)
    time = np.arange(0.0, end, 10e-12)
    edges = {}
    for key, state, period, phase in (("a", ref_a, r.PERIOD_A, 1.3e-9), ("b", ref_b, r.PERIOD_B, 3.1e-9)):
        edges[key], start = r.input_edges(state, period, phase, end)
        edges[key + "0"] = start
    source = edges["ab"[follow]]
    if skip is None:
        skip = 0 if (ref_a, ref_b)[follow] == "late" else 2
    out = [t + 0.3e-9 for t in source[2 * skip:]]
    if drop is not None:
        del out[2 * drop:2 * drop + 2]
    if runt is not None:
        out = sorted(out + [runt, runt + 0.5e-9])

    def wave(points, start_level=0.0):
        return np.interp(time, *zip(*ref.clock_pwl(points, VDD, 30e-12, start_level)))

    return {"time": time, "v(ref_a)": wave(edges["a"], VDD * edges["a0"]),
            "v(ref_b)": wave(edges["b"], VDD * edges["b0"]), "v(ref)": wave(out),
            "v(ref_lost)": wave([5e-9], VDD * lost_start)}


@pytest.mark.parametrize("case", refpath.CASES, ids=[case[0] for case in refpath.CASES])
def test_powerup_figures_of_an_ideal_start(case):
    start = 1.0 if case[4] == "set" else 0.0
    follows, lost, runts = refpath.powerup_figures(powerup_wave(case, lost_start=start), VDD, case)
    assert follows == refpath.right_input(*case[1:4])
    assert (lost, runts) == (0, 0)


def test_powerup_figures_catch_a_lost_edge_a_runt_and_the_wrong_input():
    case = refpath.CASES[0]
    assert refpath.powerup_figures(powerup_wave(case, drop=20), VDD, case)[1:] == (1, 0)
    assert refpath.powerup_figures(powerup_wave(case, runt=200.2e-9), VDD, case)[2] >= 1
    assert refpath.powerup_figures(powerup_wave(case, follow=1), VDD, case)[0] == 1


def test_powerup_figures_fail_when_the_watchdog_did_not_start_set():
    case = next(case for case in refpath.CASES if case[4] == "set")
    with pytest.raises(MeasureError):
        refpath.powerup_figures(powerup_wave(case, lost_start=0.0), VDD, case)


def test_powerup_figures_count_every_edge_lost_when_ref_stops():
    case = refpath.CASES[0]
    wave = powerup_wave(case)
    wave["v(ref)"] = np.zeros_like(wave["time"])
    follows, lost, _ = refpath.powerup_figures(wave, VDD, case)
    rises = crossings(wave["time"], wave["v(ref_a)"], VDD / 2, "rise")
    assert follows == -1
    assert lost == np.count_nonzero(rises > refpath.RAMP) > 20


def test_first_following_skips_edges_that_follow_nothing():
    cause = np.arange(10) * 8e-9 + 1e-9
    effect = np.concatenate(([0.5e-9, 4.0e-9], cause[3:] + 0.3e-9))
    assert ref.first_following(cause, effect, 1.5e-9) == pytest.approx(cause[3] + 0.3e-9)
    assert ref.first_following(cause, cause + 0.3e-9, 1.5e-9) == pytest.approx(1.3e-9)


def test_first_following_fails_without_a_match_or_latency():
    cause = np.arange(10) * 8e-9 + 1e-9
    with pytest.raises(MeasureError):
        ref.first_following(cause, cause + 3e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        ref.first_following(cause, cause, 0)


def test_powerup_figures_ignore_a_level_edge_before_the_switch():
    case = next(case for case in refpath.CASES if case[0] == "other_only")
    wave = powerup_wave(case)
    time = wave["time"]
    rises = crossings(time, wave["v(ref)"], VDD / 2, "rise")
    step = np.interp(time, [0, 10.4e-9, 10.43e-9, rises[0] - 5e-9, rises[0] - 4.97e-9, 1],
                     [0, 0, VDD, VDD, 0, 0])
    wave["v(ref)"] = np.maximum(wave["v(ref)"], step)
    assert refpath.powerup_figures(wave, VDD, case) == (1, 0, 0)


def test_late_input_starts_after_release_and_loses_no_first_pulse():
    case = next(case for case in refpath.CASES if case[0] == "late")
    edges, start = refpath.input_edges("late", refpath.PERIOD_A, 1.3e-9, refpath.case_end(case))
    assert start == 0.0 and edges[0] == pytest.approx(refpath.RELEASE + refpath.LATE_LEAD)
    assert refpath.powerup_figures(powerup_wave(case), VDD, case) == (0, 0, 0)
    assert refpath.powerup_figures(powerup_wave(case, skip=1), VDD, case) == (0, 1, 0)
