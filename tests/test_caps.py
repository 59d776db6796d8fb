# ----------------------------------------------------------------------------
# test_caps.py  Bank capacitance, overlap and drawn fingers
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from kisora.benches import caps
from kisora.spice import ROOT

FREQ = 4e9


def sampled(cycles=6, points=50):
    return np.linspace(0, cycles / FREQ, cycles * points + 1)


# ---- fundamental ---------------------------------------------------------------

def test_fundamental_of_a_known_sine():
    time = sampled()
    phase = 2 * np.pi * FREQ * time
    value = 0.3 + 1.5 * np.sin(phase) - 0.4 * np.cos(phase) + 0.2 * np.sin(2 * phase)
    a, b = caps.fundamental(time, value, FREQ, 4)
    assert a == pytest.approx(1.5, abs=2e-3)
    assert b == pytest.approx(-0.4, abs=2e-3)


def test_fundamental_needs_enough_cycles():
    time = sampled(cycles=2)
    with pytest.raises(caps.CapsError):
        caps.fundamental(time, np.sin(2 * np.pi * FREQ * time), FREQ, 4)


def test_fundamental_refuses_a_nan():
    time = sampled()
    value = np.sin(2 * np.pi * FREQ * time)
    value[5] = np.nan
    with pytest.raises(caps.CapsError):
        caps.fundamental(time, value, FREQ, 4)


# ---- effective capacitance -------------------------------------------------------

def test_capacitance_of_a_differential_and_a_shunt_pair():
    # 200 fF across the pins and 100 fF from each pin to ground: the tank sees 250 fF
    time = sampled()
    omega = 2 * np.pi * FREQ
    amplitude = 1.6
    slope = amplitude * omega * np.cos(omega * time)
    current_p = 200e-15 * slope + 100e-15 * slope / 2
    current_n = -200e-15 * slope - 100e-15 * slope / 2
    found = caps.effective_capacitance(time, current_p, current_n, amplitude, FREQ, 4)
    assert found == pytest.approx(250e-15, rel=2e-3)


def test_capacitance_ignores_a_conductance():
    time = sampled()
    omega = 2 * np.pi * FREQ
    drive = np.sin(omega * time)
    current = 1e-3 * drive + 100e-15 * omega * np.cos(omega * time)
    found = caps.effective_capacitance(time, current, -current, 1.0, FREQ, 4)
    assert found == pytest.approx(100e-15, rel=2e-3)


# ---- overlap -----------------------------------------------------------------------

def test_overlap_of_three_even_bands():
    # bands of 50 fF span, 30 fF apart: each overlaps its neighbour by 20 fF of a 30 fF step
    table = [[100, 150], [130, 180], [160, 210]]
    share, pair = caps.overlap(np.array(table) * 1e-15)
    assert share == pytest.approx(100 * 20 / 30)
    assert pair in (0, 1)


def test_overlap_finds_the_worst_pair_and_a_gap():
    table = [[100, 150], [130, 180], [190, 230]]
    share, pair = caps.overlap(table)
    assert pair == 1
    assert share == pytest.approx(100 * (180 - 190) / 55)


def test_overlap_refuses_bands_out_of_order():
    with pytest.raises(caps.CapsError):
        caps.overlap([[100, 150], [90, 140]])


# ---- drawn fingers -----------------------------------------------------------------
# LVS compares total widths only, so the finger counts that the schematic
# simulates are held to the layout script here.

def schematic_devices():
    text = (ROOT / "cells" / "vco_caps.sch").read_text()
    pattern = r"\{name=(M\w+) L=[\d.]+ W=([\d.]+) nf=(\d+)"
    return {name: (float(width), int(fingers)) for name, width, fingers in re.findall(pattern, text)}


def layout_script():
    return (ROOT / "layout" / "vco_caps.tcl").read_text()


def test_schematic_holds_every_bank_and_varactor_device():
    names = set(schematic_devices())
    assert {f"MS{bit}" for bit in range(4)} <= names
    assert {"MVA1", "MVB1", "MVA2", "MVB2"} <= names


def layout_dict(name):
    """A Tcl dict of the layout script, {key {count width}} or {key {device width count}}."""
    text = re.search(rf"set {name} \{{(.*)\}}\n", layout_script()).group(1)
    entries = re.findall(r"(\d+) \{([^}]*)\}", text)
    return {int(key): value.split() for key, value in entries}


def test_switch_fingers_match_the_layout():
    drawn = layout_dict("switches")
    devices = schematic_devices()
    assert sorted(drawn) == [0, 1, 2, 3]
    for bit, (count, width) in drawn.items():
        total, fingers = devices[f"MS{bit}"]
        assert fingers == int(count)
        assert total / fingers == pytest.approx(float(width), rel=0.01)


@pytest.mark.parametrize("slice_, device", [(1, "sky130_fd_pr__pfet_01v8"),
                                            (2, "sky130_fd_pr__pfet_01v8_lvt")])
def test_varactor_fingers_match_the_layout(slice_, device):
    assert re.search(rf"place \$var{slice_} {device} ", layout_script())
    count, width = layout_dict("varactors")[slice_]
    devices = schematic_devices()
    for side in "AB":
        total, fingers = devices[f"MV{side}{slice_}"]
        assert fingers == int(count)
        assert total / fingers == pytest.approx(float(width), rel=0.01)
