# ----------------------------------------------------------------------------
# test_vco.py  VCO measurements and sweep arithmetic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import sweep, vco

VCTRL = [0.4, 0.5, 0.65, 0.8, 0.9, 1.0, 1.15, 1.3, 1.4]


# ---- tank admittance ------------------------------------------------------------

def parallel_tank(freq, conductance, capacitance, inductance):
    omega = 2 * np.pi * freq
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_loop_gain_known_tank():
    freq = np.linspace(3e9, 5e9, 401)
    y_tank = parallel_tank(freq, 4e-3, 1.0e-12, 1.5e-9)
    y_core = -12e-3 + 1j * 2 * np.pi * freq * 0.2e-12
    gain, f0 = vco.loop_gain(freq, y_core, y_tank)
    assert gain == pytest.approx(3.0, rel=1e-3)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(1.5e-9 * 1.2e-12)), rel=1e-3)


def test_loop_gain_sign_of_a_lossy_core():
    freq = np.linspace(3e9, 5e9, 401)
    y_tank = parallel_tank(freq, 4e-3, 1.0e-12, 1.5e-9)
    gain, _ = vco.loop_gain(freq, 2e-3 + 0 * freq, y_tank)
    assert gain == pytest.approx(-0.5, rel=1e-3)


def test_loop_gain_rejects_bad_input():
    freq = np.linspace(3e9, 5e9, 401)
    y_tank = parallel_tank(freq, 4e-3, 1.0e-12, 1.5e-9)
    core = -12e-3 + 0 * freq
    with pytest.raises(vco.TankError):
        vco.loop_gain(freq[:-1], core, y_tank)
    broken = y_tank.copy()
    broken[10] = np.nan
    with pytest.raises(vco.TankError):
        vco.loop_gain(freq, core, broken)
    with pytest.raises(vco.TankError):
        vco.loop_gain(freq[::-1], core, y_tank)
    with pytest.raises(vco.TankError):
        vco.loop_gain(freq, core, parallel_tank(freq, -1e-3, 1.0e-12, 1.5e-9))
    outside = np.linspace(5e9, 6e9, 101)
    with pytest.raises(vco.TankError):
        vco.loop_gain(outside, -12e-3 + 0 * outside, parallel_tank(outside, 4e-3, 1.0e-12, 1.5e-9))


# ---- amplitude --------------------------------------------------------------------

def test_amplitude_after_start():
    time = np.linspace(0, 10e-9, 5001)
    value = 0.9 + 0.7 * np.sin(2 * np.pi * 4e9 * time)
    value[time < 2e-9] = 5.0
    assert vco.amplitude(time, value, 2e-9) == pytest.approx(0.7, rel=1e-3)


def test_amplitude_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    value = np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(vco.TankError):
        vco.amplitude(time, value[:-1], 0)
    with pytest.raises(vco.TankError):
        vco.amplitude(time, value, 9.95e-9)
    value[50] = np.inf
    with pytest.raises(vco.TankError):
        vco.amplitude(time, value, 0)


# ---- band overlap -------------------------------------------------------------------

def bands(*ranges):
    return np.array([np.linspace(low, high, len(VCTRL)) for low, high in ranges])


def test_overlap_known_answer():
    share, pair = vco.band_overlap(VCTRL, bands((100, 110), (95, 105), (88, 97)))
    assert share == pytest.approx(100 * 2 / 9)
    assert pair == 1


def test_overlap_worst_pair_in_either_order():
    share, pair = vco.band_overlap(VCTRL, bands((100, 110), (98, 102), (90, 101)))
    assert share == pytest.approx(100 * 2 / 4)
    assert pair == 0
    share, pair = vco.band_overlap(VCTRL, bands((100, 110), (92, 108), (90, 99.5)))
    assert share == pytest.approx(100 * 7.5 / 9.5)
    assert pair == 1


def test_overlap_gap_is_negative():
    share, _ = vco.band_overlap(VCTRL, bands((100, 110), (85, 95)))
    assert share == pytest.approx(-50)


def test_overlap_rejects_bad_input():
    with pytest.raises(vco.TankError):
        vco.band_overlap(VCTRL, bands((95, 105), (100, 110)))
    table = bands((100, 110), (95, 105))
    table[1, 3] = np.nan
    with pytest.raises(vco.TankError):
        vco.band_overlap(VCTRL, table)
    with pytest.raises(vco.TankError):
        vco.band_overlap(VCTRL[:-1], bands((100, 110), (95, 105)))
    with pytest.raises(vco.TankError):
        vco.band_overlap(VCTRL, bands((100, 110)))


