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
