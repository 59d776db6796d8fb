# ----------------------------------------------------------------------------
# test_loop.py  Loop equations, fits and step prediction
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import loop
from kisora.measure import MeasureError

ICP, KVCO, R1, C1, C2 = 200e-6, 120e6, 25e3, 8.2e-12, 0.63e-12
PERIOD = 8e-9


# ---- filter ----------------------------------------------------------------

def test_filter_fit_returns_known_values():
    freq = np.logspace(4, 10, 25)
    admittance = 1.0 / loop.filter_impedance(freq, R1, C1, C2)
    r1, c1, c2 = loop.fit_filter(freq, admittance)
    assert r1 == pytest.approx(R1, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    freq = np.logspace(4, 10, 25)
    r1, c1, c2 = loop.fit_filter(freq, 1.0 / loop.filter_impedance(freq, R1, C2 * 4, C2))
    assert c1 == pytest.approx(4 * C2, rel=1e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "resistor"])
def test_filter_fit_rejects_bad_sweeps(bad):
    freq = np.logspace(4, 10, 25)
    admittance = 1.0 / loop.filter_impedance(freq, R1, C1, C2)
    if bad == "short":
        freq, admittance = freq[:4], admittance[:4]
    elif bad == "nan":
        admittance[3] = np.nan
    else:
        admittance = np.full(freq.size, 1e-3 + 0j)
    with pytest.raises(MeasureError):
        loop.fit_filter(freq, admittance)


def test_series_rc_fit_returns_known_values():
    freq = np.logspace(5, 9, 21)
    admittance = 2j * np.pi * freq * 2.8e-12 / (1 + 2j * np.pi * freq * 3.5e3 * 2.8e-12)
    r, c = loop.fit_series_rc(freq, admittance)
    assert r == pytest.approx(3.5e3, rel=1e-3)
    assert c == pytest.approx(2.8e-12, rel=1e-3)


def test_series_rc_fit_rejects_a_resistor():
    freq = np.logspace(5, 9, 21)
    with pytest.raises(MeasureError):
        loop.fit_series_rc(freq, np.full(freq.size, 1e-3 + 0j))
    with pytest.raises(MeasureError):
        loop.fit_series_rc(freq[:3], freq[:3] * 1j)


# ---- open loop ----------------------------------------------------------------

def test_crossover_of_the_first_values():
    freq, margin = loop.crossover(ICP, KVCO, R1, C1, C2)
    assert freq == pytest.approx(2.79e6, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.5)


def test_crossover_without_c2_is_icp_kvco_r1_over_n():
    freq, margin = loop.crossover(ICP, KVCO, R1, 100e-12, 1e-18)
    assert freq == pytest.approx(ICP * KVCO * R1 / 32 / (2 * np.pi), rel=0.01)
    assert margin > 85


def test_crossover_moves_with_pump_current():
    low, _ = loop.crossover(ICP / 2, KVCO, R1, C1, C2)
    high, _ = loop.crossover(ICP, KVCO, R1, C1, C2)
    assert high / low == pytest.approx(1.6, rel=0.15)


def test_crossover_rejects_negative_gain():
    with pytest.raises(MeasureError):
        loop.crossover(ICP, -KVCO, R1, C1, C2)


# ---- oscillator fit ---------------------------------------------------------------

def test_lock_point_of_a_known_band():
    vctrl = np.linspace(0.4, 1.4, 6)
    freq = 3.9e9 + 110e6 * vctrl + 10e6 * vctrl ** 2
    coefficients = loop.fit_tuning(vctrl, freq)
    vlock, kvco = loop.lock_point(coefficients, 4.0e9)
    expected = (-110e6 + np.sqrt(110e6 ** 2 + 4 * 10e6 * 100e6)) / (2 * 10e6)
    assert vlock == pytest.approx(expected, rel=1e-6)
    assert kvco == pytest.approx(110e6 + 20e6 * expected, rel=1e-6)


def test_falling_band_gives_negative_gain():
    vctrl = np.linspace(0.4, 1.4, 6)
    coefficients = loop.fit_tuning(vctrl, 4.1e9 - 120e6 * vctrl)
    vlock, kvco = loop.lock_point(coefficients, 4.0e9)
    assert vlock == pytest.approx(100 / 120, rel=1e-6)
    assert kvco == pytest.approx(-120e6, rel=1e-6)


def test_band_that_misses_the_target_fails():
    vctrl = np.linspace(0.4, 1.4, 6)
    with pytest.raises(MeasureError):
        loop.lock_point(loop.fit_tuning(vctrl, 3.5e9 + 100e6 * vctrl), 4.0e9)
    with pytest.raises(MeasureError):
        loop.fit_tuning(vctrl[:3], vctrl[:3])


@pytest.mark.parametrize("order", [1, -1])
def test_band_choice_in_both_orders(order):
    bands = np.array([6, 7, 8])[::order]
    freq = np.array([4.06e9, 4.01e9, 3.97e9])[::order]
    assert loop.choose_band(bands, freq, 4.0e9) == 7


def test_band_guess_interpolates():
    bands = [0, 5, 10, 15]
    freq = [4.6e9, 4.3e9, 4.0e9, 3.7e9]
    assert loop.guess_band(bands, freq, 4.0e9) == 10
    assert loop.guess_band(bands, freq, 4.18e9) == 7
    with pytest.raises(MeasureError):
        loop.guess_band([3], [4e9], 4e9)


# ---- step response ---------------------------------------------------------------

def first_pulse(step):
    """vctrl change a quarter period before the next edge, after one pump pulse."""
    charge = ICP * step
    total = C1 + C2
    tau = R1 * C1 * C2 / total
    late = 0.75 * PERIOD - step
    return -charge / total - (charge / C2 - charge / total) * np.exp(-late / tau)


def test_step_response_first_cycle_matches_the_filter():
    response = loop.step_response(ICP, 1e-3, R1, C1, C2, 400e-12, PERIOD, 6, 3)
    assert response[:3] == pytest.approx(np.zeros(3), abs=1e-6)
    assert response[3] == pytest.approx(first_pulse(400e-12), rel=0.02)


def test_step_response_sign_follows_the_step():
    late = loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    early = loop.step_response(ICP, KVCO, R1, C1, C2, -250e-12, PERIOD, 10, 3)
    assert late[-1] < -0.01
    assert early[-1] > 0.01
    assert early[4:] == pytest.approx(-late[4:], rel=0.1)


def test_loop_pulls_the_phase_back():
    open_loop = loop.step_response(ICP, 1e-3, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    closed = loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    assert abs(closed[-1]) < 0.8 * abs(open_loop[-1])


def test_step_response_rejects_a_step_after_the_run():
    with pytest.raises(MeasureError):
        loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 3, 5)
