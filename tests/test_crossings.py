# ----------------------------------------------------------------------------
# test_crossings.py  Crossing runner figures, judging and records
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from kisora import crossings
from kisora.crossings import Bench, Case, CrossingError

CASES = Path(__file__).parent / "cases"
SWING = {"name": "swing", "figure": "cmlbuf.swing_vppd", "min": 0.6, "unit": "Vppd"}
GAIN  = {"name": "gain", "figure": "startup.loop_gain", "min": 3}
LEAST = {"name": "edge", "figure": "trim.edge_distance", "min": -1, "max": 1}


def figures():
    return crossings.parse_figures((CASES / "crossings_figures.txt").read_text())


# ---- parsing -----------------------------------------------------------------

def test_printed_figures_are_read_by_lower_case_name():
    found = figures()
    assert found["swing_vppd"] == ["0.5813"]
    assert found["power_mw"] == ["7.25"]
    assert found["loop_gain"] == ["3.4", "2.8", "3.1"]


def test_lines_without_a_figure_are_left_out():
    found = figures()
    assert "written" not in found
    assert "code" not in found
    assert "trimmed" not in found


def test_numbers_and_garbled_words():
    assert crossings.number("-1.5e-3") == pytest.approx(-1.5e-3)
    assert crossings.number("1.2.3") is None
    assert crossings.number("nan") is None
    assert crossings.number("") is None


# ---- judging -----------------------------------------------------------------

def test_a_floor_is_met_and_missed():
    assert crossings.judge(SWING, {"swing_vppd": ["0.65"]})[:2] == (0.65, "met")
    assert crossings.judge(SWING, {"swing_vppd": ["0.5813"]})[:2] == (0.5813, "missed")


def test_a_ceiling_and_a_window():
    ceiling = {"name": "offset", "figure": "cpump.offset_mv", "max": 25}
    assert crossings.judge(ceiling, {"offset_mv": ["24"]})[1] == "met"
    assert crossings.judge(ceiling, {"offset_mv": ["26"]})[1] == "missed"
    assert crossings.judge(LEAST, {"edge_distance": ["-2"]})[1] == "missed"
    assert crossings.judge(LEAST, {"edge_distance": ["1"]})[1] == "met"
    assert crossings.judge(LEAST, {"edge_distance": ["2"]})[1] == "missed"


def test_the_worst_value_is_judged_in_either_order():
    assert crossings.judge(GAIN, figures())[:2] == (2.8, "missed")
    assert crossings.judge(GAIN, {"loop_gain": ["2.8", "3.4"]})[:2] == (2.8, "missed")
    assert crossings.judge(GAIN, {"loop_gain": ["3.4", "2.8"]})[:2] == (2.8, "missed")
    assert crossings.judge(LEAST, {"edge_distance": ["0", "-3", "2"]})[0] == -3
    assert crossings.judge(LEAST, {"edge_distance": ["2", "-3", "0"]})[0] == -3


def test_a_missing_or_garbled_figure_fails():
    missing = {"name": "power", "figure": "cmlbuf.ripple_mv", "max": 1}
    assert crossings.judge(missing, figures())[1] == "failed"
    garbled = {"name": "offset", "figure": "cpump.offset_mv", "max": 25}
    value, status, note = crossings.judge(garbled, figures())
    assert (value, status) == ("", "failed")
    assert "1.2.3" in note


def test_a_failed_run_fails_its_rows_whatever_it_printed():
    value, status, note = crossings.judge(SWING, {"swing_vppd": ["0.9"]}, "bench exited with 1")
    assert (value, status, note) == ("", "failed", "bench exited with 1")


def test_a_typical_row_is_printed_and_not_judged():
    power = {"name": "power", "figure": "cmlbuf.power_mw", "max": 10, "corners": ["tt"]}
    assert crossings.judge(power, {"power_mw": ["12"]})[:2] == (12, "typical only")
    start = {"name": "start", "figure": "startup.loop_gain", "min": 3, "corners": ["slow"]}
    assert crossings.judge(start, {"loop_gain": ["2"]})[1] == "missed"


