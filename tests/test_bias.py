# ----------------------------------------------------------------------------
# test_bias.py  Sizes, start-up, detector trip and buffer swing
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import bias
from kisora.measure import MeasureError


def approach(target, tau, span, step=1e-9):
    time = np.arange(0.0, span, step)
    return time, target * (1 - np.exp(-time / tau))


def differential(amplitude, freq=4.05e9, span=3e-9, step=1e-12, growth=0.0):
    time = np.arange(0.0, span, step)
    envelope = amplitude * (1 + growth * time / span)
    wave = 0.5 * envelope * np.sin(2 * np.pi * freq * time)
    return time, 1.5 + wave, 1.5 - wave


# ---- start-up ----------------------------------------------------------------------

def test_settled_after_five_time_constants():
    time, value = approach(50e-6, 200e-9, 3e-6)
    assert bias.settled(time, value, 50e-6, after=1e-6)


def test_not_settled_before_the_edge():
    time, value = approach(50e-6, 200e-9, 3e-6)
    assert not bias.settled(time, value, 50e-6, after=0.2e-6)


def test_settled_rejects_half_the_target():
    time, value = approach(25e-6, 200e-9, 3e-6)
    assert not bias.settled(time, value, 50e-6, after=1e-6)


def test_settled_rejects_a_negative_current():
    time, value = approach(-50e-6, 200e-9, 3e-6)
    assert not bias.settled(time, value, 50e-6, after=1e-6)


@pytest.mark.parametrize("bad", ["nan", "no_tail", "zero_target", "backwards"])
def test_settled_garbled_input_fails(bad):
    time, value = approach(50e-6, 200e-9, 3e-6)
    target, after = 50e-6, 1e-6
    if bad == "nan":
        value[-5] = np.nan
    elif bad == "no_tail":
        after = 10e-6
    elif bad == "zero_target":
        target = 0.0
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        bias.settled(time, value, target, after)


# ---- device sizes from a netlist --------------------------------------------------

NETLIST = """* two cells
.subckt lpf vctrl vss
XR1 zero vctrl vss sky130_fd_pr__res_high_po W=1.41 L=20.94 mult=1 m=1
XR10 zero vss vss sky130_fd_pr__res_high_po W=0.69 L=5 mult=1 m=1
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 W=29.6 L=29.6 MF=1 m=1
.ends
.SUBCKT bias ib_cp vdd vss
XRVR1 vmid vr vss sky130_fd_pr__res_high_po
+ w=1.41 l=107.2 mult=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po W=2.85 L=41.88 mult=1 m=1
XMGA ea bg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
.ENDS
"""


def test_size_of_the_filter_resistor():
    assert bias.instance_size(NETLIST, "lpf", "XR1") == (1.41, 20.94)


def test_size_comes_from_the_named_cell():
    assert bias.instance_size(NETLIST, "bias", "XR1") == (2.85, 41.88)


def test_size_does_not_take_a_longer_name():
    assert bias.instance_size(NETLIST, "lpf", "xr10") == (0.69, 5.0)


def test_size_reads_continuation_lines_in_either_case():
    assert bias.instance_size(NETLIST, "BIAS", "xrvr1") == (1.41, 107.2)


def test_size_keeps_width_and_length_apart():
    width, length = bias.instance_size(NETLIST, "bias", "XMGA")
    assert (width, length) == (20.0, 4.0)


@pytest.mark.parametrize("bad", ["no_cell", "no_instance", "two_cells", "no_ends", "no_length",
                                 "two_lengths", "expression", "unit", "negative"])