# ---- Kvco -----------------------------------------------------------------------------

def curve(gains):
    """Tuning curve whose segment gains are the given values (Hz/V)."""
    steps = np.diff(VCTRL) * np.asarray(gains)
    return 4e9 + np.concatenate([[0], np.cumsum(steps)])


def test_kvco_flat_line():
    middle, gain = vco.kvco(VCTRL, curve([120e6] * 8))
    assert np.allclose(gain, 120e6)
    assert np.allclose(middle, (np.array(VCTRL[1:]) + np.array(VCTRL[:-1])) / 2)
    spread, mean = vco.kvco_spread(VCTRL, curve([120e6] * 8))
    assert spread == pytest.approx(0, abs=1e-9)
    assert mean == pytest.approx(120e6)


def test_kvco_spread_known_answer_in_either_order():
    gains = [50e6, 80e6, 100e6, 120e6, 140e6, 120e6, 100e6, 40e6]
    spread, mean = vco.kvco_spread(VCTRL, curve(gains))
    assert mean == pytest.approx(110e6)
    assert spread == pytest.approx(100 * 30 / 110)
    spread, mean = vco.kvco_spread(VCTRL, curve(gains[::-1]))
    assert spread == pytest.approx(100 * 30 / 110)


def test_kvco_peak_position():
    gains = [50e6, 80e6, 100e6, 120e6, 140e6, 120e6, 100e6, 40e6]
    assert vco.kvco_peak(VCTRL, curve(gains)) == pytest.approx(0.95)
    assert vco.kvco_peak(VCTRL, curve(gains[::-1])) == pytest.approx(0.85)


def test_kvco_rejects_bad_input():
    with pytest.raises(vco.TankError):
        vco.kvco_spread(VCTRL, curve([-100e6] * 8))
    with pytest.raises(vco.TankError):
        vco.kvco(VCTRL[::-1], curve([100e6] * 8))
    with pytest.raises(vco.TankError):
        vco.kvco_spread(VCTRL, curve([100e6] * 8), low=0.9, high=1.0)
    broken = curve([100e6] * 8)
    broken[2] = np.nan
    with pytest.raises(vco.TankError):
        vco.kvco_peak(VCTRL, broken)


# ---- tail DAC and sweep arithmetic ---------------------------------------------------

def test_tail_mapping():
    assert vco.tail_current(0) == pytest.approx(1.2e-3)
    assert vco.tail_current(15) == pytest.approx(7.2e-3)
    with pytest.raises(ValueError):
        vco.tail_current(16)


def test_coil_quality():
    inductance = 1.6e-9
    conductance = sweep.coil_conductance(inductance, 4e9)
    reactance = 2 * np.pi * 4e9 * inductance
    assert 1 / conductance == pytest.approx(10 * reactance * (1 + 1 / 100), rel=1e-6)
    assert sweep.diff_capacitance(1e-9, 5e9) == pytest.approx(1.0132e-12, rel=1e-4)


def test_choose_smallest_inductance_with_margin():
    def result(feasible, gain):
        return {"feasible": np.array(feasible), "gain": np.array(gain)}

    results = [result([False, False, False], [2, 3, 4]),
               result([False, True, True], [3.2, 3.5, 4.0]),
               result([True, True, True], [5, 6, 7])]
    assert sweep.choose(results) == (1, 2)
    results[1] = result([False, True, True], [3.2, 4.0, 3.5])
    assert sweep.choose(results) == (1, 1)
    with pytest.raises(ValueError):
        sweep.choose([result([False, False], [1, 2])])


def test_tuning_table_reader(tmp_path):
    good = tmp_path / "table.txt"
    good.write_text("# rows band 0..15, columns vctrl 0.4 0.9 1.4\n4.1e9 4.2e9 4.3e9\n4.0e9 4.1e9 4.2e9\n")
    vctrl, table = vco.read_table(good)
    assert np.allclose(vctrl, [0.4, 0.9, 1.4])
    assert table.shape == (2, 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("4.1e9 4.2e9 4.3e9\n")
    with pytest.raises(vco.TankError):
        vco.read_table(bad)
    with pytest.raises(vco.TankError):
        vco.read_table(tmp_path / "missing.txt")


def test_committed_coil_follows_sizes():
    from kisora.spice import ROOT
    coil = (ROOT / "spice" / "coil.spice").read_text()
    assert f".param l_diff  = {vco.SIZES['coil_nh']:g}n" in coil
