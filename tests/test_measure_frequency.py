# ----------------------------------------------------------------------------
# test_measure_frequency.py  Crossings, period and frequency
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import measure


def sine(freq, span, step=1e-12, phase=0.0):
    time = np.arange(0.0, span, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(4.0e9, 5e-9)
    assert measure.frequency(time, value, 0.0) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_tells_half_from_whole():
    time, value = sine(2.0e9, 5e-9)
    assert measure.frequency(time, value, 0.0) == pytest.approx(2.0e9, rel=1e-4)


def test_rising_and_falling_edges_are_not_swapped():
    time = np.linspace(0.0, 1.0, 1001)
    value = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    assert rise[0] == pytest.approx(0.2005, abs=1e-3)
    assert fall[0] == pytest.approx(0.6, abs=1e-3)


def test_window_limits_the_edges():
    time, value = sine(1.0e9, 10e-9)
    assert measure.period(time, value, 0.0, start=2e-9, stop=8e-9) == pytest.approx(1e-9, rel=1e-4)


def test_flat_signal_fails():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "shape"])
def test_garbled_input_fails(bad):
    time, value = sine(1.0e9, 5e-9)
    if bad == "nan":
        value[10] = np.nan
    elif bad == "short":
        time, value = time[:2], value[:2]
    elif bad == "backwards":
        time = time[::-1]
    else:
        value = value[:-1]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0)


def test_unknown_edge_fails():
    time, value = sine(1.0e9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "up")


# ---- phase node -------------------------------------------------------------------

def test_phase_crossings_of_a_known_ramp():
    time = np.linspace(0.0, 40e-9, 2001)
    phase = 125e6 * (time - 1e-9) + 0.3
    edges = measure.phase_crossings(time, phase)
    assert edges == pytest.approx(1e-9 + (np.arange(1, 6) - 0.3) / 125e6, abs=1e-15)


def test_phase_crossings_on_a_coarse_grid_stay_exact():
    time = np.sort(np.concatenate((np.linspace(0.0, 30e-9, 40), [7.123e-9])))
    phase = 62.5e6 * time
    assert measure.phase_crossings(time, phase) == pytest.approx([16e-9], abs=1e-15)


@pytest.mark.parametrize("bad", ["falling", "jump", "nan"])
def test_phase_crossings_reject_bad_phase(bad):
    time = np.linspace(0.0, 40e-9, 401)
    phase = 125e6 * time
    if bad == "falling":
        phase = -phase
    elif bad == "jump":
        phase[200:] += 2.0
    else:
        phase[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_crossings(time, phase)
