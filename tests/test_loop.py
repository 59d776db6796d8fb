# ----------------------------------------------------------------------------
# test_loop.py  Loop equations, fits and phase-step response
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import signal

from kisora import loop
from kisora.measure import MeasureError

ICP, KVCO, R1, C1, C2 = 200e-6, 120e6, 25e3, 8.2e-12, 0.63e-12
PERIOD = 8e-9


# ---- filter ----------------------------------------------------------------

def test_filter_fit_returns_known_values():
    freq = np.logspace(4, 10, 25)
    admittance = 1.0 / loop.filter_impedance(freq, R1, C1, C2)
    r1, c1, c2 = loop.fit_filter(freq, admittance)
    assert r1 == pytest.approx(R1, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    freq = np.logspace(4, 10, 25)
    r1, c1, c2 = loop.fit_filter(freq, 1.0 / loop.filter_impedance(freq, R1, C2 * 4, C2))
    assert c1 == pytest.approx(4 * C2, rel=1e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "resistor"])
def test_filter_fit_rejects_bad_sweeps(bad):
    freq = np.logspace(4, 10, 25)
    admittance = 1.0 / loop.filter_impedance(freq, R1, C1, C2)
    if bad == "short":
        freq, admittance = freq[:4], admittance[:4]
    elif bad == "nan":
        admittance[3] = np.nan
    else:
        admittance = np.full(freq.size, 1e-3 + 0j)
    with pytest.raises(MeasureError):
        loop.fit_filter(freq, admittance)


def test_series_rc_fit_returns_known_values():
    freq = np.logspace(5, 9, 21)
    admittance = 2j * np.pi * freq * 2.8e-12 / (1 + 2j * np.pi * freq * 3.5e3 * 2.8e-12)
    r, c = loop.fit_series_rc(freq, admittance)
    assert r == pytest.approx(3.5e3, rel=1e-3)
    assert c == pytest.approx(2.8e-12, rel=1e-3)


def test_series_rc_fit_rejects_a_resistor():
    freq = np.logspace(5, 9, 21)
    with pytest.raises(MeasureError):
        loop.fit_series_rc(freq, np.full(freq.size, 1e-3 + 0j))
    with pytest.raises(MeasureError):
        loop.fit_series_rc(freq[:3], freq[:3] * 1j)


# ---- open loop ----------------------------------------------------------------

def test_crossover_of_the_first_values():
    freq, margin = loop.crossover(ICP, KVCO, R1, C1, C2)
    assert freq == pytest.approx(2.79e6, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.5)


def test_crossover_without_c2_is_icp_kvco_r1_over_n():
    freq, margin = loop.crossover(ICP, KVCO, R1, 100e-12, 1e-18)
    assert freq == pytest.approx(ICP * KVCO * R1 / 32 / (2 * np.pi), rel=0.01)
    assert margin > 85


def test_crossover_moves_with_pump_current():
    low, _ = loop.crossover(ICP / 2, KVCO, R1, C1, C2)
    high, _ = loop.crossover(ICP, KVCO, R1, C1, C2)
    assert high / low == pytest.approx(1.6, rel=0.15)


def test_crossover_rejects_negative_gain():
    with pytest.raises(MeasureError):
        loop.crossover(ICP, -KVCO, R1, C1, C2)


# Second-order loop of the design: C2 and the load left out, no delay
SECOND = dict(icp=1.08e-3, kvco=120e6, r1=5.1e3, c1=46e-12, c2=1e-18)


def natural(icp, kvco, r1, c1, ratio=32):
    """Natural frequency (rad/s) and damping of Icp Kvco (R1 + 1/sC1) / (N s)."""
    wn = np.sqrt(icp * kvco / (ratio * c1))
    return wn, 0.5 * r1 * c1 * wn


def test_closed_loop_is_the_second_order_form():
    wn, zeta = natural(**{k: v for k, v in SECOND.items() if k != "c2"})
    freq = np.logspace(4, 9, 60)
    s = 2j * np.pi * freq
    expected = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    assert loop.closed_loop(freq, **SECOND) == pytest.approx(expected, rel=1e-4)


