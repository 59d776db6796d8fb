# ----------------------------------------------------------------------------
# test_jitter.py  Loop noise transfers and the jitter integrator
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from kisora import jitter
from kisora.benches import model
from kisora.jitter import JitterError
from kisora.measure import MeasureError

CARRIER = 4e9
LOW     = 10e3
HIGH    = 40e6

# ---- second-order loop -----------------------------------------------------------
ICP     = 1.4e-3
KVCO    = 120e6
R1      = 3.8e3
C1      = 100e-12
C2_NONE = 1e-20
RATIO   = 32


def second_order():
    return jitter.Loop(ICP, KVCO, R1, C1, C2_NONE, RATIO)


def second_order_formula(freq):
    """Closed loop of R1 in series with C1 alone: N (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * freq
    wn2 = ICP * KVCO / (RATIO * C1)
    damping = ICP * KVCO * R1 / RATIO
    low_pass = (damping * s + wn2) / (s ** 2 + damping * s + wn2)
    return RATIO * low_pass, 1 - low_pass


# ---- integrator on known spectra ---------------------------------------------------

def test_flat_spectrum():
    freq = jitter.offsets(LOW, HIGH)
    level = np.full(freq.size, -130.0)
    expected = np.sqrt(2 * 1e-13 * (HIGH - LOW)) / (2 * np.pi * CARRIER)
    assert jitter.rms_jitter_dbc(freq, level, CARRIER, LOW, HIGH) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared():
    freq = jitter.offsets(1e3, 100e6, per_decade=3)
    level = -110.0 - 20 * np.log10(freq / 1e6)
    area = 1e-11 * 1e12 * (1 / LOW - 1 / HIGH)
    expected = np.sqrt(2 * area) / (2 * np.pi * CARRIER)
    assert jitter.rms_jitter_dbc(freq, level, CARRIER, LOW, HIGH) == pytest.approx(expected, rel=1e-9)


def test_flat_spectrum_against_a_factor_of_two():
    freq = jitter.offsets(LOW, HIGH)
    power = np.full(freq.size, 1e-13)
    single = jitter.rms_jitter(freq, power, CARRIER)
    assert jitter.rms_jitter(freq, 2 * power, CARRIER) == pytest.approx(np.sqrt(2) * single, rel=1e-12)
    assert jitter.rms_jitter(freq, power, 2 * CARRIER) == pytest.approx(single / 2, rel=1e-12)


def test_band_edges_between_points():
    freq = np.array([1e3, 1e5, 1e8])
    power = np.array([1e-12, 1e-12, 1e-12])
    expected = 1e-12 * (HIGH - LOW)
    assert jitter.integral(freq, power, LOW, HIGH) == pytest.approx(expected, rel=1e-12)


def test_one_over_f_step():
    freq = np.array([1e4, 1e6])
    power = np.array([1e-10, 1e-12])
    assert jitter.integral(freq, power, 1e4, 1e6) == pytest.approx(1e-10 * 1e4 * np.log(100), rel=1e-12)


# ---- transfers ---------------------------------------------------------------------

def test_second_order_loop():
    freq = jitter.offsets(1e3, 1e9)
    loop_model = second_order()
    reference, vco = second_order_formula(freq)
    assert np.allclose(loop_model.reference(freq), reference, rtol=1e-6, atol=0)
    assert np.allclose(loop_model.vco(freq), vco, rtol=1e-6, atol=1e-12)


def test_reference_passes_n_inside_the_band():
    loop_model = jitter.Loop(ICP, KVCO, R1, C1, 0.5e-12, RATIO, load=(600.0, 3e-12), delay=4.3e-9)
    assert abs(loop_model.reference(np.array([1e3]))[0]) == pytest.approx(RATIO, rel=1e-3)
    assert abs(loop_model.reference(np.array([1e9]))[0]) < 0.1
    assert abs(loop_model.vco(np.array([1e3]))[0]) < 1e-3
    assert abs(loop_model.vco(np.array([1e9]))[0]) == pytest.approx(1, rel=1e-2)


def test_pump_current_against_reference_path():
    """A noise current i into vctrl acts as a detector phase of 2 pi i / Icp."""
    freq = jitter.offsets(1e4, 1e8)
    loop_model = jitter.Loop(ICP, KVCO, R1, C1, 0.5e-12, RATIO, load=(600.0, 3e-12), delay=4.3e-9)
    through_current = np.abs(loop_model.current(freq))
    through_reference = np.abs(loop_model.reference(freq)) * 2 * np.pi / ICP
    assert np.allclose(through_current, through_reference, rtol=1e-9)


def test_resistor_is_a_band_pass():
    freq = jitter.offsets(1e3, 1e9)
    gain = np.abs(second_order().resistor(freq))
    peak = np.argmax(gain)
    assert 0 < peak < freq.size - 1
    assert gain[0] < 0.05 * gain[peak] and gain[-1] < 0.05 * gain[peak]


def test_resistor_in_second_order_loop():
    """R1's noise voltage e reaches the output as 2 pi Kvco e / s times the VCO's high-pass."""
    freq = jitter.offsets(1e3, 1e9)
    _, vco = second_order_formula(freq)
    s = 2j * np.pi * freq
    expected = 2 * np.pi * KVCO / s * vco
    assert np.allclose(np.abs(second_order().resistor(freq)), np.abs(expected), rtol=1e-6)


def test_shaped_units():
    freq = np.array([1e5, 1e6])
    loop_model = second_order()
    current = jitter.shaped(loop_model, freq, "current", np.array([1e-22, 1e-22]))
    assert np.allclose(current, np.abs(loop_model.current(freq)) ** 2 * 1e-22 / 2)
    assert np.array_equal(jitter.shaped(loop_model, freq, "output", np.array([1e-15, 2e-15])), [1e-15, 2e-15])
    with pytest.raises(JitterError, match="kind"):
        jitter.shaped(loop_model, freq, "supply", np.array([1.0, 1.0]))


# ---- sources ---------------------------------------------------------------------------

def test_crystal_points():
    level = jitter.to_dbc(jitter.crystal(np.array([1e3, 1e4, 3.1623e4, 1e5, 1e7])))
    assert np.allclose(level, [-120, -140, -147.5, -155, -155], atol=1e-3)


def test_edge_jitter():
    assert jitter.edge_jitter(1e-12, 125e6) == pytest.approx((2 * np.pi * 125e6 * 1e-12) ** 2 / 125e6)


def test_gated_current():
    white, flicker = np.array([4e-22]), np.array([1e-21])
    assert jitter.gated(white, flicker, 0.04)[0] == pytest.approx(0.04 * 4e-22 + 0.0016 * 1e-21)


def test_thermal():
    assert jitter.thermal(1e3, 27) == pytest.approx(1.6568e-17, rel=1e-4)


def spectra(freq):
    return {
        "vco":       1e-12 * (1e6 / freq) ** 2,
        "pump":      np.full(freq.size, 3e-14),
        "reference": np.full(freq.size, 1e-13),
        "filter":    1e-14 * (1e6 / freq),
        "divider":   np.full(freq.size, 2e-15),
        "buffer":    np.full(freq.size, 1e-16),
    }


def test_budget_in_both_orders():
    freq = jitter.offsets()
    forward = spectra(freq)
    backward = dict(reversed(list(forward.items())))
    shares_a, total_a = jitter.budget(freq, forward, CARRIER)
    shares_b, total_b = jitter.budget(freq, backward, CARRIER, names=tuple(reversed(jitter.SOURCES)))
    assert total_a == pytest.approx(total_b, rel=1e-12)
    for name in jitter.SOURCES:
        assert shares_a[name] == pytest.approx(shares_b[name], rel=1e-12)
    assert shares_a["vco"] > shares_a["reference"] > shares_a["pump"]
    assert total_a == pytest.approx(np.sqrt(sum(value ** 2 for value in shares_a.values())), rel=1e-3)


# ---- garbled inputs ---------------------------------------------------------------------

def test_missing_source():
    freq = jitter.offsets()
    partial = spectra(freq)
    del partial["filter"]
    with pytest.raises(JitterError, match="filter"):
        jitter.budget(freq, partial, CARRIER)


def test_unknown_source():
    freq = jitter.offsets()
    extra = {**spectra(freq), "supply": np.zeros(freq.size)}
    with pytest.raises(JitterError, match="supply"):
        jitter.budget(freq, extra, CARRIER)


@pytest.mark.parametrize("freq, power, message", [
    ([], [], "at least"),
    ([1e4, np.nan, 4e7], [1e-12] * 3, "NaN"),
    ([1e4, 1e6, 1e6, 4e7], [1e-12] * 4, "increase"),
    ([4e7, 1e6, 1e4], [1e-12] * 3, "increase"),
    ([1e4, 1e6, 4e7], [1e-12, -1e-12, 1e-12], "negative"),
    ([1e4, 1e6, 4e7], [1e-12, np.nan, 1e-12], "NaN"),
    ([1e4, 4e7], [1e-12] * 3, "values for"),
    ([1e5, 4e7], [1e-12] * 2, "covers"),
    ([-1e4, 4e7], [1e-12] * 2, "positive"),
])
def test_garbled_spectrum(freq, power, message):
    with pytest.raises(JitterError, match=message):
        jitter.rms_jitter(np.array(freq, dtype=float), np.array(power, dtype=float), CARRIER)


def test_garbled_levels():
    with pytest.raises(JitterError, match="NaN"):
        jitter.rms_jitter_dbc(np.array([1e4, 4e7]), np.array([-120, np.nan]), CARRIER)
    with pytest.raises(JitterError, match="levels"):
        jitter.rms_jitter_dbc(np.array([1e4, 4e7]), np.array([-120.0]), CARRIER)


def test_garbled_loop_and_factors():
    with pytest.raises(MeasureError):
        jitter.Loop(-ICP, KVCO, R1, C1, C2_NONE)
    with pytest.raises(JitterError, match="carrier"):
        jitter.rms_jitter(np.array([1e4, 4e7]), np.array([1e-12, 1e-12]), 0.0)
    with pytest.raises(JitterError, match="on-time"):
        jitter.gated(np.array([1e-22]), np.array([1e-22]), 0.0)
    with pytest.raises(JitterError, match="negative"):
        jitter.gated(np.array([-1e-22]), np.array([1e-22]), 0.5)
    with pytest.raises(JitterError, match="edge jitter"):
        jitter.edge_jitter(np.nan, 125e6)



# ---- noise runs as the model bench reads them -------------------------------------------

CASE = Path(__file__).parent / "cases" / "jitter_pump_noise.txt"
CASE_WHITE = 4e-20


def case_flicker(freq):
    return 1e-15 / freq


def pump_case_text():
    """Writes tests/cases/jitter_pump_noise.txt, a swept noise run of one pump device."""
    freq = np.array([1e4, 1e5, 1e6])
    device = "onoise.m.xpump.xmnr.msky130_fd_pr__nfet_01v8"
    names = [("frequency", "frequency grid=3"), ("inoise_spectrum", "voltage-density"),
             ("onoise_spectrum", "voltage-density"), (device, "voltage-density"),
             (device + ".1overf", "voltage-density"), (device + ".id", "voltage-density")]
    lines = ["Title: test input written by pump_case_text in tests/test_jitter.py, "
             f"white {CASE_WHITE:g} A^2/Hz and flicker 1e-15/f A^2/Hz",
             "Date: Wed Dec 23 12:00:00  2026", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {freq.size}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for k, f in enumerate(freq):
        total = np.sqrt(CASE_WHITE + case_flicker(f))
        values = [1.0, total, total, np.sqrt(case_flicker(f)), np.sqrt(CASE_WHITE)]
        lines.append(f" {k}\t{f:.15e}")
        lines += [f"\t{value:.15e}" for value in values]
    return "\n".join(lines) + "\n"


def test_case_file_matches_its_generator():
    assert CASE.read_text() == pump_case_text()


def test_swept_raw_file():
    raw = model.read_noise_raw(CASE)
    freq, white, flicker = model.split_noise(raw, CASE.name)
    assert np.allclose(freq, [1e4, 1e5, 1e6])
    assert np.allclose(white, CASE_WHITE, rtol=1e-9)
    assert np.allclose(flicker, case_flicker(freq), rtol=1e-9)


def test_truncated_raw_file(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(CASE.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasureError, match="do not fit"):
        model.read_noise_raw(path)


def test_missing_raw_file(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        model.read_noise_raw(tmp_path / "none.raw")


def test_flicker_above_total():
    raw = model.read_noise_raw(CASE)
    raw["onoise_spectrum"] = raw["onoise_spectrum"] * 0.5
    with pytest.raises(MeasureError, match="exceeds"):
        model.split_noise(raw, CASE.name)
