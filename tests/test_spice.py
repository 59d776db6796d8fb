# ----------------------------------------------------------------------------
# test_spice.py  ngspice log check and batch runs
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from kisora import spice

CLEAN = """
Note: No compatibility mode selected!

Circuit: Kisora pump current

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 6021
Total analysis time (seconds) = 4.21
Note: Simulation executed from .control section
"""

# ---- log texts ----------------------------------------------------------------
# Each as ngspice-45 prints it, with the run's other lines around it.
FATAL = {
    "undefined parameter": "Netlist line no. 2:\nUndefined parameter [foo]\nNetlist line no. 2:\n"
                           "Cannot compute substitute\n",
    "fatal exit":          "ERROR: fatal error in ngspice, exit(1)\n",
    "line ignored":        "Warning: 'r2 a' is not a valid resistor instance line, ignored!\n",
    "aborted":             "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: "
                           "trouble with node \"b\"\n\ntran simulation(s) aborted\n",
    "aborted alone":       "tran simulation(s) aborted\n",
    "interrupted":         "    Simulation interrupted due to error!\n",
    "too few parameters":  "Too few parameters for subcircuit type \"sub\" (instance: xx1)\n",
    "error on line":       "Error on line 4 or its substitute:\n  .bogus card here\n",
    "singular":            "Warning: singular matrix:  check nodes xcore.vctrl and xcore.vctrl\n",
    "model":               "Error: could not find a valid modelname\n",
    "subckt":              "Error: unknown subckt: xpump up upb dn dnb cp\n",
    "vector":              "Error: no such vector v(fdiv)\n",
    "ic node":             "Warning : IC on non-existent node - xdog.w0_s1, ignored\n"
                           "   Please check line .ic v(xdog.w0_s1)=0\n",
}


@pytest.mark.parametrize("case", sorted(FATAL))
def test_fatal_message_is_caught(case):
    text = CLEAN + FATAL[case]
    assert spice.fatal_lines(text)
    with pytest.raises(spice.SimulationError):
        spice.check_log(text, "case")


def test_clean_log_passes():
    assert spice.fatal_lines(CLEAN) == []
    spice.check_log(CLEAN, "clean")


def test_non_zero_exit_fails_with_a_clean_log():
    with pytest.raises(spice.SimulationError, match="failed \\(1\\)"):
        spice.check_log(CLEAN, "clean", returncode=1)


def test_a_paused_run_is_not_a_failure():
    text = CLEAN + "doAnalyses: pause requested\ntran simulation interrupted\n"
    assert spice.fatal_lines(text) == []


def test_figure_names_are_not_messages():
    text = CLEAN + "static_error_ps = -12.5\nline_count = 3\nignored_edges = 0\n"
    assert spice.fatal_lines(text) == []


# ---- batch runs ---------------------------------------------------------------

DIVIDER = """Kisora spice test divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 {value}
.control
set num_threads=1
op
let middle = v(b)
print middle
quit
.endc
.end
"""


def test_run_returns_the_log_and_reports_cpu(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    text = spice.run(DIVIDER.format(value="3k"), tmp_path, "divider", minutes=1)
    assert spice.measures(text)["middle"] == pytest.approx(0.75)
    assert (tmp_path / "divider.log").read_text() == text
    progress = capsys.readouterr().err.strip().splitlines()
    assert len(progress) == 1
    assert progress[0].startswith("ngspice divider (tt): done,")
    assert progress[0].endswith("s CPU")


def test_cpu_limit_stops_a_busy_run_and_spares_an_idle_one():
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    try:
        assert spice.reap_cpu(busy, 0.5) is None
        assert spice.cpu_seconds(busy.pid) > 0.5
    finally:
        busy.kill()
        spice.reap(busy, float("inf"))
    idle = subprocess.Popen(["sleep", "1.5"])
    code, cpu = spice.reap_cpu(idle, 0.5)
    assert code == 0 and cpu < 0.5


def test_run_fails_on_an_undefined_parameter(tmp_path, capsys):
    with pytest.raises(spice.SimulationError, match="Undefined parameter"):
        spice.run(DIVIDER.format(value="{missing}"), tmp_path, "divider", minutes=1)
    assert "failed" in capsys.readouterr().err


# ---- lost operating point -----------------------------------------------------

LOST = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

KLU_LOG = CLEAN.replace("Using SPARSE 1.3 as Direct Linear Solver", "Using KLU as Direct Linear Solver")


def test_lost_point_is_seen_only_past_source_stepping():
    assert spice.lost_point(KLU_LOG + LOST)
    assert not spice.lost_point(KLU_LOG)
    recovered = "Note: Starting source stepping\nNote: Source stepping completed\n"
    assert not spice.lost_point(KLU_LOG + recovered)


def test_sparse_is_chosen_ahead_of_the_analyses():
    deck = DIVIDER.format(value="3k")
    lines = spice.on_sparse(deck).splitlines()
    assert lines[lines.index(".control") + 1] == "option sparse"
    assert [line for line in lines if line != "option sparse"] == deck.splitlines()


def test_a_deck_without_control_cannot_choose_sparse():
    with pytest.raises(spice.SimulationError, match="no .control"):
        spice.on_sparse("Kisora title\nr1 a 0 1k\n.end\n")


def fake_batch(logs, decks):
    def batch(deck, folder, name, minutes, where):
        decks.append(deck)
        text = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(text)
        return text
    return batch


def test_a_point_lost_on_klu_is_repeated_on_sparse(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "_batch", fake_batch([KLU_LOG + LOST, CLEAN], decks))
    text = spice.run(DIVIDER.format(value="3k"), tmp_path, "divider")
    assert text == CLEAN
    assert len(decks) == 2
    assert "option sparse" not in decks[0] and "option sparse" in decks[1]
    assert (tmp_path / "divider_klu.log").read_text() == KLU_LOG + LOST


def test_a_point_lost_on_sparse_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "_batch", fake_batch([CLEAN + LOST], decks))
    with pytest.raises(spice.SimulationError, match="source stepping"):
        spice.run(DIVIDER.format(value="3k"), tmp_path, "divider")
    assert len(decks) == 1


def test_a_point_lost_twice_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "_batch", fake_batch([KLU_LOG + LOST, CLEAN + LOST], decks))
    with pytest.raises(spice.SimulationError, match="source stepping"):
        spice.run(DIVIDER.format(value="3k"), tmp_path, "divider")
    assert len(decks) == 2


# ---- restated corner ----------------------------------------------------------

HEADER = "* fast\n.include models.spice\n.option seed=1\n.temp -40\n.param vdd=1.89\n"


def test_restate_replaces_temperature_and_supply():
    text = spice.restate(HEADER, 125, 1.71)
    assert ".temp 125\n" in text and ".param vdd=1.71\n" in text
    assert "-40" not in text and "1.89" not in text
    assert ".include models.spice" in text


def test_restate_fails_on_a_header_without_a_supply():
    with pytest.raises(spice.SimulationError):
        spice.restate(HEADER.replace(".param vdd=1.89\n", ""), 125, 1.89)


def test_restate_fails_on_two_temperatures():
    with pytest.raises(spice.SimulationError):
        spice.restate(HEADER + ".temp 27\n", 125, 1.89)
