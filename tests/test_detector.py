# ----------------------------------------------------------------------------
# test_detector.py  Regime edge, trim rule and detector bench readers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import spice, trim, vco
from kisora.benches import peakdet

# ---- known curves ------------------------------------------------------------------
# A line of 200 V/A from 0.5 V meets a 1.5 V plateau at exactly 5 mA.
CURRENTS = np.arange(1.0e-3, 7.2e-3, 0.4e-3)
SLOPE, INTERCEPT, PLATEAU = 200.0, 0.5, 1.5


def knee(currents=CURRENTS, slope=SLOPE, intercept=INTERCEPT, plateau=PLATEAU):
    return np.minimum(intercept + slope * currents, plateau)


# ---- regime edge -------------------------------------------------------------------

def test_edge_of_a_sharp_knee():
    edge = trim.regime_edge(CURRENTS, knee())
    assert edge["edge"] == pytest.approx(5.0e-3, rel=1e-9)
    assert edge["plateau"] == pytest.approx(PLATEAU)
    assert edge["slope"] == pytest.approx(SLOPE)
    assert edge["intercept"] == pytest.approx(INTERCEPT)


def test_edge_between_two_points():
    edge = trim.regime_edge(CURRENTS, knee(plateau=1.46))
    assert edge["edge"] == pytest.approx(4.8e-3, rel=1e-9)


def test_edge_moves_with_the_plateau():
    low = trim.regime_edge(CURRENTS, knee(plateau=1.1))["edge"]
    high = trim.regime_edge(CURRENTS, knee(plateau=1.5))["edge"]
    assert low == pytest.approx(3.0e-3, rel=1e-9)
    assert high == pytest.approx(5.0e-3, rel=1e-9)


