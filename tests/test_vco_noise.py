# ----------------------------------------------------------------------------
# test_vco_noise.py  Tail-line weighting of the VCO noise bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kisora import phase_noise as pn
from kisora.benches import vco_noise as bench

POINTS = bench.BIAS_POINTS
TAIL   = "m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt"
FILTER = "r.xvco.xcore.xrf.r1"
PAIR   = "m.xvco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt"


def found(tail_hz, tail_volts):
    """Gain runs of a core at 4 GHz whose tail push moves it by tail_hz and the node by tail_volts."""
    nominal = {"freq": 4.0e9, "amplitude": 1.7, "tail": 0.30,
               "gatea1": 0.5, "gateb1": 0.5, "gatea2": 0.5, "gateb2": 0.5}
    runs = {"nominal": nominal}
    runs["gates1"] = {**nominal, "freq": 4.0e9 + 5.6e6, "gatea1": 0.55, "gateb1": 0.55}
    runs["gates2"] = {**nominal, "freq": 4.0e9 + 0.9e6, "gatea2": 0.55, "gateb2": 0.55}
    runs["tail"] = {**nominal, "freq": 4.0e9 + tail_hz, "tail": 0.30 + tail_volts}
    runs["supply"] = {**nominal, "freq": 4.0e9 - 8.8e6}
    return runs


