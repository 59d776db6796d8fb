# ----------------------------------------------------------------------------
# test_measure_loop.py  Phase error, count, correction and power
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import measure

PERIOD = 8e-9


def clock(edges, span, step=1e-12, rise=30e-12):
    time = np.arange(0.0, span, step)
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0.0, 1.0) - np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0.0, 1.0)
    return time, value


# ---- phase error ------------------------------------------------------------

def test_late_divider_gives_positive_error():
    ref = 1e-9 + PERIOD * np.arange(10)
    times, errors = measure.phase_error(ref, ref + 120e-12)
    assert errors == pytest.approx(np.full(10, 120e-12))
    assert times == pytest.approx(ref)


def test_early_divider_gives_negative_error():
    ref = 1e-9 + PERIOD * np.arange(10)
    _, errors = measure.phase_error(ref, ref - 45e-12)
    assert errors == pytest.approx(np.full(10, -45e-12))


def test_phase_error_from_waveform_edges():
    ref = 1e-9 + PERIOD * np.arange(6)
    time, ref_wave = clock(ref, 50e-9)
    _, div_wave = clock(ref + 300e-12, 50e-9)
    _, errors = measure.phase_error(measure.crossings(time, ref_wave, 0.5),
                                    measure.crossings(time, div_wave, 0.5))
    assert errors == pytest.approx(np.full(6, 300e-12), abs=2e-12)
    falls = measure.crossings(time, div_wave, 0.5, "fall")
    _, wrong = measure.phase_error(measure.crossings(time, ref_wave, 0.5), falls)
    assert not np.allclose(wrong, 300e-12, atol=1e-10)


def test_unshared_edges_at_the_ends_are_left_out():
    ref = PERIOD * np.arange(12)
    div = ref[3:9] + 10e-12
    times, errors = measure.phase_error(ref, div)
    assert times == pytest.approx(ref[3:9])
    assert errors.size == 6


def test_missing_divider_edge_fails():
    ref = PERIOD * np.arange(10)
    div = np.delete(ref + 20e-12, 5)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.phase_error(ref, div)


def test_error_beyond_half_period_fails():
    ref = PERIOD * np.arange(10)
    div = ref + 20e-12
    div[6] += 0.55 * PERIOD
    with pytest.raises(measure.MeasureError, match="cannot be paired"):
        measure.phase_error(ref, div)


@pytest.mark.parametrize("bad", ["nan", "one", "backwards", "nested"])
def test_garbled_edges_fail(bad):
    ref = PERIOD * np.arange(10)
    div = ref + 5e-12
    if bad == "nan":
        div[2] = np.nan
    elif bad == "one":
        div = div[:1]
    elif bad == "backwards":
        div = div[::-1]
    else:
        div = div.reshape(2, 5)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(ref, div)


# ---- settled figure ------------------------------------------------------------

def test_settled_is_peak_deviation_from_final_mean():
    errors = np.concatenate((np.full(40, 1e-9), np.full(32, 20e-12)))
    errors[-10] = 27e-12
    assert measure.settled(errors) == pytest.approx(7e-12 - 7e-12 / 32, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_takes_the_larger_side_in_both_orders(order):
    last = np.zeros(32)
    last[4], last[20] = 3e-12, -9e-12
    errors = np.concatenate((np.zeros(10), last[::order]))
    mean = last.mean()
    assert measure.settled(errors) == pytest.approx(9e-12 + mean, rel=1e-9)


def test_settled_needs_32_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settled(np.zeros(31))
    with pytest.raises(measure.MeasureError):
        measure.settled(np.full(40, np.nan))


# ---- divider count ---------------------------------------------------------------

def test_counts_of_a_divide_by_32():
    tank = 0.25e-9 * np.arange(400) + 0.1e-9
    div = tank[10::32] + 0.3e-9
    counts = measure.cycle_counts(tank, div)
    assert np.all(counts == 32)
    assert measure.count_error(counts) == 0


def test_count_sees_a_divide_by_16():
    tank = 0.25e-9 * np.arange(400)
    counts = measure.cycle_counts(tank, tank[5::16])
    assert measure.count_error(counts) == 16


@pytest.mark.parametrize("counts", [[32, 31, 32, 34], [34, 32, 31, 32]])
def test_count_error_takes_the_worst_in_both_orders(counts):
    assert measure.count_error(counts) == 2


@pytest.mark.parametrize("counts", [[32, np.nan, 32], [32, 32.5, 32], [[32, 32], [32, 32]], ["x"]])
def test_count_error_rejects_garbled_counts(counts):
    with pytest.raises(measure.MeasureError):
        measure.count_error(counts)


def test_count_needs_a_covering_tank_record():
    tank = 0.25e-9 * np.arange(100)
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(tank, [1e-9, 9e-9, 17e-9, 40e-9])
    with pytest.raises(measure.MeasureError):
        measure.count_error([])


# ---- correction ratio ----------------------------------------------------------

def test_correction_ratio_keeps_the_sign():
    assert measure.correction_ratio(-0.030, 0.015) == pytest.approx(-2.0)
    assert measure.correction_ratio(0.015, 0.030) == pytest.approx(0.5)


@pytest.mark.parametrize("pair", [(0.01, 0.0), (np.nan, 0.01), (0.01, np.inf)])
def test_correction_ratio_rejects_bad_input(pair):
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(*pair)


# ---- power ---------------------------------------------------------------------

def test_power_of_a_known_current():
    time = np.linspace(0.0, 10e-9, 1001)
    current = 10e-3 + 4e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.average_power(time, current, 1.8) == pytest.approx(18e-3, rel=1e-4)


def test_power_window():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-3, 6e-3)
    assert measure.average_power(time, current, 1.8, start=6e-9, stop=9e-9) == pytest.approx(10.8e-3)
    assert measure.average_power(time, current, 1.8, start=1e-9, stop=4e-9) == pytest.approx(3.6e-3)


