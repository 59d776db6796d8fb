# ----------------------------------------------------------------------------
# test_pump.py  Detector, pump and filter measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import pump
from kisora.measure import MeasureError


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