def write_raw(path, columns):
    names = ["frequency", *columns]
    head = [f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    head += [f"\t{k}\t{name}\tnoise" for k, name in enumerate(names)]
    values = [bench.OFFSET, *columns.values()]
    path.write_text("\n".join(head + ["Values:", " 0\t" + "\n\t".join(f"{v:.12e}" for v in values)]) + "\n")


def held_runs(folder, tail_white, tail_flicker, filter_white):
    """Tail-node runs: the tail device, the filter resistor and a pair device at every bias point."""
    for k in range(POINTS):
        columns = {}
        for name, white, slow in ((TAIL, tail_white[k], tail_flicker[k]), (FILTER, filter_white, 0.0),
                                  (PAIR, 1e-9, 1e-9)):
            columns[f"onoise_{name}"] = np.sqrt(white ** 2 + slow ** 2)
            columns[f"onoise_{name}_1overf"] = slow
        write_raw(folder / f"tailline_{k}.raw", columns)


# ---- pushing from the gain runs ------------------------------------------------------

def test_tail_pushing_is_hz_per_ampere_of_the_push():
    # 100 uA drawn from the tail lowers 4 GHz by 5.5 MHz: -55 MHz/mA, and the node moves 6.9 mV
    gains = bench.frequency_gains(found(-5.5e6, 6.9e-3))
    assert bench.TAIL_PUSH == pytest.approx(100e-6, rel=1e-9, abs=0)
    assert gains["tail"] == pytest.approx(-5.5e10, rel=1e-9, abs=0)
    assert gains["tail_ohm"] == pytest.approx(-69.0, rel=1e-9, abs=0)
    assert gains["supply"] == pytest.approx(-440e6, rel=1e-9, abs=0)
    assert gains["gatea1"] == pytest.approx(5.6e6 / 0.1, rel=1e-9, abs=0)


# ---- tail-line weighting -------------------------------------------------------------

def test_known_current_through_known_pushing():
    # 10 pA/sqrt(Hz) through -55 MHz/mA: 0.55 Hz/sqrt(Hz), L = 0.55^2 / (2 x 1e12) at 1 MHz
    densities = {group: 0.0 for group in bench.TAIL_LINE}
    densities["tail"] = (10e-12) ** 2
    densities["filter"] = (1e-12) ** 2
    shares = bench.line_shares(-5.5e10, densities)
    assert pn.dbc(shares["tail"]) == pytest.approx(-128.203, abs=1e-3)
    assert pn.dbc(shares["filter"]) == pytest.approx(-148.203, abs=1e-3)
    assert shares["dac"] == 0.0


@pytest.mark.parametrize("pushing, density", [
    (-5.5e10 * 2, (10e-12) ** 2),        # pushing doubled
    (-5.5e10, 2 * (10e-12) ** 2),        # density doubled
    (-5.5e10 * 2 ** 0.5, (10e-12) ** 2), # L doubled
    (-55e6, (10e-12) ** 2),              # MHz/mA taken as Hz/A
    (-5.5e10 / 1e3, (10e-12) ** 2),      # MHz/A taken as MHz/mA
])
def test_wrong_unit_or_factor_of_two_misses(pushing, density):
    densities = {group: 0.0 for group in bench.TAIL_LINE}
    densities["tail"] = density
    value = pn.dbc(bench.line_shares(pushing, densities)["tail"])
    assert abs(value - (-128.203)) > 2.5


def test_held_node_currents_from_the_noise_runs(tmp_path):
    # white 30 pA at half the points and 50 pA at the rest, flicker 20 pA at every point,
    # and 5 pA of white from the filter; the pair is not in the tail line
    tail_white = np.where(np.arange(POINTS) % 2, 50e-12, 30e-12)
    held_runs(tmp_path, tail_white, np.full(POINTS, 20e-12), 5e-12)
    densities = bench.tail_line_densities(tmp_path)
    assert densities["tail"] == pytest.approx((30e-12 ** 2 + 50e-12 ** 2) / 2 + 20e-12 ** 2, rel=1e-6, abs=0)
    assert densities["filter"] == pytest.approx(25e-24, rel=1e-6, abs=0)
    assert densities["dac"] == 0.0

    # 45.8 pA/sqrt(Hz) through the tail bench's -55.1 MHz/mA at tt
    shares = bench.line_shares(-5.51e10, densities)
    expected = 10 * np.log10((5.51e10 * np.sqrt(densities["tail"])) ** 2 / (2 * 1e12))
    assert pn.dbc(shares["tail"]) == pytest.approx(expected, abs=1e-6)
    assert pn.dbc(shares["tail"]) == pytest.approx(-114.965, abs=0.01)


def test_flicker_varying_over_the_cycle_acts_through_its_mean_amplitude(tmp_path):
    flicker = np.where(np.arange(POINTS) < POINTS // 2, 40e-12, 0.0)
    held_runs(tmp_path, np.zeros(POINTS), flicker, 0.0)
    assert bench.tail_line_densities(tmp_path)["tail"] == pytest.approx((20e-12) ** 2, rel=1e-6, abs=0)


def test_degeneration_resistor_counts_with_the_tail(tmp_path):
    # 30 pA from the tail device and 40 pA from its source resistor: 50 pA in the tail group
    for k in range(POINTS):
        write_raw(tmp_path / f"tailline_{k}.raw", {
            f"onoise_{TAIL}": 30e-12, f"onoise_{TAIL}_1overf": 0.0,
            "onoise_r.xvco.xcore.xrt.rsky130_fd_pr__res_generic_po": 40e-12,
            "onoise_r.xvco.xcore.xrt.rsky130_fd_pr__res_generic_po_1overf": 0.0})
    assert bench.tail_line_densities(tmp_path)["tail"] == pytest.approx((50e-12) ** 2, rel=1e-9, abs=0)


def test_core_device_in_no_group_fails(tmp_path):
    for k in range(POINTS):
        write_raw(tmp_path / f"tailline_{k}.raw", {
            f"onoise_{TAIL}": 30e-12, f"onoise_{TAIL}_1overf": 0.0,
            "onoise_m.xvco.xcore.xmx.msky130_fd_pr__nfet_01v8": 5e-12,
            "onoise_m.xvco.xcore.xmx.msky130_fd_pr__nfet_01v8_1overf": 0.0})
    with pytest.raises(bench.BenchError, match="xmx"):
        bench.tail_line_densities(tmp_path)


def test_missing_runs_or_groups_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.tail_line_densities(tmp_path)
    with pytest.raises(bench.BenchError, match="dac"):
        bench.line_shares(-5.5e10, {"tail": 1e-22})
    for k in range(POINTS):
        write_raw(tmp_path / f"tailline_{k}.raw", {f"onoise_{PAIR}": 1e-9, f"onoise_{PAIR}_1overf": 0.0})
    with pytest.raises(bench.BenchError, match="no tail-line device"):
        bench.tail_line_densities(tmp_path)
