# ----------------------------------------------------------------------------
# test_logic.py  Logic bench wrapper, table and pump code readers
# ----------------------------------------------------------------------------

import pytest

from kisora import logic
from kisora.logic import LogicError

VCTRL = [0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4]


def band_row(band):
    """A band 1.2 % below the one above, tuning 3 % over the window."""
    centre = 4.34e9 * 0.988 ** band
    return [centre * (1 + 0.03 * (v - 0.9)) for v in VCTRL]


def table_text(drop=None, extra=""):
    lines = ["# test table", "corner tt", "tail_trim 10", "tail_trip 9", "push_per_code -4.0e-3",
             "vctrl " + " ".join(f"{v:g}" for v in VCTRL)]
    lines += [f"band {b} " + " ".join(f"{f:.6e}" for f in band_row(b)) for b in range(16)]
    lines += [f"icp {c} {135e-6 * (c + 5):.4e}  # code {c}" for c in range(8)]
    lines += ["r1 5100", "c1 46e-12", "c2 0.3e-12", "load_r 500", "load_c 2.9e-12", "pfd_delay 320e-12"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


@pytest.fixture
def table_file(tmp_path):
    path = tmp_path / "vco_table_tt.txt"
    path.write_text(table_text())
    return path


# ---- table reader ---------------------------------------------------------------

def test_table_values(table_file):
    table = logic.read_table(table_file)
    assert table["corner"] == "tt"
    assert table["tail_trim"] == 10 and table["tail_trip"] == 9
    assert table["push_per_code"] == pytest.approx(-4.0e-3)
    assert table["icp"][0] == pytest.approx(0.675e-3) and table["icp"][7] == pytest.approx(1.62e-3)
    assert table["band"][15][4] == pytest.approx(4.34e9 * 0.988 ** 15, rel=1e-6)
    assert table["load_c"] == pytest.approx(2.9e-12)


def test_frequency_interpolates_and_holds_at_the_ends(table_file):
    table = logic.read_table(table_file)
    centre = 4.34e9
    assert logic.frequency(table, 0, 0.9) == pytest.approx(centre, rel=1e-6)
    assert logic.frequency(table, 0, 0.95) == pytest.approx(centre * 1.0015, rel=1e-6)
    assert logic.frequency(table, 0, 1.8) == pytest.approx(centre * 1.015, rel=1e-6)
    assert logic.frequency(table, 0, 0.0) == pytest.approx(centre * 0.985, rel=1e-6)
    assert logic.frequency(table, 1, 0.9) < logic.frequency(table, 0, 0.9)


@pytest.mark.parametrize("drop, extra", [
    ("r1", ""),
    ("band 7", ""),
    ("icp 3", ""),
    ("vctrl", ""),
    (None, "c1 46e-12\n"),
    (None, "band 3 4e9\n"),
    (None, "gain 3\n"),
    (None, "band 16 " + " ".join(["4e9"] * 9) + "\n"),
    (None, "icp 2 1e-3\n"),
])
def test_garbled_table_fails(tmp_path, drop, extra):
    path = tmp_path / "bad.txt"
    path.write_text(table_text(drop, extra))
    with pytest.raises(LogicError):
        logic.read_table(path)


def test_table_with_text_for_a_number_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(table_text().replace("c2 0.3e-12", "c2 0.3pF"))
    with pytest.raises(LogicError):
        logic.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_table(tmp_path / "none.txt")


# ---- pump codes -----------------------------------------------------------------

def test_committed_pump_codes_cover_every_band():
    codes = logic.read_pump_codes(logic.ROOT / "rtl" / "pump_codes.svh")
    assert len(codes) == 16 and all(0 <= code <= 7 for code in codes)
    assert codes[15] >= codes[0], "Kvco falls with the band code, so the pump code must not"


def test_pump_codes_known_answer(tmp_path):
    path = tmp_path / "codes.svh"
    lines = [f"    4'd{b}: pump_code = 3'd{b % 8};" for b in range(16)]
    path.write_text("function automatic logic [2:0] pump_code(input logic [3:0] band);\n"
                    "  case (band)\n" + "\n".join(lines) + "\n  endcase\nendfunction\n")
    assert logic.read_pump_codes(path) == [b % 8 for b in range(16)]
    path.write_text(path.read_text().replace("    4'd9: pump_code = 3'd1;\n", ""))
    with pytest.raises(LogicError):
        logic.read_pump_codes(path)


# ---- vvp output -----------------------------------------------------------------

GOOD = """INFO case demo (lock) table x corner tt
PASS demo lock time: lock at 23.410 us
LOCK demo 23.4100
FAIL demo band choice: band 7 misses by 3.0 counts
UNKNOWN demo 2
DONE demo checks 2 failures 1
tb/pll_tb.sv:374: $finish called at 26611000000 (1fs)
"""


def test_parse_known_run():
    result = logic.parse_run(GOOD, "demo")
    assert result["failures"] == 1 and len(result["checks"]) == 2
    assert result["lock_us"] == [23.41]
    assert result["unknown"] == 2
    assert result["checks"][1] == (False, "band choice", "band 7 misses by 3.0 counts")


@pytest.mark.parametrize("text", [
    GOOD.replace("DONE demo checks 2 failures 1\n", ""),
    GOOD.replace("UNKNOWN demo 2\n", ""),
    GOOD.replace("failures 1", "failures 0"),
    GOOD.replace("checks 2", "checks 3"),
    GOOD + "FATAL: loop_table.svh:12: bad band line\n",
    GOOD + "VCD warning: something\n",
    GOOD.replace("PASS demo", "PASS other"),
])
def test_parse_rejects_garbled_runs(text):
    with pytest.raises(LogicError):
        logic.parse_run(text, "demo")


def test_case_list_names_are_unique_and_cover_each_corner(table_file):
    tables = {corner: table_file for corner in logic.CORNERS}
    runs = logic.cases(tables)
    labels = [run[0] for run in runs]
    assert len(labels) == len(set(labels))
    for corner in logic.CORNERS:
        assert f"lock_{corner}_125" in labels and f"lock_{corner}_122p88" in labels
    assert {"out_of_range_high", "lost_a_high", "lost_b_low", "reset"} <= set(labels)
    assert {"tail_override", "tail_override_late", "tail_lag"} <= set(labels)


# ---- supply of the table's corner ------------------------------------------------

LIMITS = """
[[corner]]
name = "tt"
vdd  = 1.8

[[corner]]
name = "slow"
vdd  = 1.71
"""


def test_corner_supply_known_answer(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    table = tmp_path / "vco_table_slow.txt"
    table.write_text(table_text().replace("corner tt", "corner slow"))
    assert logic.corner_supply(table, limits) == pytest.approx(1.71)
    table.write_text(table_text())
    assert logic.corner_supply(table, limits) == pytest.approx(1.8)


def test_committed_tables_get_their_corner_supply():
    for corner, vdd in (("tt", 1.8), ("slow", 1.71), ("fast", 1.89)):
        table = logic.ROOT / "tests" / "cases" / f"vco_table_{corner}.txt"
        assert logic.supply_option(table) == f"+vdd={vdd:g}"


@pytest.mark.parametrize("text", [
    LIMITS.replace('name = "tt"', 'name = "fast"'),
    LIMITS + '\n[[corner]]\nname = "tt"\nvdd  = 1.9\n',
    LIMITS.replace("vdd  = 1.8", 'vdd  = "1.8"'),
    LIMITS.replace("vdd  = 1.8", "vdd  = 18"),
    LIMITS.replace("[[corner]]", "[[corner]", 1),
])
def test_garbled_corner_supply_fails(tmp_path, table_file, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(LogicError):
        logic.corner_supply(table_file, limits)


def test_missing_limits_fail(tmp_path, table_file):
    with pytest.raises(LogicError):
        logic.corner_supply(table_file, tmp_path / "none.toml")


# ---- Icarus runs ----------------------------------------------------------------

def test_lock_time_from_reset_to_lock(table_file, tmp_path):
    fast = logic.lock_time(table_file, 125.0e6, tmp_path / "a")
    slow = logic.lock_time(table_file, 122.88e6, tmp_path / "b")
    assert 20e-6 < fast < 30e-6
    # the sequence is counted in logic cycles, so a slower reference locks later
    assert slow > fast
    assert slow / fast == pytest.approx(125.0 / 122.88, abs=0.01)


def test_garbled_table_stops_the_run(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(table_text().replace("load_r 500", "load_r 500 600"))
    vvp = logic.compile_bench(tmp_path / "run")
    with pytest.raises(LogicError):
        logic.run_case(vvp, tmp_path / "run", "bad", "lock", path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(LogicError):
        logic.compile_bench(tmp_path)


def test_model_lock_time_takes_the_run_supply_at_every_phase(tmp_path, monkeypatch):
    """The model bench's lock runs need no corner of the limits file, and run each phase."""
    from pathlib import Path

    from kisora.benches import model
    table = tmp_path / "vco_table_slow_cold.txt"
    table.write_text(table_text().replace("corner tt", "corner slow_cold"))
    pump = Path(logic.ROOT) / "tests" / "cases" / "pump_table_tt.txt"
    monkeypatch.setattr(model, "REFERENCES", (125.0e6,))
    monkeypatch.setattr(model, "LOCK_PHASES", (0.0, 0.5))
    with pytest.raises(LogicError):
        logic.supply_option(table)
    worst = model.lock_time(table, pump, tmp_path, 1.71)
    assert list(worst) == [125.0e6]
    assert 20e-6 < worst[125.0e6] < 30e-6
    logs = sorted(path.name for path in (tmp_path / "lock").glob("lock_*.log"))
    assert logs == ["lock_12500_p00.log", "lock_12500_p50.log"]
