# ----------------------------------------------------------------------------
# test_vco.py  VCO measurements and sweep arithmetic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import measure, spice, sweep, vco
from kisora.benches import vco as bench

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


class DeckCaught(Exception):
    pass


def sweep_decks(monkeypatch, folder):
    decks = {}

    def catch(deck, where, name, minutes=10):
        decks[name] = deck.split(".control")[0]
        raise DeckCaught

    monkeypatch.setattr(sweep, "header", lambda corner: "* models")
    monkeypatch.setattr(sweep, "netlists", lambda cells: "* cells")
    monkeypatch.setattr(spice, "run", catch)
    for build in (lambda: sweep.core_data("slow", 18, folder), lambda: sweep.tank_parts("slow", folder),
                  lambda: sweep.voltage_limit(folder)):
        with pytest.raises(DeckCaught):
            build()
    return decks


def test_sweep_biases_from_the_bias_cell(monkeypatch, tmp_path):
    decks = sweep_decks(monkeypatch, tmp_path)
    for name, deck in decks.items():
        elements = [line.split()[0] for line in deck.splitlines() if line.strip() and line[0] not in "*.+"]
        assert not [element for element in elements if element[0] in "Ii"], name

    core = decks["core_slow_18"].splitlines()
    assert sum(line.startswith("Xbias_") for line in core) == len(sweep.NMOS_WIDTHS)
    assert sum(line.startswith("Vref") for line in core) == len(sweep.NMOS_WIDTHS)

    limit = decks["vlimit"].splitlines()
    feeds = [line.split() for line in limit if line.startswith("Vref")]
    assert len(feeds) == 2 and all(feed[2] == "itail" for feed in feeds)
    assert len({feed[1] for feed in feeds}) == 2


# ---- tuning table ---------------------------------------------------------------------

GOOD_TABLE = """# tuning table
corner          slow
tail_trim       10
tail_trip       9
vctrl           0.4 0.9 1.4
band  0         4.1e9 4.2e9 4.3e9
band  1         4.0e9 4.1e9 4.2e9
icp   0         6.75e-4
r1              5.1e3
"""


def test_tuning_table_round_trip(tmp_path):
    path = tmp_path / "tuning_table.txt"
    table = np.array([[4.1e9, 4.2e9, 4.35e9], [4.0e9, 4.1e9, 4.22e9]])
    vco.write_table(path, "fast", 11, [0.4, 0.9, 1.4], table, trip=10)
    parsed = vco.parse_table(path.read_text())
    assert parsed["corner"] == "fast"
    assert parsed["tail_trim"] == 11
    assert np.allclose(parsed["vctrl"], [0.4, 0.9, 1.4])
    assert np.allclose(parsed["table"], table, rtol=1e-6)
    vctrl, read = vco.read_table(path)
    assert np.allclose(read, table, rtol=1e-6)
    assert "tail_trip       10" in path.read_text()


def test_tuning_table_keeps_band_order(tmp_path):
    text = GOOD_TABLE.replace("band  0         4.1e9 4.2e9 4.3e9\nband  1         4.0e9 4.1e9 4.2e9",
                              "band  1         4.0e9 4.1e9 4.2e9\nband  0         4.1e9 4.2e9 4.3e9")
    parsed = vco.parse_table(text)
    assert np.allclose(parsed["table"][0], [4.1e9, 4.2e9, 4.3e9])
    assert np.allclose(parsed["table"][1], [4.0e9, 4.1e9, 4.2e9])
    assert parsed["tail_trim"] == 10
    assert parsed["corner"] == "slow"


@pytest.mark.parametrize("old, new", [
    ("corner          slow\n", ""),
    ("tail_trim       10\n", ""),
    ("vctrl           0.4 0.9 1.4\n", ""),
    ("tail_trim       10", "tail_trim       ten"),
    ("tail_trim       10", "tail_trim       16"),
    ("tail_trim       10", "tail_trim       9.5"),
    ("band  1         4.0e9 4.1e9 4.2e9", "band  2         4.0e9 4.1e9 4.2e9"),
    ("band  1         4.0e9 4.1e9 4.2e9", "band  0         4.0e9 4.1e9 4.2e9"),
    ("band  1         4.0e9 4.1e9 4.2e9", "band  1         4.0e9 4.1e9"),
    ("band  1         4.0e9 4.1e9 4.2e9", "band  1         4.0e9 nan 4.2e9"),
    ("band  1         4.0e9 4.1e9 4.2e9", "band  1         4.0e9 4.1e9 4.2e9x"),
    ("band  1         4.0e9 4.1e9 4.2e9", "bands 1         4.0e9 4.1e9 4.2e9"),
    ("vctrl           0.4 0.9 1.4", "vctrl           0.4 1.4 0.9"),
    ("r1              5.1e3", "r1"),
])
def test_tuning_table_rejects_garbled_input(old, new):
    assert old in GOOD_TABLE
    with pytest.raises(vco.TankError):
        vco.parse_table(GOOD_TABLE.replace(old, new))