def test_size_garbled_netlist_fails(bad):
    text, cell, instance = NETLIST, "lpf", "XR1"
    if bad == "no_cell":
        cell = "cp"
    elif bad == "no_instance":
        instance = "XR2"
    elif bad == "two_cells":
        text = NETLIST + NETLIST
    elif bad == "no_ends":
        text = NETLIST.split(".ends")[0]
    elif bad == "no_length":
        text = NETLIST.replace(" L=20.94", "")
    elif bad == "two_lengths":
        text = NETLIST.replace("L=20.94", "L=20.94 L=5.2")
    elif bad == "expression":
        text = NETLIST.replace("L=20.94", "L={lr1}")
    elif bad == "unit":
        text = NETLIST.replace("L=20.94", "L=20.94u")
    else:
        text = NETLIST.replace("L=20.94", "L=-20.94")
    with pytest.raises(MeasureError):
        bias.instance_size(text, cell, instance)


# ---- detector trip -----------------------------------------------------------------

LEVELS = np.round(np.arange(1.52, 1.27, -0.016), 3)


def test_trip_is_the_midpoint_of_the_change():
    flags = LEVELS < 1.40
    assert bias.trip_level(LEVELS, flags) == pytest.approx(0.5 * (1.392 + 1.408), abs=1e-9)


def test_trip_does_not_depend_on_the_order_of_the_steps():
    flags = LEVELS < 1.40
    down = bias.trip_level(LEVELS, flags)
    up = bias.trip_level(LEVELS[::-1], flags[::-1])
    assert down == up


def test_trip_with_the_flag_inverted_fails():
    with pytest.raises(MeasureError):
        bias.trip_level(LEVELS, LEVELS > 1.40)


def test_trip_that_chatters_fails():
    flags = LEVELS < 1.40
    flags[2] = True
    with pytest.raises(MeasureError):
        bias.trip_level(LEVELS, flags)


@pytest.mark.parametrize("bad", ["never", "always", "short", "ints", "nan"])
def test_trip_garbled_input_fails(bad):
    levels, flags = LEVELS.copy(), LEVELS < 1.40
    if bad == "never":
        flags[:] = False
    elif bad == "always":
        flags[:] = True
    elif bad == "short":
        flags = flags[:-1]
    elif bad == "ints":
        flags = flags.astype(int)
    else:
        levels[3] = np.nan
    with pytest.raises(MeasureError):
        bias.trip_level(levels, flags)


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.8, 0.0])
    assert bias.sample(time, value, [0.5, 1.5]) == pytest.approx([0.9, 0.9])


def test_sample_outside_the_waveform_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        bias.sample(time, time, 3.0)


# ---- buffer swing ------------------------------------------------------------------

def test_swing_of_a_known_sine():
    time, positive, negative = differential(0.35)
    assert bias.swing(time, positive, negative) == pytest.approx(0.70, rel=2e-3)


def test_swing_is_peak_to_peak_not_peak():
    time, positive, negative = differential(0.30)
    assert bias.swing(time, positive, negative) == pytest.approx(0.60, rel=2e-3)


def test_swing_takes_the_least_cycle_either_way():
    time, positive, negative = differential(0.40, growth=0.5)
    growing = bias.swing(time, positive, negative)
    time, positive, negative = differential(0.60, growth=-1 / 3)
    shrinking = bias.swing(time, positive, negative)
    assert growing == pytest.approx(0.80, rel=0.06)
    assert shrinking == pytest.approx(0.80, rel=0.06)
    assert growing < 0.85 and shrinking < 0.85


def test_swing_window_skips_the_start():
    time, positive, negative = differential(0.40, growth=0.5)
    late = bias.swing(time, positive, negative, start=2e-9)
    assert late > bias.swing(time, positive, negative)


def test_swing_of_a_stuck_output_fails():
    time = np.arange(0.0, 3e-9, 1e-12)
    level = np.full_like(time, 1.4)
    with pytest.raises(MeasureError):
        bias.swing(time, level, level - 0.1)


@pytest.mark.parametrize("bad", ["nan", "shape", "short"])
def test_swing_garbled_input_fails(bad):
    time, positive, negative = differential(0.35)
    if bad == "nan":
        negative[100] = np.nan
    elif bad == "shape":
        negative = negative[:-1]
    else:
        time, positive, negative = time[:2], positive[:2], negative[:2]
    with pytest.raises(MeasureError):
        bias.swing(time, positive, negative)
