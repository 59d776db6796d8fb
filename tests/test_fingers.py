# ----------------------------------------------------------------------------
# test_fingers.py  Joining extracted transistor fingers
# ----------------------------------------------------------------------------

import pytest

from kisora import fingers

NETLIST = """* test cell
.subckt cell a b g vss vdd
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=5 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=3
+ ps=12 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15
X3 vdd a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.5
X4 vdd a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=6 ps=20 w=5 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [fingers.parse_device(line) for line in fingers.logical_lines(text)
            if fingers.parse_device(line)]


def test_fingers_of_one_device_joined():
    text, before, after = fingers.merge(NETLIST)
    assert (before, after) == (5, 3)
    switch = next(d for d in devices(text) if d["params"]["w"] == 20)
    assert switch["params"]["nf"] == 2
    assert {switch["d"], switch["s"]} == {"a", "b"}
    area = {switch["d"]: switch["params"]["ad"], switch["s"]: switch["params"]["as"]}
    assert area == {"a": 2 + 3, "b": 1 + 1}


def test_other_finger_width_kept_apart():
    text, _, _ = fingers.merge(NETLIST)
    narrow = [d for d in devices(text) if d["params"]["w"] == 5 and d["model"].endswith("nfet_01v8")]
    assert len(narrow) == 1 and narrow[0]["params"]["nf"] == 1


def test_varactor_areas_summed_over_both_sides():
    text, _, _ = fingers.merge(NETLIST)
    varactor = next(d for d in devices(text) if d["model"].endswith("pfet_01v8"))
    params = varactor["params"]
    assert (params["w"], params["nf"]) == (10, 2)
    assert params["ad"] + params["as"] == pytest.approx(1 + 1 + 6, abs=0)
    assert params["pd"] + params["ps"] == pytest.approx(4 + 4 + 20, abs=0)


def test_capacitors_and_ports_kept():
    text, _, _ = fingers.merge(NETLIST)
    assert ".subckt cell a b g vss vdd" in text
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "C0 a vss 1.5f" in text
    assert text.rstrip().endswith(".ends")


def test_netlist_without_transistors_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(".subckt cell a b\nC0 a b 1f\n.ends\n")


def test_unreadable_size_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=x l=0.15\n.ends\n")


def test_missing_input_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "not found" in capsys.readouterr().err