def test_edge_scales_with_current():
    edge = trim.regime_edge(2 * CURRENTS, knee())["edge"]
    assert edge == pytest.approx(10.0e-3, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_edge_in_any_order(order):
    currents, amplitudes = CURRENTS.copy(), knee()
    if order == "falling":
        currents, amplitudes = currents[::-1], amplitudes[::-1]
    elif order == "shuffled":
        index = np.random.default_rng(7).permutation(currents.size)
        currents, amplitudes = currents[index], amplitudes[index]
    assert trim.regime_edge(currents, amplitudes)["edge"] == pytest.approx(5.0e-3, rel=1e-9)


def test_edge_of_a_soft_knee_lies_below_the_sharp_one():
    # a rounded knee with the same asymptotes reaches the plateau later, never earlier
    amplitudes = PLATEAU - 0.05 * np.log1p(np.exp((PLATEAU - INTERCEPT - SLOPE * CURRENTS) / 0.05))
    edge = trim.regime_edge(CURRENTS, amplitudes)["edge"]
    assert 4.5e-3 < edge < 5.6e-3


@pytest.mark.parametrize("bad", ["nan", "short", "length", "negative", "repeated", "straight",
                                 "falling", "flat"])
def test_edge_garbled_input_fails(bad):
    currents, amplitudes = CURRENTS.copy(), knee()
    if bad == "nan":
        amplitudes[3] = np.nan
    elif bad == "short":
        currents, amplitudes = currents[:3], amplitudes[:3]
    elif bad == "length":
        amplitudes = amplitudes[:-1]
    elif bad == "negative":
        currents[0] = -1e-3
    elif bad == "repeated":
        currents[4] = currents[5]
    elif bad == "straight":
        amplitudes = INTERCEPT + SLOPE * currents
    elif bad == "falling":
        amplitudes = 2.0 - SLOPE * currents / 10
    else:
        amplitudes = np.full(currents.size, 1.2)
    with pytest.raises(trim.TrimError):
        trim.regime_edge(currents, amplitudes)


# ---- edge code ---------------------------------------------------------------------

CODES = list(range(15, -1, -1))
CODE_CURRENTS = [0.4e-3 * (code + 3) for code in CODES]


def test_edge_code_interpolates():
    assert trim.edge_code(CODES, CODE_CURRENTS, 0.4e-3 * 14.25) == pytest.approx(11.25)


def test_edge_code_in_either_order():
    forward = trim.edge_code(CODES, CODE_CURRENTS, 3.0e-3)
    backward = trim.edge_code(CODES[::-1], CODE_CURRENTS[::-1], 3.0e-3)
    assert forward == pytest.approx(4.5)
    assert backward == pytest.approx(4.5)


@pytest.mark.parametrize("bad", ["outside", "falling", "repeated", "nan", "length"])
def test_edge_code_garbled_input_fails(bad):
    codes, currents, edge = list(CODES), list(CODE_CURRENTS), 3.0e-3
    if bad == "outside":
        edge = 8.0e-3
    elif bad == "falling":
        currents[3], currents[4] = currents[4], currents[3]
    elif bad == "repeated":
        codes[2] = codes[1]
    elif bad == "nan":
        currents[5] = float("nan")
    else:
        currents = currents[:-1]
    with pytest.raises(trim.TrimError):
        trim.edge_code(codes, currents, edge)


# ---- trim rule ---------------------------------------------------------------------

def reads_from(trip_below, single=()):
    """amp_low high on both reads at codes below or at trip_below, once at codes in single."""
    pairs = []
    for code in CODES:
        if code in single:
            pairs.append((True, False))
        else:
            pairs.append((code <= trip_below, code <= trip_below))
    return pairs


def test_rule_returns_one_code_above_the_trip():
    assert trim.trim_rule(CODES, reads_from(9)) == (10, 9, "edge")


def test_rule_needs_two_reads():
    assert trim.trim_rule(CODES, reads_from(8, single=(10, 9))) == (9, 8, "edge")


def test_rule_keeps_the_preset_on_a_trip_there():
    assert trim.trim_rule(CODES, reads_from(15)) == (15, 15, "preset")


def test_rule_holds_code_zero_without_a_trip():
    assert trim.trim_rule(CODES, reads_from(-1)) == (0, None, "bottom")


def test_rule_stops_at_the_first_trip_from_the_top():
    pairs = reads_from(3)
    pairs[CODES.index(12)] = (True, True)
    assert trim.trim_rule(CODES, pairs) == (13, 12, "edge")


@pytest.mark.parametrize("bad", ["rising", "gap", "no_zero", "missing", "integers", "single"])
def test_rule_garbled_input_fails(bad):
    codes, pairs = list(CODES), reads_from(9)
    if bad == "rising":
        codes, pairs = codes[::-1], pairs[::-1]
    elif bad == "gap":
        del codes[4]
        del pairs[4]
    elif bad == "no_zero":
        codes, pairs = codes[:-1], pairs[:-1]
    elif bad == "missing":
        pairs = pairs[:-1]
    elif bad == "integers":
        pairs = [(int(a), int(b)) for a, b in pairs]
    else:
        pairs[0] = (False,)
    with pytest.raises(trim.TrimError):
        trim.trim_rule(codes, pairs)


# ---- run readers -------------------------------------------------------------------

def write_run(path, amplitude=0.8, current=5e-3, low=(0.0, 0.0), stop=trim.STOP, step=5e-12,
              reference=50e-6):
    """A code's wrdata file: a 4 GHz differential sine, a steady current, amp_low in two halves."""
    time = np.arange(stop - trim.AVERAGE - 1e-9, stop + step / 2, step)
    vd = amplitude * np.sin(2 * np.pi * 4e9 * time + 0.3)
    idd = np.full(time.size, current)
    level = np.where(time < stop - 0.5e-9, low[0], low[1])
    cm = np.full(time.size, 0.95)
    iref = np.full(time.size, reference)
    with open(path, "w") as handle:
        handle.write(" time vd idd low cm iref\n")
        for row in zip(time, vd, idd, level, cm, iref):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_code_known_run(tmp_path):
    path = tmp_path / "trim_09.txt"
    write_run(path, amplitude=0.8, current=5e-3, low=(1.8, 0.0))
    amplitude, current, reads = trim.read_code(path, 1.8)
    assert amplitude == pytest.approx(0.8, rel=2e-3)
    assert current == pytest.approx(5e-3)
    assert reads == (True, False)


def test_read_code_reads_low_and_high(tmp_path):
    path = tmp_path / "trim_03.txt"
    write_run(path, amplitude=1.6, low=(0.0, 1.8))
    amplitude, _, reads = trim.read_code(path, 1.8)
    assert amplitude == pytest.approx(1.6, rel=2e-3)
    assert reads == (False, True)


def test_read_code_short_run_fails(tmp_path):
    path = tmp_path / "trim_05.txt"
    write_run(path, stop=trim.STOP - 3e-9)
    with pytest.raises(trim.TrimError):
        trim.read_code(path, 1.8)


def test_read_code_dead_bias_fails(tmp_path):
    path = tmp_path / "trim_11.txt"
    write_run(path, reference=1e-9)
    with pytest.raises(trim.TrimError):
        trim.read_code(path, 1.8)


def test_read_code_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        trim.read_code(tmp_path / "trim_00.txt", 1.8)


def test_read_code_garbled_file_fails(tmp_path):
    path = tmp_path / "trim_07.txt"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[40] = "1e-8 nonsense 2 3 4 5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        trim.read_code(path, 1.8)


# ---- decks -------------------------------------------------------------------------

def fake_info(tmp_path):
    return {"vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "folder": tmp_path}


def test_deck_sets_the_tail_bits_of_each_code(tmp_path):
    text = trim.deck(fake_info(tmp_path), codes=[10, 5])
    blocks = text.split("tran ")
    first = [line for line in blocks[0].splitlines() if line.startswith("alter vt")]
    second = [line for line in blocks[1].splitlines() if line.startswith("alter vt")]
    assert first == ["alter vt0 dc=0", "alter vt1 dc=1.8", "alter vt2 dc=0", "alter vt3 dc=1.8"]
    assert second == ["alter vt0 dc=1.8", "alter vt1 dc=0", "alter vt2 dc=1.8", "alter vt3 dc=0"]


def test_deck_sets_band_8(tmp_path):
    lines = trim.deck(fake_info(tmp_path)).splitlines()
    assert "Vb3 b3 0 {vdd}" in lines
    assert all(f"Vb{k} b{k} 0 0" in lines for k in range(3))


def test_deck_doubles_the_reference(tmp_path):
    one = trim.deck(fake_info(tmp_path), codes=[15])
    two = trim.deck(fake_info(tmp_path), codes=[15], references=2)
    assert one.count(" bias\n") == 1
    assert two.count(" bias\n") == 2
    assert "Vref2 r2_tail itail 0" in two


def test_deck_until_trip_quits_on_two_high_reads(tmp_path):
    text = trim.deck(fake_info(tmp_path), codes=[15, 14], until_trip=True)
    lines = text.splitlines()
    assert lines.count("if read_first gt 0.9 and read_last gt 0.9") == 2
    assert lines.count("quit") == 3
    check = lines.index("if read_first gt 0.9 and read_last gt 0.9")
    assert lines[check + 1:check + 3] == ["quit", "end"]
    assert "destroy all" not in trim.deck(fake_info(tmp_path), codes=[15], until_trip=True).split("if read_first")[0]
    assert "meas tran" not in trim.deck(fake_info(tmp_path), codes=[15])


def fake_trip_run(monkeypatch, trip, last=None):
    """spice.run stand-in that writes one file per code down to last, reading high from trip on."""
    def run(deck, folder, name, minutes=10):
        for code in trim.CODES:
            if last is not None and code < last:
                break
            high = trip is not None and code <= trip
            write_run(folder / f"trim_{code:02d}.txt", low=(1.8, 1.8) if high else (0.0, 0.0))
        return ""
    monkeypatch.setattr(trim.spice, "run", run)


def test_trip_search_stops_at_the_first_trip(tmp_path, monkeypatch):
    fake_trip_run(monkeypatch, trip=11, last=11)
    (tmp_path / "trim_03.txt").write_text("left from an earlier run\n")
    found = trim.find_trip(fake_info(tmp_path), tmp_path)
    assert (found["trimmed"], found["trip"], found["outcome"]) == (12, 11, "edge")
    assert found["codes"] == [15, 14, 13, 12, 11]
    assert not (tmp_path / "trim_03.txt").exists()


def test_trip_search_without_a_trip_holds_code_zero(tmp_path, monkeypatch):
    fake_trip_run(monkeypatch, trip=None)
    found = trim.find_trip(fake_info(tmp_path), tmp_path)
    assert (found["trimmed"], found["trip"], found["outcome"]) == (0, None, "bottom")


def test_trip_search_that_stops_early_without_a_trip_fails(tmp_path, monkeypatch):
    fake_trip_run(monkeypatch, trip=None, last=9)
    with pytest.raises(trim.TrimError):
        trim.find_trip(fake_info(tmp_path), tmp_path)


def test_vco_line_follows_the_subcircuit():
    ports = trim._vco_ports()
    line = trim._vco_line("vddc").split()
    assert line[0] == "Xvco" and line[-1] == "vco"
    assert len(line) == len(ports) + 2
    assert line[1 + ports.index("itail")] == "itail"
    assert line[1 + ports.index("vdd")] == "vddc"


def test_vco_line_unknown_port_fails(monkeypatch):
    monkeypatch.setattr(trim, "_vco_ports", lambda: ["tankp", "tankn", "mystery"])
    with pytest.raises(spice.SimulationError):
        trim._vco_line("vddc")


# ---- detector stimulus -------------------------------------------------------------

def test_stimulus_steps_down_the_shares():
    pwl, ends = peakdet.stimulus(2.0)
    values = [float(word) for word in pwl.split()]
    levels = values[1::2]
    assert levels[0] == pytest.approx(2.0 * peakdet.SHARES[0])
    assert levels[-1] == pytest.approx(2.0 * peakdet.SHARES[-1])
    assert np.all(np.diff(peakdet.SHARES) < 0)
    assert ends.size == peakdet.SHARES.size
    assert ends[0] == pytest.approx(peakdet.FIRST)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, peakdet.HOLD))


def test_shares_bracket_the_row():
    assert peakdet.SHARES.max() > 0.90 and peakdet.SHARES.min() < 0.85


def test_preset_is_the_first_code():
    assert trim.CODES[0] == vco.TAIL_PRESET and trim.CODES[-1] == 0