def test_tuning_table_reader_needs_a_file(tmp_path):
    with pytest.raises(vco.TankError):
        vco.read_table(tmp_path / "missing.txt")


# ---- bench loads ----------------------------------------------------------------------

def test_every_bias_output_but_the_tail_has_one_load():
    lines = [line.split() for line in vco.stage_lines("tankp", "tankn").splitlines()
             if line.startswith("X") and not line.startswith("Xbias")]
    for net in vco.BIAS_NETS:
        takers = [line[0] for line in lines if net in line[1:]]
        assert len(takers) == (0 if net == "ib_tail" else 1), (net, takers)


def test_stage_start_tips_both_load_dividers():
    start = vco.stage_start()
    assert start.startswith(".ic ")
    for stage in ("xload_div", "xload_div2"):
        assert f"v({stage}.mp)" in start and f"v({stage}.mn)" in start
        assert f"\nX{stage[1:]} " in vco.stage_lines("tankp", "tankn")


def test_committed_coil_follows_sizes():
    from kisora.spice import ROOT
    coil = (ROOT / "spice" / "coil.spice").read_text()
    assert f".param l_diff  = {vco.SIZES['coil_nh']:g}n" in coil


# ---- tuning staircase -----------------------------------------------------------------

def staircase_points():
    words = bench.staircase()[len("pwl("):-1].split()
    return np.array(words, dtype=float).reshape(-1, 2)


def test_staircase_holds_each_level_to_its_end():
    points = staircase_points()
    ends = bench.level_ends()
    assert ends[0] == pytest.approx(bench.FIRST)
    assert np.allclose(np.diff(ends), bench.HOLD)
    for level, end in zip(bench.VCTRL, ends):
        inside = np.linspace(end - bench.WINDOW, end, 7)
        assert np.allclose(np.interp(inside, points[:, 0], points[:, 1]), level)
    assert np.all(np.diff(points[:, 0]) >= 0)


def level_waveform(freqs, reference=50e-6, step=2e-12):
    """Tank difference stepping through freqs at the bench's level ends."""
    ends = bench.level_ends()[:len(freqs)]
    time = np.arange(0.0, ends[-1] + step / 2, step)
    index = np.clip(np.searchsorted(ends, time), 0, len(freqs) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(freqs)[index]) * step
    return {"time": time, "vd": 1.5 * np.sin(phase), "idd": np.full_like(time, 5e-3),
            "iref": np.full_like(time, reference)}


def test_each_level_is_read_in_its_own_window():
    freqs = [3.8e9, 3.9e9, 4.05e9]
    data = level_waveform(freqs)
    for freq, end in zip(freqs, bench.level_ends()):
        measured, amp, idd, reference = bench.measure_level(data, end)
        assert measured == pytest.approx(freq, rel=2e-3)
        assert amp == pytest.approx(1.5, rel=1e-2)
        assert idd == pytest.approx(5e-3)
    data = level_waveform(freqs[::-1])
    assert bench.measure_level(data, bench.level_ends()[0])[0] == pytest.approx(4.05e9, rel=2e-3)


def test_a_dead_bias_cell_fails_the_level():
    data = level_waveform([3.8e9], reference=1e-6)
    with pytest.raises(spice.SimulationError):
        bench.measure_level(data, bench.level_ends()[0])


