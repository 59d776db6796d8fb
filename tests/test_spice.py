# ----------------------------------------------------------------------------
# test_spice.py  ngspice log check and batch runs
# ----------------------------------------------------------------------------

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


def test_run_fails_on_an_undefined_parameter(tmp_path, capsys):
    with pytest.raises(spice.SimulationError, match="Undefined parameter"):
        spice.run(DIVIDER.format(value="{missing}"), tmp_path, "divider", minutes=1)
    assert "failed" in capsys.readouterr().err
