# ----------------------------------------------------------------------------
# test_phase_noise.py  ISF extraction and phase-noise arithmetic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import phase_noise as pn

PERIOD  = 250e-12
CYCLES  = 6
KICKS   = 32
SETTLE  = 20
CHARGE  = 20e-15


def sinusoid(amplitude, offset):
    return lambda phase: amplitude * np.cos(2 * np.pi * phase + offset)


def square(amplitude):
    return lambda phase: np.where((phase % 1) < 0.5, amplitude, -amplitude)


def kicked_run(sensitivity, charges, drift=0.0):
    """Crossing times of an oscillator kicked at KICKS phases, CYCLES apart, with a slow drift.

    Returns the crossings, the kick times and the phase of each kick as the
    crossings place it."""
    count = SETTLE + CYCLES * KICKS + 8
    index = np.arange(count)
    times = index * PERIOD + drift * PERIOD * (index / count) ** 2
    kicks, phases = [], []
    for k, charge in enumerate(charges):
        cycle = SETTLE + CYCLES * k
        phase = (k + 0.3) / KICKS
        start, width = times[cycle], times[cycle + 1] - times[cycle]
        kicks.append(start + phase * width)
        phases.append(phase)
        times[cycle + 1:] += -sensitivity(phase) * charge * width / (2 * np.pi)
    return times, np.array(kicks), np.array(phases)


def extract(times, kicks, charges):
    steps, period = pn.kick_steps(times, kicks)
    phases = pn.kick_phases(times, kicks)
    return pn.isf(phases, steps, charges, period)


# ---- extraction -------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 0.7, -2.1])
def test_sinusoid_amplitude_and_phase(offset):
    amplitude = 1e12
    charges = np.full(KICKS, CHARGE)
    times, kicks, true_phases = kicked_run(sinusoid(amplitude, offset), charges, drift=0.4)
    phases, found = extract(times, kicks, charges)
    assert np.allclose(phases, true_phases, atol=2e-3)
    assert np.allclose(found, sinusoid(amplitude, offset)(true_phases), atol=2e-3 * amplitude)
    assert pn.rms(found) == pytest.approx(amplitude / np.sqrt(2), rel=1e-2, abs=0)


def test_square():
    amplitude = 5e11
    charges = np.full(KICKS, CHARGE)
    times, kicks, true_phases = kicked_run(square(amplitude), charges)
    phases, found = extract(times, kicks, charges)
    assert np.allclose(found, square(amplitude)(true_phases), rtol=1e-3)
    assert pn.rms(found) == pytest.approx(amplitude, rel=1e-3, abs=0)


@pytest.mark.parametrize("first", [1, -1])
def test_kicks_of_both_signs_in_both_orders(first):
    amplitude = 1e12
    charges = first * CHARGE * (-1.0) ** np.arange(KICKS)
    times, kicks, true_phases = kicked_run(sinusoid(amplitude, 0.3), charges, drift=-0.2)
    _, found = extract(times, kicks, charges)
    assert np.allclose(found, sinusoid(amplitude, 0.3)(true_phases), atol=2e-3 * amplitude)


def test_later_crossing_is_a_lag():
    times = np.arange(40) * PERIOD
    kick = 10.25 * PERIOD
    times[times > kick] += 1e-12
    steps, period = pn.kick_steps(times, [kick])
    assert steps[0] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    _, found = pn.isf([0.25, 0.5, 0.6, 0.7], [1e-12, 0, 0, 0], [CHARGE] * 4, PERIOD)
    assert found[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD / CHARGE, rel=1e-6, abs=0)


def test_resample_is_periodic():
    grid = pn.resample([0.1, 0.6], [1.0, 3.0], 4)
    assert np.allclose(grid, [1.4, 1.6, 2.6, 2.4])


# ---- arithmetic -------------------------------------------------------------------

def test_white_sinusoid_gives_half_the_square():
    amplitude, density, offset = 1e12, 1e-22, 1e6
    phases = np.arange(32) / 32
    value = pn.white(sinusoid(amplitude, 0.2)(phases), np.full(32, density), offset)
    assert value == pytest.approx(amplitude ** 2 / 2 * density / (2 * (2 * np.pi * offset) ** 2), rel=1e-9, abs=0)