def test_a_flat_tank_fails_the_level():
    data = level_waveform([3.8e9])
    data["vd"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        bench.measure_level(data, bench.level_ends()[0])


# ---- tank devices ---------------------------------------------------------------------

TANK_CASE = "tests/cases/vco_tank.spice"
TANK_LINE = "Xvco tankp tankn b0 t0 vctrl itail vddc 0 vco"


def tank_case():
    from kisora.spice import ROOT
    return (ROOT / TANK_CASE).read_text()


def test_netlist_lines_join_continuations():
    lines = vco.netlist_lines("* title\n\nXa n1 n2 model\n+ w=1\n* note\n+ l=2\nR1 a b 1k\n")
    assert lines == ["Xa n1 n2 model w=1 l=2", "R1 a b 1k"]
    with pytest.raises(vco.TankError):
        vco.netlist_lines("+ w=1\n")


def test_subcircuits_keep_ports_and_lines():
    cells = vco.subcircuits(tank_case())
    assert cells["vco"]["ports"] == ["tankp", "tankn", "band0", "tail0", "vctrl", "itail", "vdd", "vss"]
    assert [words[0] for words in cells["core"]["lines"]][:2] == ["xmn1", "xmn2"]
    assert "ad='int((nf+1)/2)" in cells["core"]["lines"][0]


def test_tank_devices_follow_the_tank_nodes():
    devices = dict(vco.tank_devices(tank_case(), TANK_LINE))
    assert sorted(devices) == sorted([
        "xvco.xcore.xmn1", "xvco.xcore.xmn2", "xvco.xcore.xmp1", "xvco.xcore.xmp2", "xvco.xcore.xmt0",
        "xvco.xcaps.xms0", "xvco.xcaps.mbias", "xvco.xcaps.xmva1"])
    assert devices["xvco.xcore.xmn1"] == {"drain": "tankp", "gate": "tankn",
                                          "source": "xvco.xcore.tail", "body": "0"}
    assert devices["xvco.xcore.xmt0"]["gate"] == "xvco.xcore.gate0"
    assert devices["xvco.xcaps.xms0"] == {"drain": "xvco.xcaps.bankp0", "gate": "b0",
                                          "source": "xvco.xcaps.bankn0", "body": "0"}
    assert devices["xvco.xcaps.xmva1"] == {"drain": "vddc", "gate": "xvco.xcaps.gatea1",
                                           "source": "vddc", "body": "vddc"}
    assert devices["xvco.xcaps.mbias"]["source"] == "xvco.xcaps.mid"


def test_probe_nodes_leave_out_ground():
    nodes = vco.probe_nodes(vco.tank_devices(tank_case(), TANK_LINE))
    assert "0" not in nodes
    assert nodes == sorted(nodes)
    assert {"tankp", "tankn", "b0", "vddc", "xvco.xcaps.bankp0", "xvco.xcore.tail"} <= set(nodes)
    assert "xvco.xcaps.bandb0" in nodes and "t0" not in nodes


def test_tank_devices_reject_bad_netlists():
    text = tank_case()
    with pytest.raises(vco.TankError):
        vco.tank_devices(text, "Xvco tankp tankn b0 t0 vctrl itail vddc vco")
    with pytest.raises(vco.TankError):
        vco.tank_devices(text.replace("tankp tankn coil", "tankp tankn"), TANK_LINE)
    with pytest.raises(vco.TankError):
        vco.tank_devices(text, TANK_LINE, tank=("nowhere_p", "nowhere_n"))


def waves(time, **nodes):
    return {f"v({node})": np.broadcast_to(np.asarray(wave, dtype=float), time.shape).copy()
            for node, wave in nodes.items()}


def test_device_voltages_known_answer():
    devices = [("pair", {"drain": "tankp", "gate": "tankn", "source": "tail", "body": "0"}),
               ("varactor", {"drain": "vdd", "gate": "gate", "source": "vdd", "body": "vdd"})]
    time = np.linspace(0, 1e-9, 401)
    swing = 0.85 * np.sin(2 * np.pi * 4e9 * time)
    data = waves(time, tankp=0.95 + swing, tankn=0.95 - swing, tail=0.25, vdd=1.8,
                 gate=0.2 + 0.3 * np.sin(2 * np.pi * 4e9 * time))
    found = vco.device_voltages(devices, data)
    assert found[0][1:] == ("varactor", "drain-gate")
    assert found[0][0] == pytest.approx(1.9, abs=1e-3)
    pair = {item[2]: item[0] for item in found if item[1] == "pair"}
    assert pair["drain-gate"] == pytest.approx(1.7, abs=1e-3)
    assert pair["drain-body"] == pytest.approx(1.8, abs=1e-3)
    assert pair["source-body"] == pytest.approx(0.25)
    assert all(item[0] >= later[0] for item, later in zip(found, found[1:]))
    assert not any(item[2] == "drain-source" for item in found if item[1] == "varactor")


def test_device_voltages_reject_missing_or_broken_waves():
    devices = [("pair", {"drain": "tankp", "gate": "tankn", "source": "tail", "body": "0"})]
    time = np.linspace(0, 1e-9, 11)
    data = waves(time, tankp=1.0, tankn=0.8)
    with pytest.raises(vco.TankError):
        vco.device_voltages(devices, data)
    data = waves(time, tankp=1.0, tankn=0.8, tail=0.2)
    data["v(tail)"][3] = np.nan
    with pytest.raises(vco.TankError):
        vco.device_voltages(devices, data)
    data = waves(time, tankp=1.0, tankn=0.8, tail=0.2)
    data["v(tail)"] = data["v(tail)"][:-1]
    with pytest.raises(vco.TankError):
        vco.device_voltages(devices, data)


# ---- supply pushing -------------------------------------------------------------------

def test_pushing_slope():
    assert vco.pushing([1.75, 1.85], [4.0155e9, 3.9845e9]) == pytest.approx(-310e6)
    assert vco.pushing([1.85, 1.75, 1.80], [3.99e9, 4.01e9, 4.0e9]) == pytest.approx(-200e6)


def test_pushing_rejects_bad_input():
    with pytest.raises(vco.TankError):
        vco.pushing([1.8], [4e9])
    with pytest.raises(vco.TankError):
        vco.pushing([1.8, 1.8], [4e9, 4.1e9])
    with pytest.raises(vco.TankError):
        vco.pushing([1.75, 1.85], [4e9, np.nan])
    with pytest.raises(vco.TankError):
        vco.pushing([1.75, 1.85], [4e9])


# ---- preset and pushing decks ---------------------------------------------------------

def deck_info(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return {"name": "tt", "vdd": 1.8, "temp": 27.0, "header": header, "netlist": netlist, "folder": tmp_path}


def test_run_lines_alter_before_the_run_and_save_probes():
    lines = bench.run_lines("push_0", 5, 12, 25e-9, 23e-9, 1.8, ["alter vcore dc=1.75"],
                            probes=["tankp", "xvco.xcaps.bankp3"])
    assert lines.index("alter vcore dc=1.75") < next(i for i, line in enumerate(lines) if line.startswith("tran"))
    assert "wrdata push_0.txt vd idd iref v(tankp) v(xvco.xcaps.bankp3)" in lines
    assert bench.run_lines("plain", 0, 0, 1e-9, 0, 1.8)[-2] == "wrdata plain.txt vd idd iref"


def test_preset_deck_covers_every_band_and_point(tmp_path):
    runs = [(f"preset_{band:02d}_{vctrl:g}", band, 15, [f"alter vctrl dc={vctrl:g}"])
            for band in bench.PRESET_BANDS for vctrl in bench.PRESET_POINTS]
    text = bench.deck(deck_info(tmp_path), runs, bench.PRESET_VCTRL, 7.5e-9, 5.5e-9, ["xvco.xcaps.bankp3"])
    for vctrl in (0.4, 1.4):
        assert vctrl in bench.PRESET_POINTS
        assert text.count(f"alter vctrl dc={vctrl:g}") == len(bench.PRESET_BANDS)
    assert {0, 15} <= set(bench.PRESET_BANDS)
    assert text.count("v(xvco.xcaps.bankp3)") == len(runs)
    assert bench.PRESET_VCTRL in bench.PRESET_POINTS


def test_deck_saves_what_its_runs_write_once_before_the_first_run(tmp_path):
    runs = [("band_00", 0, 13), ("band_01", 1, 13)]
    text = bench.deck(deck_info(tmp_path), runs, 0.9, 7.5e-9, 5.5e-9, ["xvco.xcaps.bankp3"])
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    assert saves == ["save tankp tankn vcore#branch vref#branch xvco.xcaps.bankp3"]
    assert text.index(saves[0]) < text.index("tran ")


def test_pushing_runs_at_the_lock_band(monkeypatch, tmp_path):
    info = deck_info(tmp_path)
    gain, push = 120e6, -300e6
    rows = [4.0e9 * (1 - 0.012 * (band - 6)) + gain * (np.array(bench.VCTRL) - 0.95) for band in bench.BANDS]
    decks = []

    def fake_run(deck, folder, name, minutes=10):
        decks.append(deck)
        stop = bench.PUSH_SETTLE + bench.WINDOW
        time = np.arange(stop - bench.WINDOW - 0.5e-9, stop + 1e-15, 2e-12)
        for run, supply in enumerate(float(line.split("=")[1]) for line in deck.splitlines()
                                     if line.startswith("alter vcore dc=")):
            freq = 4.0e9 + push * (supply - info["vdd"])
            columns = np.column_stack([time, 1.5 * np.sin(2 * np.pi * freq * time),
                                       np.full_like(time, 5e-3), np.full_like(time, 50e-6)])
            np.savetxt(folder / f"push_{run}.txt", columns, header="time vd idd iref", comments=" ")
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    slope, band, vlock = bench.pushing(info, tmp_path, 12, np.array(rows))
    assert band == 6
    assert vlock == pytest.approx(0.95, abs=1e-3)
    assert slope == pytest.approx(push, rel=2e-2)
    assert f"Vctrl vctrl 0 {vlock:.4f}" in decks[0]
    assert f"alter vcore dc={info['vdd'] - bench.PUSH_STEP:.4f}" in decks[0]
    assert f"alter vcore dc={info['vdd'] + bench.PUSH_STEP:.4f}" in decks[0]