def test_closed_loop_bandwidth_of_the_second_order_form():
    wn, zeta = natural(**{k: v for k, v in SECOND.items() if k != "c2"})
    a = 1 + 2 * zeta ** 2
    expected = wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert loop.closed_loop_bandwidth(**SECOND) == pytest.approx(expected, rel=1e-6)


def test_crossover_and_margin_of_the_second_order_form():
    gain = SECOND["icp"] * SECOND["kvco"] / (32 * SECOND["c1"])
    tau = SECOND["r1"] * SECOND["c1"]
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    freq, margin = loop.crossover(**SECOND)
    assert freq == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert margin == pytest.approx(np.degrees(np.arctan(omega * tau)), abs=1e-4)


def test_delay_takes_its_phase_from_the_margin():
    free, margin = loop.crossover(**SECOND)
    delay = loop.sampling_delay(8e-9, 0.3e-9)
    assert delay == pytest.approx(4.3e-9)
    late, less = loop.crossover(**SECOND, delay=delay)
    assert late == pytest.approx(free, rel=1e-9)
    assert margin - less == pytest.approx(360 * free * delay, rel=1e-6)


def test_margin_of_an_unstable_loop_is_negative():
    freq, margin = loop.crossover(**SECOND, delay=200e-9)
    assert margin == pytest.approx(np.degrees(np.arctan(2 * np.pi * freq * 5.1e3 * 46e-12))
                                   - 360 * freq * 200e-9, abs=1e-3)
    assert margin < 0


def test_load_lowers_crossover_and_margin():
    bare = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15)
    small = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, load=(500, 1e-12))
    large = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, load=(500, 3e-12))
    assert bare[0] > small[0] > large[0]
    assert bare[1] > small[1] > large[1]
    assert bare[1] - large[1] > 5


def test_load_resistance_adds_a_pole():
    fast = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, load=(10, 3e-12))
    slow = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, load=(10e3, 3e-12))
    assert slow[1] < fast[1] - 5


def test_known_design_loop():
    freq, margin = loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, load=(500, 2.9e-12),
                                  delay=4.3e-9)
    assert freq == pytest.approx(3.036e6, rel=2e-3)
    assert margin == pytest.approx(56.2, abs=0.1)


@pytest.mark.parametrize("bad", [dict(load=(500, -1e-12)), dict(load=(500,)), dict(load="3p"),
                                 dict(delay=-1e-9), dict(delay=np.nan), dict(ratio=0)])
def test_garbled_loop_fails(bad):
    with pytest.raises(MeasureError):
        loop.crossover(1.08e-3, 120e6, 5.1e3, 46e-12, 50e-15, **bad)


@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0])
def test_missing_loop_value_fails(value):
    with pytest.raises(MeasureError):
        loop.crossover(1.08e-3, value, 5.1e3, 46e-12, 50e-15)
    with pytest.raises(MeasureError):
        loop.closed_loop_bandwidth(1.08e-3, 120e6, value, 46e-12, 50e-15)


# ---- oscillator fit ---------------------------------------------------------------

def test_lock_point_of_a_known_band():
    vctrl = np.linspace(0.4, 1.4, 6)
    freq = 3.9e9 + 110e6 * vctrl + 10e6 * vctrl ** 2
    coefficients = loop.fit_tuning(vctrl, freq)
    vlock, kvco = loop.lock_point(coefficients, 4.0e9)
    expected = (-110e6 + np.sqrt(110e6 ** 2 + 4 * 10e6 * 100e6)) / (2 * 10e6)
    assert vlock == pytest.approx(expected, rel=1e-6)
    assert kvco == pytest.approx(110e6 + 20e6 * expected, rel=1e-6)


def test_falling_band_gives_negative_gain():
    vctrl = np.linspace(0.4, 1.4, 6)
    coefficients = loop.fit_tuning(vctrl, 4.1e9 - 120e6 * vctrl)
    vlock, kvco = loop.lock_point(coefficients, 4.0e9)
    assert vlock == pytest.approx(100 / 120, rel=1e-6)
    assert kvco == pytest.approx(-120e6, rel=1e-6)