def test_power_window_outside_record_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones_like(time), 1.8, start=2e-9, stop=12e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(50), 1.8)


def test_correction_ratio_of_sampled_changes():
    predicted = np.array([-0.11, -0.17, -0.20, -0.21])
    assert measure.correction_ratio(0.8 * predicted, predicted) == pytest.approx(0.8)
    assert measure.correction_ratio(-predicted, predicted) == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(predicted[:3], predicted)


def test_count_holds_when_the_divider_edge_sits_on_a_tank_edge():
    tank = 0.25e-9 * np.arange(400)
    div = tank[8::32] + np.resize([1e-12, -1e-12], tank[8::32].size)
    assert np.all(measure.cycle_counts(tank, div) == 32)


# ---- phase step --------------------------------------------------------------

def test_sample_times_lead_each_reference_edge_by_a_quarter_period():
    times = measure.sample_times(10e-9, PERIOD, 3)
    assert times == pytest.approx([8e-9, 16e-9, 24e-9])


@pytest.mark.parametrize("args", [(np.nan, PERIOD, 3), (0.0, -PERIOD, 3), (0.0, PERIOD, 0)])
def test_sample_times_reject_bad_input(args):
    with pytest.raises(measure.MeasureError):
        measure.sample_times(*args)


def stepped_edges(first, step_cycle, step=250e-12, count=11):
    edges = first + PERIOD * np.arange(count)
    edges[step_cycle - 1:] += step
    return edges


@pytest.mark.parametrize("step_cycle", [3, 5])
def test_step_index_finds_the_first_moved_edge(step_cycle):
    edges = stepped_edges(33e-9, step_cycle)
    assert measure.step_index(edges, 33e-9, PERIOD, step_cycle) == step_cycle - 1


def test_step_index_of_an_early_step():
    edges = stepped_edges(33e-9, 5, step=-250e-12)
    assert measure.step_index(edges, 33e-9, PERIOD, 5) == 4


def test_step_index_fails_on_a_missing_edge_or_a_late_start():
    edges = stepped_edges(33e-9, 5)
    with pytest.raises(measure.MeasureError):
        measure.step_index(np.delete(edges, 1), 33e-9, PERIOD, 5)
    with pytest.raises(measure.MeasureError):
        measure.step_index(edges[1:], 33e-9, PERIOD, 5)


def test_drift_of_a_ramp():
    errors = np.concatenate((-4e-12 + 3e-12 * np.arange(4), np.full(6, -250e-12)))
    assert measure.drift(errors, 4) == pytest.approx(3e-12)


def test_drift_leaves_out_an_alternating_delay():
    errors = np.array([0.0, 3.2e-12, 0.0, 3.2e-12, -250e-12])
    assert measure.drift(errors, 4) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_takes_the_worst_span_in_both_orders(order):
    before = np.array([0.0, 1e-12, 2e-12, 10e-12, 11e-12])[::order]
    assert measure.drift(np.append(before, -250e-12), 5) == pytest.approx(4.5e-12)


def test_drift_needs_three_cycles_before_the_step():
    with pytest.raises(measure.MeasureError):
        measure.drift(np.zeros(8), 3)
    with pytest.raises(measure.MeasureError):
        measure.drift(np.array([0.0, np.nan, 0.0, 0.0, 1.0]), 4)


def test_edge_before():
    edges = 0.25e-9 * np.arange(10)
    assert measure.edge_before(edges, [0.3e-9, 1.0e-9]) == pytest.approx([0.25e-9, 1.0e-9])
    with pytest.raises(measure.MeasureError):
        measure.edge_before(edges + 1e-9, [0.5e-9])


# ---- model agreement -------------------------------------------------------------