def test_limit_text():
    assert crossings.limit_text(SWING) == ">= 0.6 Vppd"
    assert crossings.limit_text(LEAST) == "-1 to 1"
    assert crossings.limit_text({"max": 25, "unit": "mV"}) == "<= 25 mV"


# ---- configuration -----------------------------------------------------------

def test_included_rows_and_benches_are_merged():
    config = crossings.read_config(CASES / "crossings_config.toml", root=CASES.parent.parent)
    assert [row["name"] for row in crossings.rows_of(config, "cmlbuf")] == ["swing", "power"]
    assert [row["name"] for row in crossings.rows_of(config, "startup")] == ["gain"]
    assert crossings.bench_entry(config, "cmlbuf")["minutes"] == 3
    with pytest.raises(CrossingError):
        crossings.bench_entry(config, "startup")


def test_extracted_cells_come_first(tmp_path):
    (tmp_path / "caps.spice").write_text(".subckt caps a b\n.ends\n")
    (tmp_path / "core.spice").write_text(".subckt core a b\n.ends\n")
    config = {"bench": [{"name": "vco", "command": "true", "cell": ["core", "caps"]}],
              "library": {"schematic": str(tmp_path / "{cell}.spice")},
              "cell": [{"name": "caps", "extracted": str(tmp_path / "caps.spice")}]}
    text = crossings.netlist(config, "vco")
    assert text.index(".subckt caps") < text.index(".subckt core")
    config["cell"][0]["extracted"] = str(tmp_path / "absent.spice")
    with pytest.raises(CrossingError):
        crossings.netlist(config, "vco")


def test_library_cells_under_a_cell_come_once_and_first(tmp_path):
    (tmp_path / "dff.spice").write_text(".subckt dff clk d q vdd vss\n.ends\n")
    (tmp_path / "counter.spice").write_text(
        ".subckt counter clk q0 q1 vdd vss\nxbit0 clk d0 q0 vdd vss dff\nxbit1 q0 d1\n+ q1 vdd vss dff\n"
        "xr a b vss sky130_fd_pr__res_high_po W=1 L=2\n.ends\n")
    (tmp_path / "mux.spice").write_text(".subckt mux a b vdd vss\nxt a b q vdd vss dff m=1\n.ends\n")
    config = {"bench": [{"name": "ref", "command": "true", "cell": ["counter", "mux"]}],
              "library": {"schematic": str(tmp_path / "{cell}.spice"), "cells": ["counter", "mux", "dff"]}}
    assert crossings.instances((tmp_path / "counter.spice").read_text(), ["dff", "counter"]) == ["dff"]
    text = crossings.netlist(config, "ref")
    assert text.count(".subckt dff") == 1
    assert text.index(".subckt dff") < text.index(".subckt counter") < text.index(".subckt mux")


# ---- corner header -----------------------------------------------------------

needs_pdk = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


@needs_pdk
def test_slow_transistors_with_low_passives():
    text = crossings.header(Case("slow_passive", "ss", 1.71, 125, "low"), "klu")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert "res_nom" not in text and "typical" not in text and "ff.spice" not in text
    assert ".param MC_MM_SWITCH=0" in text
    assert text.rstrip().endswith(".option seed=1 klu\n.temp 125\n.param vdd=1.71")


@needs_pdk
def test_a_sample_draws_mismatch_with_its_seed():
    text = crossings.header(Case("fast_passive", "ff", 1.89, -40, "high"), seed=1)
    assert ".param MC_MM_SWITCH=1" in text
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high" in text
    assert ".option seed=1\n.temp -40\n.param vdd=1.89" in text


@needs_pdk
def test_typical_passives_stay_as_the_kit_pairs_them():
    text = crossings.header(Case("typical_hot_high", "tt", 1.89, 125, "typical"))
    assert "parameters_fet_tt.spice" in text
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "res_low" not in text and "res_high" not in text
    assert text.rstrip().endswith(".temp 125\n.param vdd=1.89")