def test_band_that_misses_the_target_fails():
    vctrl = np.linspace(0.4, 1.4, 6)
    with pytest.raises(MeasureError):
        loop.lock_point(loop.fit_tuning(vctrl, 3.5e9 + 100e6 * vctrl), 4.0e9)
    with pytest.raises(MeasureError):
        loop.fit_tuning(vctrl[:3], vctrl[:3])


@pytest.mark.parametrize("order", [1, -1])
def test_band_choice_in_both_orders(order):
    bands = np.array([6, 7, 8])[::order]
    freq = np.array([4.06e9, 4.01e9, 3.97e9])[::order]
    assert loop.choose_band(bands, freq, 4.0e9) == 7


def test_band_guess_interpolates():
    bands = [0, 5, 10, 15]
    freq = [4.6e9, 4.3e9, 4.0e9, 3.7e9]
    assert loop.guess_band(bands, freq, 4.0e9) == 10
    assert loop.guess_band(bands, freq, 4.18e9) == 7
    with pytest.raises(MeasureError):
        loop.guess_band([3], [4e9], 4e9)


# ---- step response ---------------------------------------------------------------

def first_pulse(step):
    """vctrl change a quarter period before the next edge, after one pump pulse."""
    charge = ICP * step
    total = C1 + C2
    tau = R1 * C1 * C2 / total
    late = 0.75 * PERIOD - step
    return -charge / total - (charge / C2 - charge / total) * np.exp(-late / tau)


def test_step_response_first_cycle_matches_the_filter():
    response = loop.step_response(ICP, 1e-3, R1, C1, C2, 400e-12, PERIOD, 6, 3)
    assert response[:3] == pytest.approx(np.zeros(3), abs=1e-6)
    assert response[3] == pytest.approx(first_pulse(400e-12), rel=0.02)


def test_step_response_sign_follows_the_step():
    late = loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    early = loop.step_response(ICP, KVCO, R1, C1, C2, -250e-12, PERIOD, 10, 3)
    assert late[-1] < -0.01
    assert early[-1] > 0.01
    assert early[4:] == pytest.approx(-late[4:], rel=0.1)


def test_loop_pulls_the_phase_back():
    open_loop = loop.step_response(ICP, 1e-3, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    closed = loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    assert abs(closed[-1]) < 0.8 * abs(open_loop[-1])


def test_step_response_rejects_a_step_after_the_run():
    with pytest.raises(MeasureError):
        loop.step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 3, 5)


def test_step_response_rejects_garbled_inputs():
    with pytest.raises(MeasureError):
        loop.step_response(ICP, KVCO, R1, C1, C2, 5e-9, PERIOD, 10, 3)
    with pytest.raises(MeasureError):
        loop.step_response(ICP, KVCO, R1, C1, C2, np.nan, PERIOD, 10, 3)
    with pytest.raises(MeasureError):
        loop.phase_step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3, load=(np.nan, 3e-12))
    with pytest.raises(MeasureError):
        loop.phase_step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10.5, 3)


# ---- phase step against the second-order form --------------------------------------

STEP_LOOP = dict(icp=100e-6, kvco=100e6, r1=20e3, c1=40e-12, c2=1e-15)
STEP = 200e-12
STEP_CYCLES = 100


def second_order_error(icp, kvco, r1, c1, ratio=32):
    """Phase error after the step from E(s) = s / (s^2 + 2 zeta wn s + wn^2)."""
    gain = icp * kvco / (ratio * c1)
    time = (np.arange(1, STEP_CYCLES + 1) - 3) * PERIOD
    error = np.zeros(STEP_CYCLES)
    after = time >= 0
    _, impulse = signal.impulse(signal.lti([1, 0], [1, gain * r1 * c1, gain]), T=time[after])
    error[after] = -STEP * impulse
    return error


@pytest.fixture(scope="module")
def stepped():
    return loop.phase_step_response(**STEP_LOOP, step=STEP, period=PERIOD, cycles=STEP_CYCLES,
                                    step_cycle=3, resolution=10e-12)


def test_phase_step_matches_the_second_order_form(stepped):
    expected = second_order_error(*(STEP_LOOP[k] for k in ("icp", "kvco", "r1", "c1")))
    assert np.max(np.abs(stepped - expected)) < 0.02 * STEP
    assert stepped[2] == pytest.approx(-STEP, rel=1e-6)


