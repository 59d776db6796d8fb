# ----------------------------------------------------------------------------
# test_flow.py  Flow report reader and figures
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from kisora.benches import flow
from kisora.benches.flow import FlowError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def report_text():
    return (CASES / "flow_report.txt").read_text()


# ---- normal report ---------------------------------------------------------------

def test_sections(report_text):
    sections = flow.parse_report(report_text)
    assert sections["timing slow"]["setup_slack_ns"] == pytest.approx(4.217)
    assert sections["design"]["cells"] == 901


def test_figures(report_text):
    figures = flow.figures(flow.parse_report(report_text))
    assert figures == {"violations": 1,
                       "setup_slack_ns": pytest.approx(4.217),
                       "hold_slack_ns": pytest.approx(0.0651)}


def test_negative_slack_is_kept(report_text):
    text = report_text.replace("hold_slack_ns 0.1834", "hold_slack_ns -0.0200")
    assert flow.figures(flow.parse_report(text))["hold_slack_ns"] == pytest.approx(-0.02)


# ---- faulty reports --------------------------------------------------------------

def test_missing_key_raises():
    with pytest.raises(FlowError, match="'timing fast' lacks hold_slack_ns"):
        flow.parse_report((CASES / "flow_report_no_fast_hold.txt").read_text())


@pytest.mark.parametrize("section", ["== drc", "== antenna", "== timing slow", "== design"])
def test_missing_section_raises(report_text, section):
    lines = report_text.splitlines()
    start = lines.index(section)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("== ")), len(lines))
    with pytest.raises(FlowError, match="no section"):
        flow.parse_report("\n".join(lines[:start] + lines[end:]))


@pytest.mark.parametrize("change, message", [
    (("violations 0", "violations none"), "not a number"),
    (("violations 0", "violations 0 nets"), "unexpected line"),
    (("== drc", "== lvs"), "unknown section"),
    (("== design", "== drc"), "repeated"),
    (("setup_slack_ns 4.2170", "setup_slack_ns 4.2170\nsetup_slack_ns 4.0"), "repeated"),
])
def test_malformed_report_raises(report_text, change, message):
    with pytest.raises(FlowError, match=message):
        flow.parse_report(report_text.replace(*change, 1))


def test_text_before_sections_raises(report_text):
    with pytest.raises(FlowError, match="before any section"):
        flow.parse_report("[INFO ANT-0002] Found 0 net violations.\n" + report_text)


def test_empty_report_raises():
    with pytest.raises(FlowError, match="no section"):
        flow.parse_report("")


def test_unconstrained_corner_raises(report_text):
    text = report_text.replace("setup_slack_ns 8.9012", "setup_slack_ns 1000000000000000019884624838656.0000")
    with pytest.raises(FlowError, match="no constrained path"):
        flow.figures(flow.parse_report(text))


def test_fractional_count_raises(report_text):
    with pytest.raises(FlowError, match="not a count"):
        flow.figures(flow.parse_report(report_text.replace("violations 1", "violations 0.5")))


# ---- flow environment ------------------------------------------------------------

def test_missing_tool_raises(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "yosys" else f"/bin/{tool}")
    with pytest.raises(FlowError, match="yosys is not on PATH"):
        flow.environment(tmp_path / "work")


def test_missing_flow_home_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.environment(tmp_path / "work")


def test_failed_step_raises(tmp_path):
    (tmp_path / "Makefile").write_text("synth:\n\t@echo no netlist\n\t@false\n")
    with pytest.raises(FlowError, match="step synth failed"):
        flow.make(tmp_path, dict(os.environ), tmp_path, "synth", tmp_path / "synth.log")


def test_missing_signoff_helpers_raise(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: str(tmp_path / "bin" / tool))
    with pytest.raises(FlowError, match="sdc.tcl is not beside the signoff command"):
        flow.environment(tmp_path / "work")
