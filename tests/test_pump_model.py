# ----------------------------------------------------------------------------
# test_pump_model.py  Logic bench pump model on a measured pump table
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from kisora import tables
from kisora.spice import ROOT

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")

LEVELS = np.linspace(0.0, 1.8, 73)
ICP = 1.4e-3


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump_model")
    target = folder / "pump_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), f"-I{ROOT / 'tb/models'}",
                    str(ROOT / "tests/cases/pump_model_tb.sv"), str(ROOT / "tb/models/pump_model.sv")],
                   check=True, capture_output=True, text=True)
    return folder, target


def run(bench, pump_text=None):
    folder, target = bench
    options = [f"+table={ROOT / 'tests/cases/vco_table_tt.txt'}"]
    if pump_text is not None:
        (folder / "pump.txt").write_text(pump_text)
        options.append(f"+pump_table={folder / 'pump.txt'}")
    done = subprocess.run(["vvp", "-n", str(target), *options], capture_output=True, text=True, cwd=folder)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("UP", "DN", "IDLE"):
            found[(words[0], float(words[1]))] = float(words[2])
    return done.returncode, found, done.stdout + done.stderr


def cut_table():
    """Code 3 gives ICP each way, its up current cut to zero from 1.4 V to 1.6 V, dn from 0.3 V to 0.1 V."""
    up = np.zeros((8, LEVELS.size))
    down = np.zeros((8, LEVELS.size))
    for code in range(8):
        scale = ICP * (code + 1) / 4
        up[code] = scale * np.clip((1.6 - LEVELS) / 0.2, 0, 1)
        down[code] = -scale * np.clip((LEVELS - 0.1) / 0.2, 0, 1)
    return {"corner": "tt", "vctrl": LEVELS, "up": up, "down": down}


def test_without_a_pump_table_the_model_keeps_table_icp(bench):
    icp = tables.read_table(ROOT / "tests/cases/vco_table_tt.txt")["icp"][3]
    code, found, text = run(bench)
    assert code == 0, text
    for level in (0.2, 0.9, 1.5, 1.7):
        assert found[("UP", level)] == pytest.approx(icp, rel=1e-5)
        assert found[("DN", level)] == pytest.approx(-icp, rel=1e-5)
        assert found[("IDLE", level)] == 0.0


def test_pump_table_gives_the_known_current_at_each_vctrl(bench):
    code, found, text = run(bench, tables.format_pump_table(cut_table()))
    assert code == 0, text
    expected = {0.2: (ICP, -ICP / 2), 0.9: (ICP, -ICP), 1.5: (ICP / 2, -ICP), 1.7: (0.0, -ICP)}
    for level, (up, down) in expected.items():
        assert found[("UP", level)] == pytest.approx(up, rel=1e-4, abs=1e-12)
        assert found[("DN", level)] == pytest.approx(down, rel=1e-4, abs=1e-12)


@pytest.mark.parametrize("edit", ["missing", "unsorted", "short"])
def test_bad_pump_table_stops_the_run(bench, edit):
    lines = tables.format_pump_table(cut_table()).splitlines()
    points = [k for k, line in enumerate(lines) if line.startswith("point")]
    if edit == "unsorted":
        lines[points[10]], lines[points[11]] = lines[points[11]], lines[points[10]]
    elif edit == "short":
        lines[points[5]] = " ".join(lines[points[5]].split()[:-1])
    if edit == "missing":
        folder, target = bench
        done = subprocess.run(["vvp", "-n", str(target), f"+table={ROOT / 'tests/cases/vco_table_tt.txt'}",
                               f"+pump_table={folder / 'nothing.txt'}"], capture_output=True, text=True)
        assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
        assert not any(line.startswith("UP") for line in done.stdout.splitlines())
        return
    code, found, text = run(bench, "\n".join(lines) + "\n")
    assert not found
    assert code != 0 or "FATAL" in text