@pytest.mark.parametrize("scale, ratio", [(2.0, 32), (0.5, 32), (1.0, 64), (1.0, 16)])
def test_phase_step_catches_a_factor_of_two(stepped, scale, ratio):
    wrong = second_order_error(STEP_LOOP["icp"], scale * STEP_LOOP["kvco"], STEP_LOOP["r1"],
                               STEP_LOOP["c1"], ratio)
    assert np.max(np.abs(stepped - wrong)) > 0.1 * STEP


def test_phase_step_with_double_gain_follows_its_own_form():
    errors = loop.phase_step_response(STEP_LOOP["icp"], 2 * STEP_LOOP["kvco"], STEP_LOOP["r1"],
                                      STEP_LOOP["c1"], STEP_LOOP["c2"], STEP, PERIOD, STEP_CYCLES, 3,
                                      ratio=32, resolution=10e-12)
    expected = second_order_error(STEP_LOOP["icp"], 2 * STEP_LOOP["kvco"], STEP_LOOP["r1"], STEP_LOOP["c1"])
    assert np.max(np.abs(errors - expected)) < 0.03 * STEP


def test_phase_step_sign_follows_the_step():
    late = loop.phase_step_response(ICP, KVCO, R1, C1, C2, 250e-12, PERIOD, 10, 3)
    early = loop.phase_step_response(ICP, KVCO, R1, C1, C2, -250e-12, PERIOD, 10, 3)
    assert late[2] == pytest.approx(-250e-12, rel=1e-6)
    assert early[2] == pytest.approx(250e-12, rel=1e-6)
    assert late[-1] > late[2]
    assert early[-1] < early[2]


# ---- pump compliance ----------------------------------------------------------------

# A large C2 behind a very long R1 holds vctrl between pulses, so the open
# loop steps vctrl by ICP x 2 ns / 10 pF = 40 mV at each reference edge.
HOLD = dict(icp=ICP, kvco=1e-3, r1=1e9, c1=1e-12, c2=10e-12)
LEVELS = np.linspace(0.0, 1.8, 1801)
REST = 0.9


def pump_curve(up_cut=None, down_cut=None):
    """Full ICP each way, the up current cut to zero over 1 mV below up_cut, the down above down_cut."""
    up = np.full(LEVELS.size, ICP) if up_cut is None else ICP * np.clip((up_cut - LEVELS) / 1e-3, 0, 1)
    down = np.full(LEVELS.size, -ICP) if down_cut is None else -ICP * np.clip((LEVELS - down_cut) / 1e-3, 0, 1)
    return loop.PumpCurve(LEVELS, up, down)


def held_steps(step, pump):
    return loop.step_response(**HOLD, step=step, period=PERIOD, cycles=7, step_cycle=3, pump=pump, rest=REST)


def test_pump_reach_of_a_known_table():
    assert pump_curve(up_cut=1.0).reach == pytest.approx((0.0, 1.0), abs=1e-3)
    assert pump_curve(down_cut=0.8).reach == pytest.approx((0.8, 1.8), abs=1e-3)
    assert pump_curve(up_cut=1.0).up(0.5) == pytest.approx(ICP)
    assert pump_curve(up_cut=1.0).up(1.2) == 0.0


def test_pump_span_of_a_known_table():
    sloped = loop.PumpCurve(LEVELS, ICP * np.clip((1.8 - LEVELS) / 0.4, 0, 1),
                            -ICP * np.clip(LEVELS / 0.2, 0, 1))
    assert sloped.span(0.9) == pytest.approx((0.18, 1.44), abs=2e-3)
    assert sloped.span(0.9, share=0.5) == pytest.approx((0.099, 1.601), abs=2e-3)
    with pytest.raises(MeasureError, match="outside"):
        sloped.span(2.0)


def test_flat_pump_table_gives_the_ideal_response():
    flat = pump_curve()
    for step in (400e-12, -400e-12):
        ideal = loop.step_response(ICP, KVCO, R1, C1, C2, step, PERIOD, 12, 3)
        tabled = loop.step_response(ICP, KVCO, R1, C1, C2, step, PERIOD, 12, 3, pump=flat, rest=REST)
        assert tabled == pytest.approx(ideal, abs=1e-9)