def test_white_weights_each_phase():
    phases = np.arange(32) / 32
    density = np.where(phases < 0.5, 2e-22, 0.0)
    value = pn.white(square(1e12)(phases), density, 1e6)
    assert value == pytest.approx(1e24 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_flicker_takes_the_mean_sensitivity_of_each_source():
    phases = np.arange(32) / 32
    sensitivity = sinusoid(1e12, 0.0)(phases)
    shaped = 1 + np.cos(2 * np.pi * phases)
    flat = np.ones(32)
    value = pn.flicker(sensitivity, [shaped * 1e-11, flat * 1e-11], 1e6)
    assert value == pytest.approx((0.5e12 * 1e-11) ** 2 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_modulation():
    assert pn.modulation(50e6, 1e-16, 1e6) == pytest.approx(2500e12 * 1e-16 / 2e12, rel=1e-9, abs=0)


def test_tank_estimate():
    frequency, inductance, quality, amplitude, offset = 4e9, 1.6e-9, 10, 1.2, 1e6
    omega = 2 * np.pi * frequency
    conductance = 1 / (quality * omega * inductance)
    capacitance = 1 / (omega ** 2 * inductance)
    leeson = pn.BOLTZMANN * 300 * conductance / (capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offset) ** 2)
    assert pn.tank_estimate(frequency, inductance, quality, amplitude, offset, 300 - pn.KELVIN) == \
        pytest.approx(leeson, rel=1e-9, abs=0)


def test_dbc():
    assert pn.dbc(1e-11) == pytest.approx(-110)


# ---- slow sources through a measured gain ------------------------------------------

def test_gain_from_a_push_in_both_directions():
    assert pn.gain(4.0e9, 3.9945e9, 100e-6) == pytest.approx(-5.5e10, rel=1e-9, abs=0)
    assert pn.gain(3.9945e9, 4.0e9, -100e-6) == pytest.approx(-5.5e10, rel=1e-9, abs=0)
    assert pn.gain(4.0e9, 4.0088e9, 0.02) == pytest.approx(4.4e8, rel=1e-9, abs=0)


def test_tail_current_through_its_pushing():
    # 10 pA/sqrt(Hz) through -55 MHz/mA is 0.55 Hz/sqrt(Hz) of frequency noise,
    # and L = 0.55^2 / (2 x (1 MHz)^2) at 1 MHz
    value = pn.current_share(-55e6 / 1e-3, (10e-12) ** 2, 1e6)
    assert pn.dbc(value) == pytest.approx(10 * np.log10(0.3025 / 2e12), abs=1e-6)
    assert pn.dbc(value) == pytest.approx(-128.203, abs=1e-3)


def test_supply_density_through_its_pushing():
    value = pn.modulation(-440e6, (1.5e-9) ** 2, 1e6)
    assert pn.dbc(value) == pytest.approx(10 * np.log10(0.66 ** 2 / 2e12), abs=1e-6)


def test_baseband_takes_the_mean_white_power_and_the_mean_flicker_amplitude():
    white = [[1e-22, 3e-22, 1e-22, 3e-22]]
    flicker = [[1e-11, 3e-11, 1e-11, 3e-11]]
    assert pn.baseband(white, flicker)[0] == pytest.approx(2e-22 + 4e-22, rel=1e-12, abs=0)
    both = pn.baseband([[1e-22] * 2, [0.0] * 2], [[0.0] * 2, [2e-11] * 2])
    assert both == pytest.approx([1e-22, 4e-22], rel=1e-12, abs=0)


@pytest.mark.parametrize("others_dbc, expected_nv", [(-113.0103, 7.187), (-120.0, 9.643)])
def test_allowed_density_fills_the_room_to_the_limit(others_dbc, expected_nv):
    density = pn.allowed_density(-440e6, 10 ** (others_dbc / 10), 1e6, -110)
    assert 1e9 * density == pytest.approx(expected_nv, rel=1e-3, abs=0)
    total = 10 ** (others_dbc / 10) + pn.modulation(-440e6, density ** 2, 1e6)
    assert pn.dbc(total) == pytest.approx(-110, abs=1e-9)


def test_allowed_density_is_zero_with_no_room():
    assert pn.allowed_density(-440e6, 1.2e-11, 1e6, -110) == 0.0


# ---- bad input --------------------------------------------------------------------

def test_missing_or_garbled_input_fails():
    times = np.arange(40) * PERIOD
    with pytest.raises(pn.NoiseError, match="NaN"):
        pn.kick_steps(np.where(times > 5e-9, np.nan, times), [3e-9])
    with pytest.raises(pn.NoiseError, match="increase"):
        pn.kick_steps(times[::-1], [3e-9])
    with pytest.raises(pn.NoiseError, match="between"):
        pn.kick_steps(times, [20e-9])
    with pytest.raises(pn.NoiseError, match="apart"):
        pn.kick_steps(times, [3e-9, 3.3e-9])
    with pytest.raises(pn.NoiseError, match="at least"):
        pn.kick_steps([], [])
    with pytest.raises(pn.NoiseError, match="differ"):
        pn.isf([0.1, 0.2, 0.3, 0.4, 0.5], [0, 0, 0, 0], [1, 1, 1, 1, 1], PERIOD)
    with pytest.raises(pn.NoiseError, match="no charge"):
        pn.isf([0.1, 0.2, 0.3, 0.4], [0, 0, 0, 0], [1, 0, 1, 1], PERIOD)
    with pytest.raises(pn.NoiseError, match="same phase"):
        pn.isf([0.1, 0.1, 0.3, 0.4], [0, 0, 0, 0], [1, 1, 1, 1], PERIOD)
    with pytest.raises(pn.NoiseError, match="negative"):
        pn.white([1, 2], [1, -1], 1e6)
    with pytest.raises(pn.NoiseError, match="fit"):
        pn.flicker([1, 2, 3], [[1, 2]], 1e6)
    with pytest.raises(pn.NoiseError, match="positive"):
        pn.dbc(0.0)
    with pytest.raises(pn.NoiseError, match="push"):
        pn.gain(4e9, 4.001e9, 0.0)
    with pytest.raises(pn.NoiseError, match="positive frequency"):
        pn.gain(float("nan"), 4.001e9, 1e-4)
    with pytest.raises(pn.NoiseError, match="negative"):
        pn.current_share(5.5e10, -1e-22, 1e6)
    with pytest.raises(pn.NoiseError, match="not finite"):
        pn.current_share(float("inf"), 1e-22, 1e6)
    with pytest.raises(pn.NoiseError, match="do not match"):
        pn.baseband([[1.0, 2.0]], [[1.0, 2.0, 3.0]])
    with pytest.raises(pn.NoiseError, match="negative or not finite"):
        pn.baseband([[1.0, float("nan")]], [[1.0, 2.0]])
    with pytest.raises(pn.NoiseError, match="pushing"):
        pn.allowed_density(0.0, 1e-12, 1e6, -110)
