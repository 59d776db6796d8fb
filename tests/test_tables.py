# ----------------------------------------------------------------------------
# test_tables.py  VCO table reader, pump code parser and code choice
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import loop, tables
from kisora.tables import TableError

VCTRL = np.array(tables.VCTRL)


def tank(band, v, kvco_scale=1.0):
    """Band rows of a tank whose Kvco is near 120 MHz/V mid-window."""
    varactor = 0.1e-12 - kvco_scale * 0.03e-12 * np.tanh((v - 0.9) / 0.5)
    return 1 / (2 * np.pi * np.sqrt(1.6e-9 * (0.8e-12 + 0.024e-12 * band + varactor)))


def sample_table(kvco_scale=1.0):
    return {
        "corner": "tt", "tail_trim": 10, "tail_trip": 9, "push_per_code": -4.0e-3,
        "vctrl": VCTRL, "band": np.array([tank(band, VCTRL, kvco_scale) for band in range(16)]),
        "icp": 135e-6 * (np.arange(8) + 5),
        "r1": 5.1e3, "c1": 46e-12, "c2": 50e-15, "load_r": 500.0, "load_c": 2.9e-12, "pfd_delay": 300e-12,
    }


# ---- table reader ----------------------------------------------------------------

def test_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "vco_table_tt.txt"
    tables.write_table(path, sample_table(), ["a comment"])
    table = tables.read_table(path)
    assert path.read_text().startswith("# a comment\ncorner")
    assert table["corner"] == "tt" and table["tail_trim"] == 10 and table["tail_trip"] == 9
    assert table["band"] == pytest.approx(sample_table()["band"], rel=1e-7)
    assert table["icp"][3] == pytest.approx(1.08e-3)
    assert table["load_c"] == pytest.approx(2.9e-12)


KNOWN = """# hand-written case
corner          slow
tail_trim       11
tail_trip       10
push_per_code   -3.5e-3
vctrl           0.4 0.525 0.65 0.775 0.9 1.025 1.15 1.275 1.4
""" + "".join(f"band {k} " + " ".join(f"{4.4e9 - 50e6 * k + 100e6 * v:.6e}" for v in tables.VCTRL) + "\n"
              for k in range(16)) + "".join(f"icp {k} {135e-6 * (k + 5):.4e}\n" for k in range(8)) + """r1 5.2e3
c1 4.7e-11
c2 6e-14
load_r 520
load_c 3.1e-12
pfd_delay 3.2e-10
"""


def test_table_known_answer():
    table = tables.parse_table(KNOWN)
    assert table["corner"] == "slow"
    assert table["band"][15, 4] == pytest.approx(4.4e9 - 750e6 + 90e6)
    assert table["icp"][7] == pytest.approx(1.62e-3)
    assert table["pfd_delay"] == pytest.approx(3.2e-10)
    gains = tables.band_gains(table)
    assert gains == pytest.approx(np.full(gains.shape, 100e6), rel=1e-9)


@pytest.mark.parametrize("edit", [
    ("band 7 ", "band 6 "),                          # band 6 twice, band 7 missing
    ("icp 3 ", "icp 9 "),                            # code out of range
    ("r1 5.2e3", "r1 nan"),
    ("r1 5.2e3", "r1 -5.2e3"),
    ("c1 4.7e-11\n", ""),                            # key missing
    ("tail_trim       11", "tail_trim       11.5"),
    ("vctrl           0.4", "vctrl           0.3"),
    ("pfd_delay", "pfd_dly"),                        # unknown key
    ("load_r 520", "load_r 520 530"),
])
def test_garbled_table_fails(edit):
    with pytest.raises(TableError):
        tables.parse_table(KNOWN.replace(*edit, 1))


def test_table_whose_bands_rise_fails():
    table = sample_table()
    table["band"] = table["band"][::-1]
    with pytest.raises(TableError):
        tables.format_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        tables.read_table(tmp_path / "vco_table_tt.txt")


# ---- pump table ------------------------------------------------------------------

PUMP_VCTRL = np.linspace(0.0, 1.8, 37)


