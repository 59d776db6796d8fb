# ----------------------------------------------------------------------------
# test_tail.py  Tail bench timing and settling readers
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from kisora.benches import tail
from kisora.benches.tail import TailError

CYCLES = {"TRIM_STEP": 16, "TRIM_HOLD": 32, "CLEAR_CYCLES": 8}

RTL = """
  localparam int PRESET_WAIT  = 128;
  localparam int TRIM_STEP    = 16;
  localparam int TRIM_HOLD    = 32;    // two trim steps
  localparam int CLEAR_CYCLES = 8;
"""


# ---- cycle counts from the RTL --------------------------------------------------

def test_cycles_known_answer():
    assert tail.rtl_cycles(RTL) == CYCLES


def test_committed_rtl_holds_tail_fast_two_trim_steps():
    cycles = tail.rtl_cycles(tail.RTL.read_text())
    assert cycles["TRIM_HOLD"] >= 2 * cycles["TRIM_STEP"]


@pytest.mark.parametrize("text", [
    RTL.replace("  localparam int TRIM_HOLD    = 32;    // two trim steps\n", ""),
    RTL + "  localparam int TRIM_HOLD = 16;\n",
    RTL.replace("= 32;", "= 2 * TRIM_STEP;"),
    RTL.replace("= 8;", "= 0;"),
    "",
])
def test_garbled_cycles_fail(text):
    with pytest.raises(TailError):
        tail.rtl_cycles(text)


# ---- trim sequence --------------------------------------------------------------

def test_sequence_known_answer():
    sequence = tail.trim_sequence(CYCLES, 13, clock=62.5e6)
    step = 16 / 62.5e6
    assert [code for _, code in sequence["codes"]] == [14, 13, 12, 13]
    assert sequence["codes"][2][0] == pytest.approx(tail.TRIM_START + step)
    assert sequence["back"] == pytest.approx(tail.TRIM_START + 2 * step)
    assert sequence["fall"] - sequence["back"] == pytest.approx(512e-9)
    assert sequence["window"] - sequence["fall"] == pytest.approx(128e-9)


def test_sequence_scales_with_the_clock():
    fast = tail.trim_sequence(CYCLES, 12, clock=62.5e6)
    slow = tail.trim_sequence(CYCLES, 12, clock=61.44e6)
    assert (slow["window"] - slow["back"]) / (fast["window"] - fast["back"]) == pytest.approx(62.5 / 61.44)


@pytest.mark.parametrize("code", [0, 15])
def test_sequence_without_a_step_fails(code):
    with pytest.raises(TailError):
        tail.trim_sequence(CYCLES, code)


def level(item):
    """A source level of the deck (0, {vdd} or {vdd*N}) with vdd = 1."""
    item = item.strip("{}")
    if item == "vdd":
        return 1.0
    return float(item.removeprefix("vdd*"))


def pwl_value(text, source, at):
    """Value of a pwl source of the deck at time at, with vdd = 1."""
    found = re.search(rf"(?m)^{source} \S+ 0 pwl\(([^)]*)\)$", text)
    assert found, f"no pwl source {source}"
    items = found.group(1).split()
    times = [float(item) for item in items[0::2]]
    values = [level(item) for item in items[1::2]]
    return float(np.interp(at, times, values))


def test_sources_follow_the_sequence():
    sequence = tail.trim_sequence(CYCLES, 13)
    stop = sequence["window"] + tail.AFTER
    text = tail.step_sources(sequence, stop)

    def code_at(at):
        return sum(int(round(pwl_value(text, f"Vt{k}", at))) << k for k in range(4))

    back, fall = sequence["back"], sequence["fall"]
    assert code_at(0.0) == 14
    assert code_at(tail.TRIM_START + 10e-9) == 13
    assert code_at(back - 10e-9) == 12
    assert code_at(back + 10e-9) == 13
    assert code_at(stop) == 13
    assert pwl_value(text, "Vfast", fall - 10e-9) == 1.0
    assert pwl_value(text, "Vfast", fall + 10e-9) == 0.0


# ---- readings -------------------------------------------------------------------

def test_current_at_interpolates():
    assert tail.current_at([0.0, 1.0, 2.0], [1.0, 3.0, 2.0], 0.5) == pytest.approx(2.0)
    assert tail.current_at([0.0, 1.0, 2.0], [1.0, 3.0, 2.0], 1.5) == pytest.approx(2.5)


@pytest.mark.parametrize("time, current, at", [
    ([0.0, 1.0], [1.0, 2.0], 1.5),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], 0.5),
    ([0.0, 1.0], [1.0, float("nan")], 0.5),
    ([0.0, 1.0], [1.0, 2.0, 3.0], 0.5),
    ([0.0], [1.0], 0.0),
])
def test_garbled_current_fails(time, current, at):
    with pytest.raises(TailError):
        tail.current_at(time, current, at)


def test_start_error_both_ways():
    time = [0.0, 1e-6, 2e-6]
    low = tail.start_error(time, [5.0e-3, 4.95e-3, 4.95e-3], 1.5e-6, 5.0e-3)
    high = tail.start_error(time, [5.0e-3, 5.1e-3, 5.1e-3], 1.5e-6, 5.0e-3)
    assert low[0] == pytest.approx(4.95e-3) and low[1] == pytest.approx(1.0)
    assert high[0] == pytest.approx(5.1e-3) and high[1] == pytest.approx(2.0)


def test_start_error_needs_a_settled_current():
    with pytest.raises(TailError):
        tail.start_error([0.0, 1.0], [1.0, 1.0], 0.5, 0.0)


def test_bypass_settle_of_an_exponential():
    # 6 % of the final value decaying with 50 ns reaches 1 % after 50 ns x ln(6)
    time = np.linspace(0.0, 1e-6, 100001)
    step, tau = 0.2e-6, 50e-9
    current = np.where(time > step, 5e-3 * (1 - 0.06 * np.exp(-(time - step) / tau)), 4.7e-3)
    settle = tail.bypass_settle(time, current, step, 0.9e-6)
    assert settle == pytest.approx(tau * np.log(6.0), rel=1e-3)


def test_bypass_settle_needs_the_step_first():
    with pytest.raises(TailError):
        tail.bypass_settle([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.0)