def test_model_error_is_the_peak_difference_over_the_step():
    model = np.array([-250.0, -180.0, -120.0, -60.0]) * 1e-12
    measured = model + np.array([0.0, 25.0, -10.0, 5.0]) * 1e-12
    assert measure.model_error_pct(measured, model, 250e-12) == pytest.approx(10.0)
    assert measure.model_error_pct(measured, model, -250e-12) == pytest.approx(10.0)
    assert measure.model_error_pct(measured[::-1], model[::-1], 250e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("bad", ["shape", "nan", "zero"])
def test_model_error_rejects_bad_input(bad):
    model = np.array([-250.0, -180.0, -120.0]) * 1e-12
    measured, step = model.copy(), 250e-12
    if bad == "shape":
        measured = measured[:2]
    elif bad == "nan":
        measured[1] = np.nan
    else:
        step = 0.0
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(measured, model, step)


@pytest.mark.parametrize("values", [(4.0, 12.5), (12.5, 4.0)])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 12.5


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([3.0, np.nan])


# ---- supply power ---------------------------------------------------------------

def test_supply_power_counts_a_delivering_source_as_positive():
    time = np.linspace(0.0, 10e-9, 101)
    branches = {"vco": np.full(time.size, -5e-3), "buf": np.full(time.size, -2.5e-3)}
    power, currents = measure.supply_power(time, branches, 1.8, 1e-9, 9e-9)
    assert power == pytest.approx(13.5e-3)
    assert currents == pytest.approx({"vco": 5e-3, "buf": 2.5e-3})


def test_supply_power_of_a_sinking_source_is_negative():
    time = np.linspace(0.0, 10e-9, 101)
    power, _ = measure.supply_power(time, {"cp": np.full(time.size, 1e-3)}, 1.8, 1e-9, 9e-9)
    assert power == pytest.approx(-1.8e-3)


def test_supply_power_needs_a_supply():
    with pytest.raises(measure.MeasureError):
        measure.supply_power(np.linspace(0.0, 1e-9, 11), {}, 1.8, 0.0, 1e-9)


# ---- pump code table -------------------------------------------------------------

TABLE = """function automatic logic [2:0] pump_code(input logic [3:0] band);
  case (band)
    4'd3:  pump_code = 3'd2;
    4'd4:  pump_code = 3'd6;
    4'd10: pump_code = 3'd4;
  endcase
endfunction
"""


def test_pump_code_is_read_from_the_table(tmp_path):
    from kisora.benches.loop import pump_code
    path = tmp_path / "pump_codes.svh"
    path.write_text(TABLE)
    assert pump_code(4, path)[0] == 6
    assert pump_code(10, path)[0] == 4
    with pytest.raises(measure.MeasureError):
        pump_code(5, path)


def test_pump_code_defaults_without_a_table(tmp_path):
    from kisora.benches.loop import DEFAULT_CODE, pump_code
    assert pump_code(4, tmp_path / "missing.svh") == (DEFAULT_CODE, "default")


# ---- detector balance -------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_zero_crossing_of_a_line_in_both_orders(order):
    x = np.array([-120e-12, -60e-12, 0.0])[::order]
    y = 2e-6 * (x + 62e-12)
    assert measure.zero_crossing(x, y) == pytest.approx(-62e-12)
    assert measure.zero_crossing(x, -y) == pytest.approx(-62e-12)


def test_zero_crossing_needs_a_sign_change():
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([0.0, np.nan], [-1.0, 1.0])


# ---- multiplexer delay and the core deck ------------------------------------------

def mux_wave(monkeypatch, bench, passed, delay=0.2e-9):
    """Stand-in mux run: ref repeats ref_a late by delay from pulse number passed[0] on."""
    span = 40e-9
    source = [2e-9 + k * bench.PERIOD for k in range(5)]
    time, ref_a = clock(source, span, step=2e-12)
    _, ref = clock([edge + delay for edge in source[passed[0]:]], span, step=2e-12)
    wave = {"time": time, "v(ref_a)": 1.8 * ref_a, "v(ref)": 1.8 * ref}
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path: wave)


def test_mux_delay_from_every_pulse(monkeypatch, tmp_path):
    from kisora.benches import loop as bench
    mux_wave(monkeypatch, bench, [0])
    info = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    assert bench.measure_mux(info, tmp_path) == pytest.approx(0.2e-9, abs=2e-12)


def test_mux_fails_when_it_spends_the_first_pulse(monkeypatch, tmp_path):
    from kisora.benches import loop as bench
    mux_wave(monkeypatch, bench, [1])
    info = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(measure.MeasureError):
        bench.measure_mux(info, tmp_path)


def test_core_deck_sends_no_reference_pulse_during_reset(monkeypatch, tmp_path):
    from kisora.benches import loop as bench
    decks = []
    placed = "stage_period = 1e-9\nrelease_at = 6.5e-8\nreference_at = 6.6e-8\nstepped_at = 9.8e-8\n"

    def run(deck, folder, name, minutes):
        decks.append(deck)
        return placed + "Total analysis time (seconds) = 600\n"

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path: {})
    info = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    osc = {"band": 4, "vstart": 0.95, "stage_delay": 150e-12}
    _, found, cpu, _ = bench.core_run(info, tmp_path, "core", osc, 195e-12, -67e-12, 3)
    assert found["reference_at"] == pytest.approx(6.6e-8) and cpu == 600
    sources = [line for line in decks[0].splitlines() if line.startswith("vref")]
    assert [line.split()[0] for line in sources] == ["vref_pre", "vref_post"]
    # both wait a whole second until the pause places their edges
    assert all("pulse(0 {vdd} 1 " in line for line in sources)