@pytest.mark.parametrize("cut", ["up", "down"])
def test_cut_off_pump_stops_vctrl_at_its_reach(cut):
    pump = pump_curve(up_cut=1.0) if cut == "up" else pump_curve(down_cut=0.8)
    rising, falling = held_steps(-2e-9, pump), held_steps(2e-9, pump)
    staircase = 0.04 * np.array([0, 0, 0, 1, 2, 3, 4])
    capped = np.minimum(staircase, 0.1)
    if cut == "up":
        assert rising == pytest.approx(capped, abs=1.5e-3)
        assert falling == pytest.approx(-staircase, abs=1e-4)
    else:
        assert rising == pytest.approx(staircase, abs=1e-4)
        assert falling == pytest.approx(-capped, abs=1.5e-3)


def test_pump_table_rejects_garbled_input():
    up, down = np.full(LEVELS.size, ICP), np.full(LEVELS.size, -ICP)
    with pytest.raises(MeasureError, match="fewer than 8"):
        loop.PumpCurve(LEVELS[:5], up[:5], down[:5])
    with pytest.raises(MeasureError, match="do not increase"):
        loop.PumpCurve(LEVELS[::-1], up, down)
    with pytest.raises(MeasureError, match="NaN"):
        loop.PumpCurve(LEVELS, np.where(LEVELS > 1, np.nan, up), down)
    with pytest.raises(MeasureError, match="positive"):
        loop.PumpCurve(LEVELS, down, up)
    with pytest.raises(MeasureError, match="one up and one down"):
        loop.PumpCurve(LEVELS, up[:-1], down)


@pytest.mark.parametrize("side", ["up", "dn"])
def test_pump_table_that_rises_again_past_its_peak_fails(side):
    bump = np.where((LEVELS > 1.5) & (LEVELS < 1.6), 1.0, 0.0)
    up = ICP * np.clip((1.8 - LEVELS) / 0.4, 0, 1)
    down = -ICP * np.clip(LEVELS / 0.4, 0, 1)
    if side == "up":
        bumped, small = (up + 0.1 * ICP * bump, down), (up + 0.01 * ICP * bump, down)
    else:
        bumped, small = (up, down - 0.1 * ICP * bump[::-1]), (up, down - 0.01 * ICP * bump[::-1])
    with pytest.raises(MeasureError, match=f"{side} current rises again"):
        loop.PumpCurve(LEVELS, *bumped)
    loop.PumpCurve(LEVELS, *small)


def test_pump_table_needs_a_rest_inside_its_reach():
    with pytest.raises(MeasureError, match="at rest"):
        loop.step_response(**HOLD, step=1e-9, period=PERIOD, cycles=7, step_cycle=3, pump=pump_curve())
    with pytest.raises(MeasureError, match="outside the pump's reach"):
        loop.step_response(**HOLD, step=1e-9, period=PERIOD, cycles=7, step_cycle=3,
                           pump=pump_curve(up_cut=0.85), rest=REST)


# ---- tank fit ------------------------------------------------------------------------

L_TANK = 1.6e-9
C_FIXED = 0.55e-12
BANK = np.array([0.0, 0.021, 0.043, 0.063, 0.087, 0.108, 0.129, 0.151,
                 0.176, 0.197, 0.218, 0.240, 0.263, 0.284, 0.306, 0.327]) * 1e-12
GRID = np.array([0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4])


def varactor(v):
    return 0.05e-12 - 0.045e-12 * np.tanh((v - 0.9) / 0.5)


def tank(band, v):
    return 1 / (2 * np.pi * np.sqrt(L_TANK * (C_FIXED + BANK[band] + varactor(v))))


def tank_points():
    points = [(band, 0.9) for band in range(16)]
    points += [(band, v) for band in (0, 7, 15) for v in GRID if v != 0.9]
    bands, vctrl = (np.array(column) for column in zip(*points))
    return bands, vctrl, tank(bands, vctrl)


def test_tank_fit_gives_unmeasured_points():
    fit = loop.TankFit(*tank_points())
    assert fit.worst_error() < 1e-9
    for band in (3, 11):
        assert fit.frequency(band, GRID) == pytest.approx(tank(band, GRID), rel=1e-9)