def sample_pump():
    """Code c gives 0.2 mA (c + 1) each way, the up side falling to zero over the last 0.3 V."""
    scale = 0.2e-3 * (np.arange(8) + 1)[:, None]
    up = scale * np.clip((1.8 - PUMP_VCTRL) / 0.3, 0, 1)
    down = -scale * np.clip(PUMP_VCTRL / 0.2, 0, 1)
    return {"corner": "tt", "vctrl": PUMP_VCTRL, "up": up, "down": down}


def test_pump_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "pump_table_tt.txt"
    tables.write_pump_table(path, sample_pump(), ["a comment"])
    table = tables.read_pump_table(path)
    assert table["corner"] == "tt"
    assert table["up"] == pytest.approx(sample_pump()["up"], rel=1e-5)
    assert table["down"] == pytest.approx(sample_pump()["down"], rel=1e-5)
    curve = tables.pump_curve(table, 3)
    assert curve.up(0.9) == pytest.approx(0.8e-3) and curve.down(0.9) == pytest.approx(-0.8e-3)
    assert curve.up(1.65) == pytest.approx(0.4e-3, rel=1e-4)
    assert curve.reach == pytest.approx((0.0, 1.8))


def pump_text(edit=None):
    text = tables.format_pump_table(sample_pump())
    lines = text.splitlines()
    if edit == "short":
        lines = lines[:6]
    elif edit == "unsorted":
        lines[5], lines[6] = lines[6], lines[5]
    elif edit == "width":
        lines[7] += " 1e-3"
    elif edit == "corner":
        lines = [line for line in lines if not line.startswith("corner")]
    elif edit == "text":
        lines[8] = lines[8].replace("e-04", "e-O4", 1)
    elif edit == "swapped":
        lines = [line.split()[0:2] + [word for pair in zip(line.split()[3::2], line.split()[2::2]) for word in pair]
                 if line.startswith("point") else line.split() for line in lines]
        lines = [" ".join(words) for words in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit", ["short", "unsorted", "width", "corner", "text", "swapped"])
def test_garbled_pump_table_fails(edit):
    tables.parse_pump_table(pump_text())
    with pytest.raises(TableError):
        tables.parse_pump_table(pump_text(edit))


def test_missing_pump_table_fails(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        tables.read_pump_table(tmp_path / "pump_table_tt.txt")


# ---- pump code table -------------------------------------------------------------

CODES = [2, 2, 3, 3, 3, 4, 4, 4, 5, 5, 5, 6, 6, 6, 7, 7]


def test_pump_codes_read_back_what_was_written():
    text = tables.format_pump_codes(CODES, "a test")
    assert text.splitlines()[3].startswith("// Generated by `make tables`")
    assert tables.parse_pump_codes(text) == CODES


def test_pump_codes_known_answer():
    text = """// hand-written
`ifndef PUMP_CODES_SVH
`define PUMP_CODES_SVH
function automatic logic [2:0] pump_code(input logic [3:0] band); case (band)
  4'd1: pump_code = 3'd6; 4'd0: pump_code = 3'd2;  /* out of order */
""" + "".join(f"  4'd{k}: pump_code = 3'd{k % 8};\n" for k in range(2, 16)) + """  default: pump_code = 3'd3;
endcase endfunction
`endif
"""
    assert tables.parse_pump_codes(text) == [2, 6] + [k % 8 for k in range(2, 16)]


@pytest.mark.parametrize("edit", [
    ("4'd5:  pump_code = 3'd4;", ""),                            # band missing
    ("4'd5:  pump_code = 3'd4;", "4'd4:  pump_code = 3'd4;"),    # band twice
    ("3'd4;", "3'd8;"),                                          # code out of range
    ("4'd5:  pump_code = 3'd4;", "4'd5:  pump_code = 4;"),       # unreadable item
    ("endfunction", ""),
    ("logic [2:0] pump_code", "logic [3:0] pump_code"),
])
def test_garbled_pump_codes_fail(edit):
    text = tables.format_pump_codes(CODES, "a test")
    assert edit[0] in text
    with pytest.raises(TableError):
        tables.parse_pump_codes(text.replace(*edit, 1))


def test_missing_pump_codes_fail(tmp_path):
    with pytest.raises(TableError):
        tables.read_pump_codes(tmp_path / "pump_codes.svh")


# ---- loop figures and code choice ------------------------------------------------

def test_loop_figures_match_the_loop_equations():
    table = sample_table()
    codes = [3] * 16
    result = tables.loop_figures(table, codes, period=8e-9)
    kvco = loop.band_curve(VCTRL, table["band"][result["pm_band"]])(result["pm_vctrl"], 1)
    unity, margin = loop.crossover(1.08e-3, kvco, 5.1e3, 46e-12, 50e-15, 32, (500.0, 2.9e-12),
                                   4e-9 + 300e-12)
    assert result["pm_min"] == pytest.approx(margin, abs=1e-6)
    assert result["pm_min"] == pytest.approx(result["margin"].min())
    assert result["bw_min"] <= unity <= result["bw_max"]


def test_worst_band_is_found_in_both_orders():
    table = tables.parse_table(KNOWN)
    low = tables.loop_figures(table, [0] + [3] * 15)
    high = tables.loop_figures(table, [3] * 15 + [0])
    assert (low["bw_min_band"], high["bw_min_band"]) == (0, 15)
    assert low["bw_min"] == pytest.approx(high["bw_min"])
    fast = tables.loop_figures(table, [7] + [3] * 15)
    assert fast["bw_max_band"] == 0
    assert fast["bw_max"] > low["bw_max"]


def test_code_choice_follows_the_gain():
    weak = tables.choose_codes([sample_table(0.7)])
    strong = tables.choose_codes([sample_table(1.4)])
    assert all(a >= b for a, b in zip(weak, strong))
    assert sum(weak) > sum(strong) + 16
    table = sample_table()
    codes = tables.choose_codes([table])
    for band in (0, 15):
        spread = []
        for code in range(8):
            figures = tables.loop_figures(table, [code] * 16)
            unity, margin = figures["unity"][band], figures["margin"][band]
            holds = margin.min() >= tables.MARGIN_MIN and 2e6 <= unity.min() and unity.max() <= 4e6
            spread.append(np.max(np.abs(np.log(unity / tables.DESIGN_HZ))) + (0 if holds else 1e3))
        assert codes[band] == int(np.argmin(spread))


def test_code_choice_keeps_the_margin(monkeypatch):
    table = sample_table()
    free = tables.choose_codes([table])
    figures = tables.loop_figures(table, free)
    floor = float(figures["margin"][0].min())

    # a margin floor just above band 0's at its chosen code moves that band off it
    monkeypatch.setattr(tables, "MARGIN_MIN", floor + 0.01)
    held = tables.choose_codes([table])
    assert held[0] != free[0]
    moved = tables.loop_figures(table, held)
    assert moved["margin"][0].min() >= floor + 0.01 or all(
        tables.loop_figures(table, [code] * 16)["margin"][0].min() < floor + 0.01 for code in range(8))


def test_code_choice_needs_a_table():
    with pytest.raises(TableError):
        tables.choose_codes([])


def test_load_that_follows_vctrl():
    table = tables.parse_table(KNOWN)
    flat = tables.loop_figures(table, [3] * 16)
    same = tables.loop_figures(table, [3] * 16, loads=[(0.5, 520, 3.1e-12), (1.3, 520, 3.1e-12)])
    assert same["pm_min"] == pytest.approx(flat["pm_min"], abs=1e-9)
    heavy = tables.loop_figures(table, [3] * 16, loads=[(0.5, 520, 4e-12), (1.3, 520, 3.1e-12)])
    assert heavy["pm_min"] < flat["pm_min"] - 1
    assert heavy["pm_vctrl"] == pytest.approx(0.5)
    with pytest.raises(TableError):
        tables.loop_figures(table, [3] * 16, loads=[(1.3, 520, 3.1e-12), (0.5, 520, 3.1e-12)])
    with pytest.raises(TableError):
        tables.loop_figures(table, [3] * 16, loads=[(0.5, 520, -3.1e-12), (1.3, 520, 3.1e-12)])
