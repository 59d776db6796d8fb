# ----------------------------------------------------------------------------
# test_divider.py  Cycle counts, duty and input admittance
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import divider
from kisora.measure import MeasureError


def clock_and_divided(freq=4e9, ratio=32, periods=5, step=2e-12, delay=37e-12, skip=()):
    """A sine clock and a square wave toggling every ratio/2 clock cycles."""
    time = np.arange(0.0, (periods * ratio + 3) / freq, step)
    clock = np.sin(2 * np.pi * freq * time)
    cycle = np.floor((time - delay) * freq).astype(int)
    for index in skip:
        cycle = np.where(cycle >= index, cycle + 1, cycle)
    divided = np.where((cycle // (ratio // 2)) % 2 == 0, 1.8, 0.0)
    divided[time < delay] = 0.0
    return time, clock, divided


# ---- cycle counts ------------------------------------------------------------

def test_exact_division_counts_the_ratio():
    time, clock, divided = clock_and_divided()
    counts = divider.cycles_per_period(time, clock, divided, 0.0, 0.9)
    assert list(counts) == [32] * len(counts)
    assert len(counts) >= 3
    assert divider.count_error(counts, 32) == 0


def test_half_rate_is_not_taken_for_the_ratio():
    time, clock, divided = clock_and_divided(ratio=64, periods=3)
    counts = divider.cycles_per_period(time, clock, divided, 0.0, 0.9)
    assert divider.count_error(counts, 32) == 32
    assert divider.count_error(counts, 64) == 0


def test_a_swallowed_cycle_is_counted():
    time, clock, divided = clock_and_divided(skip=(70,))
    counts = divider.cycles_per_period(time, clock, divided, 0.0, 0.9)
    assert sorted(set(counts)) == [31, 32]
    assert divider.count_error(counts, 32) == 1


def test_edges_on_the_clock_edges_still_count_the_ratio():
    time, clock, divided = clock_and_divided(delay=0.0, step=0.5e-12)
    edges = np.arange(0, 5) * 32 / 4e9 + np.array([1, -1, 1, -1, 1]) * 1e-12
    divided = np.zeros_like(time)
    for edge in edges:
        divided[(time >= edge) & (time < edge + 4e-9)] = 1.8
    counts = divider.cycles_per_period(time, clock, divided, 0.0, 0.9, start=1e-10)
    assert list(counts) == [32] * len(counts)


def test_count_error_takes_the_worst_in_either_order():
    assert divider.count_error([32, 30, 33], 32) == 2
    assert divider.count_error([33, 30, 32], 32) == 2
    assert divider.count_error([35, 32], 32) == 3
    assert divider.count_error([32, 35], 32) == 3


def test_start_drops_early_periods():
    time, clock, divided = clock_and_divided(periods=6)
    every = divider.cycles_per_period(time, clock, divided, 0.0, 0.9)
    late = divider.cycles_per_period(time, clock, divided, 0.0, 0.9, start=20e-9)
    assert len(late) < len(every)


def test_stuck_divider_fails():
    time, clock, divided = clock_and_divided()
    with pytest.raises(MeasureError):
        divider.cycles_per_period(time, clock, np.zeros_like(time), 0.0, 0.9)


def test_clock_that_stops_fails():
    time, clock, divided = clock_and_divided()
    clock[time > 25e-9] = -1.0
    with pytest.raises(MeasureError):
        divider.cycles_per_period(time, clock, divided, 0.0, 0.9)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError):
        divider.count_error([32], 32)


# ---- duty --------------------------------------------------------------------

def square(high, period=1e-9, span=10e-9, step=1e-12):
    time = np.arange(0.0, span, step)
    return time, np.where((time % period) < high * period, 1.8, 0.0)


@pytest.mark.parametrize("high", [0.3, 0.5, 0.62])
def test_duty_of_known_square(high):
    time, value = square(high)
    assert divider.duty(time, value, 0.9, start=0.5e-9) == pytest.approx(high, abs=2e-3)


def test_duty_is_not_the_low_share():
    time, value = square(0.3)
    assert divider.duty(time, value, 0.9, start=0.5e-9) < 0.4
    assert divider.duty(time, 1.8 - value, 0.9, start=0.5e-9) > 0.6


def test_flat_signal_has_no_duty():
    time = np.linspace(0.0, 1e-8, 1000)
    with pytest.raises(MeasureError):
        divider.duty(time, np.full_like(time, 1.8), 0.9)


# ---- averages ----------------------------------------------------------------

def test_mean_between_of_a_ramp():
    time = np.linspace(0.0, 1.0, 101)
    assert divider.mean_between(time, 4.0 * time, 0.25, 0.75) == pytest.approx(2.0)
    assert divider.mean_between(time, -4.0 * time, 0.25, 0.75) == pytest.approx(-2.0)


def test_highest_between_keeps_to_the_window():
    time = np.linspace(0.0, 1.0, 101)
    value = np.where(time > 0.8, 1.8, 0.05) + 0.1 * time
    assert divider.highest_between(time, value, 0.2, 0.6) == pytest.approx(0.11)
    assert divider.highest_between(time, value, 0.2, 0.9) == pytest.approx(1.89)
    assert divider.highest_between(time, -value, 0.2, 0.6) == pytest.approx(-0.07)


def test_mean_between_outside_fails():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError):
        divider.mean_between(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError):
        divider.highest_between(time, time, -1.0, 0.5)


# ---- input admittance --------------------------------------------------------

def port(freq=4e9, capacitance=25e-15, resistance=5e3, step=1e-12, span=3e-9):
    time = np.arange(0.0, span, step)
    omega = 2 * np.pi * freq
    voltage = 0.9 + 0.4 * np.sin(omega * time)
    current = 0.4 * np.sin(omega * time) / resistance + capacitance * 0.4 * omega * np.cos(omega * time)
    return time, voltage, current


def test_capacitance_and_resistance_of_a_known_load():
    time, voltage, current = port()
    capacitance, resistance = divider.input_capacitance(time, voltage, current, 4e9, 0.5e-9, 8)
    assert capacitance == pytest.approx(25e-15, rel=0.01)
    assert resistance == pytest.approx(5e3, rel=0.01)


def test_current_sign_is_kept():
    time, voltage, current = port()
    capacitance, resistance = divider.input_capacitance(time, voltage, -current, 4e9, 0.5e-9, 8)
    assert capacitance < 0 and resistance < 0


def test_frequency_is_not_halved():
    time, voltage, current = port(freq=2e9)
    capacitance, _ = divider.input_capacitance(time, voltage, current, 2e9, 0.5e-9, 4)
    assert capacitance == pytest.approx(25e-15, rel=0.01)


@pytest.mark.parametrize("bad", ["nan", "short", "window"])
def test_garbled_port_fails(bad):
    time, voltage, current = port()
    begin, cycles = 0.5e-9, 8
    if bad == "nan":
        current[100] = np.nan
    elif bad == "short":
        time, voltage, current = time[:2], voltage[:2], current[:2]
    else:
        cycles = 100
    with pytest.raises(MeasureError):
        divider.input_capacitance(time, voltage, current, 4e9, begin, cycles)