@needs_pdk
def test_an_unknown_process_fails():
    with pytest.raises(CrossingError):
        crossings.header(Case("nokit", "xx", 1.8, 27, "low"))


@needs_pdk
def test_a_crashing_bench_fails_its_rows(tmp_path):
    config = {"bench": [{"name": "fake", "command": "echo 'level_v = 0.9'; exit 3", "minutes": 1}],
              "spec": [{"name": "level", "figure": "fake.level_v", "min": 0.5}]}
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text(crossings.spice_init(config))
    case = Case("slow_cold", "ss", 1.71, -40, "high")
    records = crossings.run_bench(config, case, Bench("fake", "fake", None, "case", True), tmp_path, "0000000")
    assert records[0][:4] == ["run", "slow_cold", "fake", "bench exited with 3"]
    assert records[1][7:9] == ["failed", "bench exited with 3"]
    assert records[2] == ["figure", "slow_cold", "fake", "level_v", "0.9"]


@needs_pdk
def test_a_bench_sees_the_case(tmp_path):
    command = "echo \"vdd_v = $SIGNOFF_VDD\"; echo \"temp_c = $SIGNOFF_TEMP\"; grep -c res_high $SIGNOFF_HEADER"
    config = {"bench": [{"name": "fake", "command": command, "minutes": 1}],
              "spec": [{"name": "hot", "figure": "fake.temp_c", "max": 0}]}
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text(crossings.spice_init(config))
    case = Case("fast_passive", "ff", 1.89, -40, "high")
    records = crossings.run_bench(config, case, Bench("fake", "fake", None, "case", True), tmp_path, "0000000")
    assert records[0][3] == "done"
    assert records[1][5:8] == ["-40", "<= 0", "met"]
    assert ["figure", "fast_passive", "fake", "vdd_v", "1.89"] in records


# ---- results file and tables -------------------------------------------------

def test_results_are_read_back_and_a_garbled_record_fails(tmp_path):
    records = crossings.read_results(CASES / "crossings_results.txt")
    assert len(records) == 6
    path = tmp_path / "results.txt"
    crossings.write_results(path, records)
    assert sorted(crossings.read_results(path)) == sorted(records)
    with pytest.raises(CrossingError):
        crossings.read_results(CASES / "crossings_results_garbled.txt")


def test_a_rerun_replaces_its_records_only():
    old = crossings.read_results(CASES / "crossings_results.txt")
    new = [["run", "slow_cold", "cmlbuf", "done", "1.1", "0000001", "2000-01-01 00:00", "slow_cold"]]
    merged = crossings.merge(old, new)
    assert [record for record in merged if record[1] == "slow_cold"] == new
    assert len([record for record in merged if record[1] == "fast_hot_low"]) == 2


def test_tables_show_each_result():
    text = crossings.tables_text(crossings.read_results(CASES / "crossings_results.txt"), "4.1")
    assert "4.1 Runs" in text
    assert "4.2 ss, 1.71 V, -40 C, res and cap high" in text
    assert "4.3 ff, 1.71 V, 125 C, res and cap low" in text
    lines = text.splitlines()
    assert any("cmlbuf_swing" in line and "0.5813" in line and line.rstrip().endswith("missed") for line in lines)
    assert any("cmlbuf_swing" in line and "failed (bench exited with 1)" in line for line in lines)
    assert any(line.startswith("cmlbuf") and "failed" in line for line in lines)


def test_unknown_blocks_and_benches_fail():
    assert [bench.name for bench in crossings.chosen_benches(["cmlbuf"], [])] == ["cmlbuf"]
    assert "vco" not in [bench.name for bench in crossings.chosen_benches([], [])]
    with pytest.raises(CrossingError):
        crossings.chosen_benches(["nothing"], [])
    with pytest.raises(CrossingError):
        crossings.chosen_benches([], ["nothing"])