def test_tank_fit_gives_kvco_between_points():
    fit = loop.TankFit(*tank_points())
    v = np.linspace(0.5, 1.3, 17)
    expected = (tank(5, v + 1e-6) - tank(5, v - 1e-6)) / 2e-6
    assert fit.kvco(5, v) == pytest.approx(expected, rel=0.01)
    assert np.all(fit.kvco(5, v) > 0)


def test_tank_fit_finds_a_varactor_share_that_moves_with_the_band():
    bands, vctrl, _ = tank_points()
    share = 1 + 0.01 * (bands - 7.5)
    freq = 1 / (2 * np.pi * np.sqrt(L_TANK * (C_FIXED + BANK[bands] + share * (varactor(vctrl) - varactor(0.9)))))
    fit = loop.TankFit(bands, vctrl, freq)
    assert fit.beta == pytest.approx(0.01, rel=1e-4)
    assert fit.worst_error() < 1e-8
    expected = 1 / (2 * np.pi * np.sqrt(L_TANK * (C_FIXED + BANK[12] + 1.045 * (varactor(GRID) - varactor(0.9)))))
    assert fit.frequency(12, GRID) == pytest.approx(expected, rel=1e-8)


def test_tank_fit_needs_two_swept_bands():
    bands, vctrl, freq = tank_points()
    keep = (vctrl == 0.9) | (bands == 7)
    with pytest.raises(MeasureError):
        loop.TankFit(bands[keep], vctrl[keep], freq[keep])


def test_tank_fit_reports_a_point_off_the_equation():
    bands, vctrl, freq = tank_points()
    freq[20] *= 1.002
    assert loop.TankFit(bands, vctrl, freq).worst_error() > 5e-4


@pytest.mark.parametrize("bad", ["band", "nan", "order", "voltages"])
def test_tank_fit_rejects_garbled_points(bad):
    bands, vctrl, freq = tank_points()
    if bad == "band":
        keep = bands != 9
        bands, vctrl, freq = bands[keep], vctrl[keep], freq[keep]
    elif bad == "nan":
        freq[4] = np.nan
    elif bad == "order":
        freq[:16] = freq[:16][::-1]
    else:
        keep = vctrl == 0.9
        bands, vctrl, freq = bands[keep], vctrl[keep], freq[keep]
    with pytest.raises(MeasureError):
        loop.TankFit(bands, vctrl, freq)


def test_band_curve_rejects_garbled_rows():
    with pytest.raises(MeasureError):
        loop.band_curve(GRID[:3], tank(0, GRID[:3]))
    with pytest.raises(MeasureError):
        loop.band_curve(GRID[::-1], tank(0, GRID))
    row = tank(0, GRID)
    row[2] = -1
    with pytest.raises(MeasureError):
        loop.band_curve(GRID, row)


# ---- settled frequency ---------------------------------------------------------------

def settling_tank(final=3.9e9, offset=-12e6, tau=5e-9, stop=15e-9, step=5e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (final * time + offset * tau * (1 - np.exp(-time / tau)))
    return time, 1.5 * np.sin(phase + 0.3)


def test_settled_frequency_extrapolates_the_recovery():
    time, value = settling_tank()
    found = loop.settled_frequency(time, value, 2e-9)
    assert found == pytest.approx(3.9e9, rel=2e-5)
    late = time > 13e-9
    assert abs(measure_frequency(time[late], value[late]) / 3.9e9 - 1) > 1.5e-4


def measure_frequency(time, value):
    from kisora import measure
    return measure.frequency(time, value, 0.0)


@pytest.mark.parametrize("offset", [12e6, 0.0])
def test_settled_frequency_of_a_rising_or_steady_tank(offset):
    time, value = settling_tank(offset=offset)
    assert loop.settled_frequency(time, value, 2e-9) == pytest.approx(3.9e9, rel=2e-5)


def test_settled_frequency_fails_without_oscillation():
    time = np.arange(0, 15e-9, 5e-12)
    with pytest.raises(MeasureError):
        loop.settled_frequency(time, 0.9 + 0 * time, 2e-9)
    time, value = settling_tank()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        loop.settled_frequency(time, value, 2e-9)
