# ----------------------------------------------------------------------------
# test_pump.py  Detector, pump and filter measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import pump
from kisora.measure import MeasureError
from kisora.spice import SimulationError


def square(edges, widths, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge, width in zip(edges, widths):
        value[(time >= edge) & (time < edge + width)] = 1.0
    return time, value


# ---- pulses -------------------------------------------------------------------

def test_pulse_widths_are_found():
    time, value = square([1e-9, 3e-9], [300e-12, 600e-12], 5e-9)
    edges, widths = pump.pulses(time, value, 0.5)
    assert edges == pytest.approx([1e-9, 3e-9], abs=2e-12)
    assert widths == pytest.approx([300e-12, 600e-12], abs=2e-12)


def test_pulse_window_and_open_pulse():
    time, value = square([1e-9, 3e-9, 4.8e-9], [300e-12, 600e-12, 1e-9], 5e-9)
    edges, widths = pump.pulses(time, value, 0.5, start=2e-9)
    assert edges == pytest.approx([3e-9], abs=2e-12)
    assert widths == pytest.approx([600e-12], abs=2e-12)


def test_low_pulses_are_not_counted():
    time, value = square([1e-9], [4e-9], 6e-9)
    _, widths = pump.pulses(time, 1 - value, 0.5)
    assert widths.size == 0


def test_nearest_skew_takes_the_worst():
    assert pump.nearest_skew([1.0, 2.0], [1.1, 2.5]) == pytest.approx(0.5)
    assert pump.nearest_skew([1.0, 2.0], [1.5, 2.1]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        pump.nearest_skew([], [1.0])


# ---- averages -------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 1.0, 101)
    assert pump.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert pump.window_mean(time, 2 * time, 0.0, 0.5) == pytest.approx(0.5)


def test_window_outside_the_data_fails():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError):
        pump.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        pump.window_mean(time, time, 0.6, 0.5)


def test_mismatch_keeps_the_worst_in_both_orders():
    up, down = [100.0, 100.0, 100.0], [100.0, 96.0, 103.0]
    assert pump.worst_mismatch(up, down) == pytest.approx(200 * 4 / 196)
    assert pump.worst_mismatch(down, up) == pytest.approx(-200 * 4 / 196)
    assert pump.worst_mismatch([100.0, 110.0], [100.0, 100.0]) == pytest.approx(200 * 10 / 210)


@pytest.mark.parametrize("up, down", [([], []), ([1.0, 2.0], [1.0]), ([1.0, -2.0], [1.0, 2.0]),
                                      ([1.0, np.nan], [1.0, 2.0])])
def test_garbled_currents_fail(up, down):
    with pytest.raises(MeasureError):
        pump.worst_mismatch(up, down)


def test_excursion_keeps_the_sign_of_the_worst():
    time = np.linspace(0.0, 10e-9, 1001)
    reference = np.full_like(time, 0.9)
    node = reference + 0.05 * np.sin(2 * np.pi * time / 10e-9) + 0.03 * (time > 9e-9)
    assert pump.excursion(time, node, reference, 0.0, 5e-9) == pytest.approx(0.05, abs=1e-4)
    assert pump.excursion(time, node, reference, 5e-9, 10e-9) == pytest.approx(-0.05, abs=1e-4)
    assert pump.excursion(time, reference, node, 0.0, 5e-9) == pytest.approx(-0.05, abs=1e-4)


def test_excursion_fails_outside_the_data_or_on_garbled_input():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pump.excursion(time, time, time, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        pump.excursion(time, time, time[:-1], 0.0, 5e-9)
    bad = time.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        pump.excursion(time, bad, time, 0.0, 5e-9)


def test_printed_voltages_in_order():
    text = "Doing analysis\nv(tankp) = 9.109e-01\nV(TANKN) = 9.1e-01\nother = 3\n"
    assert pump.printed_voltages(text, ("tankn", "tankp")) == pytest.approx([0.91, 0.9109])
    with pytest.raises(MeasureError):
        pump.printed_voltages(text, ("vctrl",))
    with pytest.raises(MeasureError):
        pump.printed_voltages("v(tankp) = 0.9x\n", ("tankp",))


# ---- oscillator gain --------------------------------------------------------------------

BAND_FREQS = 4.4e9 * 0.988 ** np.array([0, 5, 10, 15])


def test_band_guess_from_falling_frequencies():
    assert pump.guess_band([0, 5, 10, 15], BAND_FREQS, 4.4e9 * 0.988 ** 7) == 7
    assert pump.guess_band([15, 10, 5, 0], BAND_FREQS[::-1], 4.4e9 * 0.988 ** 12.4) == 12
    assert pump.guess_band([0, 5, 10, 15], BAND_FREQS, 5e9) == 0
    assert pump.guess_band([0, 5, 10, 15], BAND_FREQS, 3e9) == 15


@pytest.mark.parametrize("bands, freq", [([0, 5, 10, 15], BAND_FREQS[::-1]), ([0], BAND_FREQS[:1]),
                                         ([0, 5, 10, 15], [4e9, np.nan, 3.9e9, 3.8e9]), ([0, 5], BAND_FREQS)])
def test_band_guess_refuses_rising_or_garbled_input(bands, freq):
    with pytest.raises(MeasureError):
        pump.guess_band(bands, freq, 4e9)


TUNING = np.array([0.5, 0.8, 1.1, 1.4])


def curve(vctrl, gain=120e6, bend=-20e6):
    return 3.95e9 + gain * (vctrl - 0.8) + bend * (vctrl - 0.8) ** 2


def test_tuning_gain_of_a_known_curve():
    vlock, kvco = pump.tuning_gain(TUNING, curve(TUNING), 4.0e9)
    expected = 0.8 + (120 - np.sqrt(120 ** 2 - 4 * 20 * 50)) / 40
    assert vlock == pytest.approx(expected, abs=1e-6)
    assert kvco == pytest.approx(120e6 - 40e6 * (expected - 0.8), rel=1e-6)
    _, double = pump.tuning_gain(TUNING, curve(TUNING, 240e6, -40e6), 4.0e9)
    assert double == pytest.approx(2 * 120e6 - 80e6 * (0.8 + (240 - np.sqrt(240 ** 2 - 160 * 50)) / 80 - 0.8),
                                   rel=1e-6)


def test_tuning_gain_refuses_a_falling_curve_and_a_far_target():
    with pytest.raises(MeasureError):
        pump.tuning_gain(TUNING, curve(TUNING)[::-1], 4.0e9)
    with pytest.raises(MeasureError):
        pump.tuning_gain(TUNING, curve(TUNING), 4.2e9)
    with pytest.raises(MeasureError):
        pump.tuning_gain(TUNING[:2], curve(TUNING)[:2], 3.95e9)
    with pytest.raises(MeasureError):
        pump.tuning_gain(TUNING, [3.9e9, np.nan, 4.0e9, 4.1e9], 3.95e9)


# ---- pump bench figures ---------------------------------------------------------------------

def pump_pulses(source=1.10e-3, sink=1.05e-3, offset=4e-3, sag=-0.06, rise=0.05, delay=150e-12):
    from kisora.benches import cpump
    time = np.arange(0.0, cpump.STOP + 1e-12, 10e-12)
    vctrl = np.full_like(time, 0.9)
    up = ((time >= cpump.UP_PULSE[0]) & (time < cpump.UP_PULSE[1])).astype(float)
    dn = ((time >= cpump.DOWN_PULSE[0]) & (time < cpump.DOWN_PULSE[1])).astype(float)
    into = np.zeros_like(time)
    into[(time >= cpump.UP_PULSE[0] + delay) & (time < cpump.UP_PULSE[1])] = source
    into[(time >= cpump.DOWN_PULSE[0] + 2 * delay) & (time < cpump.DOWN_PULSE[1])] = -sink
    idle = vctrl + offset
    idle[(time > 25e-9) & (time < 26e-9)] += sag
    idle[(time > 55e-9) & (time < 56e-9)] += rise
    return {"time": time, "into": into, "supply": np.full_like(time, 1e-3), "v(vctrl)": vctrl,
            "v(xcp.idle)": idle, "v(up)": up, "v(dn)": dn}


def test_pump_pulse_figures_of_a_known_waveform():
    from kisora.benches import cpump
    run = cpump.pulse_figures(pump_pulses(), 1.0)
    assert run["source"] == pytest.approx(1.10e-3, rel=1e-6)
    assert run["sink"] == pytest.approx(1.05e-3, rel=1e-6)
    assert run["offset"] == pytest.approx(4e-3, rel=1e-6)
    assert run["up_swing"] == pytest.approx(-0.056, rel=1e-6)
    assert run["down_swing"] == pytest.approx(0.054, rel=1e-6)
    assert run["up_turn_on"] == pytest.approx(150e-12, abs=20e-12)
    assert run["down_turn_on"] == pytest.approx(300e-12, abs=20e-12)


def test_pump_pulse_figures_catch_a_swapped_current():
    from kisora.benches import cpump
    run = cpump.pulse_figures(pump_pulses(source=-1.10e-3, sink=-1.05e-3), 1.0)
    assert run["source"] < 0 and run["sink"] < 0
    with pytest.raises(MeasureError):
        pump.worst_mismatch([run["source"]], [run["sink"]])


def test_pump_pulse_figures_fail_on_a_short_run():
    from kisora.benches import cpump
    data = pump_pulses()
    short = {name: values[data["time"] < 60e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        cpump.pulse_figures(short, 1.0)


def test_turn_on_of_a_ramp_in_both_signs():
    time = np.linspace(0.0, 2e-9, 2001)
    ramp = np.clip((time - 0.5e-9) / 1e-9, 0.0, 1.0) * 1e-3
    assert pump.turn_on(time, ramp, 0.5e-9, 1e-3) == pytest.approx(0.9e-9, rel=1e-3)
    assert pump.turn_on(time, -ramp, 0.5e-9, -1e-3) == pytest.approx(0.9e-9, rel=1e-3)
    assert pump.turn_on(time, 2 * ramp, 0.5e-9, 1e-3) == pytest.approx(0.45e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        pump.turn_on(time, -ramp, 0.5e-9, 1e-3)
    with pytest.raises(MeasureError):
        pump.turn_on(time, ramp, 0.5e-9, 0.0)
    with pytest.raises(MeasureError):
        pump.turn_on(time, ramp, 3e-9, 1e-3)


# ---- loop filter --------------------------------------------------------------------

FREQS = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


def test_filter_values_are_recovered():
    admittance = pump.filter_admittance(FREQS, 25e3, 8.2e-12, 0.63e-12)
    r1, c1, c2 = pump.filter_values(FREQS, admittance)
    assert r1 == pytest.approx(25e3, rel=1e-4)
    assert c1 == pytest.approx(8.2e-12, rel=1e-4)
    assert c2 == pytest.approx(0.63e-12, rel=1e-4)


def test_filter_values_tell_the_capacitors_apart():
    admittance = pump.filter_admittance(FREQS, 12.5e3, 0.63e-12, 8.2e-12)
    _, c1, c2 = pump.filter_values(FREQS, admittance)
    assert c1 == pytest.approx(0.63e-12, rel=1e-3)
    assert c2 == pytest.approx(8.2e-12, rel=1e-3)


@pytest.mark.parametrize("bad", ["few", "nan", "sign", "shape"])
def test_garbled_admittance_fails(bad):
    freq = FREQS.copy()
    admittance = pump.filter_admittance(FREQS, 25e3, 8.2e-12, 0.63e-12)
    if bad == "few":
        freq, admittance = freq[:2], admittance[:2]
    elif bad == "nan":
        admittance[2] = np.nan
    elif bad == "sign":
        admittance = -admittance
    else:
        admittance = admittance[:-1]
    with pytest.raises(MeasureError):
        pump.filter_values(freq, admittance)


def test_crossover_of_the_planned_loop():
    unity, margin = pump.crossover(200e-6, 120e6, 32, 25e3, 8.2e-12, 0.63e-12)
    assert unity == pytest.approx(2.83e6, rel=0.05)
    assert margin == pytest.approx(60, abs=2)


# ---- ripple, spur and lock offset --------------------------------------------------------

def test_tone_amplitude_with_drift():
    time = np.linspace(0.0, 40e-9, 40001)
    value = 0.9 + 1e-3 * time / 40e-9 + 2e-4 * np.sin(2 * np.pi * 125e6 * time + 0.3)
    value += 5e-4 * np.sin(2 * np.pi * 250e6 * time)
    assert pump.tone(time, value, 125e6, 0.0, 40e-9) == pytest.approx(2e-4, rel=0.01)
    assert pump.tone(time, value, 250e6, 0.0, 40e-9) == pytest.approx(5e-4, rel=0.01)


def test_tone_of_narrow_spikes():
    period, width, height = 8e-9, 60e-12, 0.1
    time = np.arange(0.0, 20 * period, 2e-12)
    value = 0.9 + height * ((time % period) < width)
    expected = 2 * height * width / period * np.sinc(width / period)
    assert pump.tone(time, value, 1 / period, 0.0, 19 * period) == pytest.approx(expected, rel=0.03)


def test_tone_needs_two_periods():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump.tone(time, np.sin(2 * np.pi * 125e6 * time), 125e6, 0.0, 10e-9)


def test_spur_of_a_known_ripple():
    assert pump.spur_dbc(120e6, 1e-4, 125e6) == pytest.approx(-86.376, abs=1e-3)
    assert pump.spur_dbc(120e6, 2e-4, 125e6) - pump.spur_dbc(120e6, 1e-4, 125e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        pump.spur_dbc(120e6, 0.0, 125e6)


def test_lock_offset_and_its_sign():
    offset, slope = pump.lock_offset([0.0, 50e-12], [-2e-15, 8e-15])
    assert offset == pytest.approx(10e-12)
    assert slope == pytest.approx(200e-6)
    with pytest.raises(MeasureError):
        pump.lock_offset([0.0, 50e-12], [8e-15, -2e-15])
    with pytest.raises(MeasureError):
        pump.lock_offset([0.0], [1e-15])


# ---- pump currents from two cycles ---------------------------------------------------------

def test_pump_currents_from_late_and_early_cycles():
    up, down, reset, shift = 210e-6, 190e-6, 320e-12, 2e-9
    late = (shift + reset, reset, up * (shift + reset) - down * reset)
    early = (reset, shift + reset, up * reset - down * (shift + reset))
    assert pump.pump_currents(late, early) == pytest.approx((up, down), rel=1e-9)
    assert pump.pump_currents(early, late) == pytest.approx((up, down), rel=1e-9)


@pytest.mark.parametrize("late, early", [((1e-9, 1e-9, 0.0), (1e-9, 1e-9, 0.0)), ((1e-9, 0.3e-9), (0.3e-9, 1e-9, 0.0)),
                                         ((1e-9, np.nan, 0.0), (0.3e-9, 1e-9, 0.0)), ((-1e-9, 0.3e-9, 0.0), (0.3e-9, 1e-9, 0.0))])
def test_garbled_cycles_fail(late, early):
    with pytest.raises(MeasureError):
        pump.pump_currents(late, early)


# ---- detector bench figures ----------------------------------------------------------------

def detector_waveforms(reset=320e-12, swap=False, drop=None):
    from kisora.benches import pfd
    time = np.arange(0.0, pfd.FIRST + pfd.CYCLES * pfd.PERIOD, 2e-12)
    up, dn, slip = (np.zeros_like(time) for _ in range(3))
    ref, div = pfd.stimulus()
    pending = list(div)
    for cycle, edge in enumerate(ref):
        if cycle == drop:
            continue
        partner = min(pending, key=lambda other: abs(other - edge))
        if cycle == pfd.MISSING:
            partner = ref[cycle + 1]
        else:
            pending.remove(partner)
        end = max(edge, partner) + reset
        up[(time >= edge) & (time < end)] = 1.0
        dn[(time >= partner) & (time < end)] = 1.0
    fall = ref[pfd.MISSING] + pfd.PERIOD / 2
    slip[(time >= fall) & (time < fall + pfd.PERIOD)] = 1.0
    if swap:
        up, dn = dn, up
    return {"time": time, "v(up)": up, "v(upb)": 1 - up, "v(dn)": dn, "v(dnb)": 1 - dn, "v(slip)": slip}


def test_detector_figures_of_a_known_waveform():
    from kisora.benches import pfd
    figures = pfd.measure(detector_waveforms(), 1.0)
    assert figures["reset_min_ps"] == pytest.approx(320, abs=3)
    assert figures["reset_max_ps"] == pytest.approx(320, abs=3)
    assert figures["lag_ps"] == pytest.approx(2000, abs=5)
    assert figures["lead_ps"] == pytest.approx(2000, abs=5)
    assert figures["slip_events"] == 1
    assert figures["slip_width_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["slip_false"] == 0
    assert figures["comp_skew_ps"] == pytest.approx(0, abs=3)


def test_detector_figures_catch_swapped_outputs():
    from kisora.benches import pfd
    figures = pfd.measure(detector_waveforms(swap=True), 1.0)
    assert figures["lag_ps"] == pytest.approx(-2000, abs=5)
    assert figures["lead_ps"] == pytest.approx(-2000, abs=5)


def test_detector_figures_fail_on_a_missing_pulse():
    from kisora.benches import pfd
    with pytest.raises(MeasureError):
        pfd.measure(detector_waveforms(drop=3), 1.0)


# ---- cpump figures from a whole sweep ----------------------------------------------------

def write_columns(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def test_cpump_figures_take_the_worst_point(tmp_path):
    from kisora.benches import cpump
    points = cpump.sweep_points()
    currents = {2: (1.10e-3, 1.00e-3), 7: (1.00e-3, 1.12e-3)}
    for index, (code, level) in enumerate(points):
        source, sink = currents.get(index, (1.08e-3, 1.08e-3))
        sag = -0.08 if index == 5 else -0.02
        write_columns(tmp_path / f"cpump{index}.txt", pump_pulses(source=source, sink=sink, sag=sag))
    admittance = pump.filter_admittance(FREQS, 5.1e3, 46e-12, 0.5e-12)
    write_columns(tmp_path / "filter.txt", {"frequency": FREQS, "yr": admittance.real, "yi": admittance.imag})
    figures = cpump.measure(tmp_path, 1.0, points)
    assert figures["mismatch_pct"] == pytest.approx(200 * 0.12 / 2.12, rel=1e-4)
    assert figures["up_swing_mv"] == pytest.approx(76, rel=1e-4)
    assert figures["swing_mv"] == pytest.approx(76, rel=1e-4)
    assert figures["icp_ua"] == pytest.approx(1080, rel=1e-4)
    assert figures["r1_kohm"] == pytest.approx(5.1, rel=1e-3)
    assert figures["icp_r1_v"] == pytest.approx(1.08e-3 * 5.1e3, rel=1e-3)


def test_cpump_figures_fail_on_a_missing_point(tmp_path):
    from kisora.benches import cpump
    points = cpump.sweep_points()
    for index in range(len(points) - 1):
        write_columns(tmp_path / f"cpump{index}.txt", pump_pulses())
    with pytest.raises(SimulationError):
        cpump.measure(tmp_path, 1.0, points)


def test_cpump_control_saves_every_vector_it_writes():
    from kisora.benches import cpump
    lines = cpump.control_block(cpump.sweep_points(), 1.8).splitlines()
    saved = set(lines[0].split()[1:])
    assert lines[0].startswith("save ") and not any(line.startswith("save ") for line in lines[1:])
    assert {"vhold#branch", "vpfd#branch", "vcp#branch", "vfilter#branch"} <= saved
    for line in lines:
        if line.startswith("wrdata cpump"):
            nodes = [word[2:-1] for word in line.split()[2:] if word.startswith("v(")]
            assert nodes and set(nodes) <= saved
