# ----------------------------------------------------------------------------
# loop.py  Loop equations, fits and phase-step response
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

from kisora import measure
from kisora.measure import MeasureError

RATIO = 32

# Smallest C2 a fit may return. A filter drawn without C2 still shows its
# wiring, so the fit keeps C2 positive but lets it fall this far.
C2_FLOOR = 1e-18


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")


def _load(load):
    if load is None:
        return None
    try:
        r, c = (float(value) for value in load)
    except (TypeError, ValueError):
        raise MeasureError(f"the control-input load must be (load_r, load_c), not {load!r}") from None
    _positive(load_r=r, load_c=c)
    return r, c


# ---- filter and control-input load -------------------------------------------------

def filter_impedance(freq, r1, c1, c2):
    """Impedance of R1 in series with C1, both across C2."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1.0 / (s * c2 + s * c1 / (1.0 + s * r1 * c1))


def load_admittance(freq, load):
    """Admittance of the VCO's control input, a series load_r-load_c."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    if load is None:
        return np.zeros_like(s)
    r, c = _load(load)
    return s * c / (1.0 + s * r * c)


def vctrl_impedance(freq, r1, c1, c2, load=None):
    """Impedance on vctrl: the filter in parallel with the control-input load."""
    return 1.0 / (1.0 / filter_impedance(freq, r1, c1, c2) + load_admittance(freq, load))


def tuning_transfer(freq, load=None):
    """Voltage on load_c over vctrl, which is what the varactors follow."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    if load is None:
        return np.ones_like(s)
    r, c = _load(load)
    return 1.0 / (1.0 + s * r * c)


def fit_filter(freq, admittance):
    """R1, C1 and C2 from the admittance of R1-C1 across C2 at several frequencies.

    The sweep must reach well below the zero and well above the pole, so
    that C1 + C2 and 1/R1 each show up in it. C2 may be near zero.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 6:
        raise MeasureError("the filter sweep needs at least six frequencies with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("the filter sweep holds a NaN or an infinity")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the filter sweep's frequencies do not increase")
    omega = 2 * np.pi * freq
    total = admittance[0].imag / omega[0]
    conductance = admittance[-1].real
    if not (total > 0 and conductance > 0):
        raise MeasureError("the filter sweep does not look like R1-C1 across C2")
    r1 = 1.0 / conductance
    c2 = max(admittance[-1].imag / omega[-1] - 1.0 / (omega[-1] ** 2 * r1 ** 2 * total), 1e-3 * total)
    start = np.log([r1, max(total - c2, 0.5 * total), c2])

    def residual(x):
        r, a, b = np.exp(x)
        miss = (1.0 / filter_impedance(freq, r, a, b) - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    floor = np.log([1e-3 * r1, 1e-3 * total, C2_FLOOR])
    ceiling = np.log([1e3 * r1, 10 * total, 10 * total])
    fit = least_squares(residual, np.clip(start, floor + 1e-9, ceiling - 1e-9), bounds=(floor, ceiling))
    if np.max(np.abs(fit.fun)) > 0.05:
        raise MeasureError(f"R1-C1 across C2 misses the sweep by {np.max(np.abs(fit.fun)):.1%}")
    return tuple(float(value) for value in np.exp(fit.x))


def fit_series_rc(freq, admittance):
    """R and C of a series R-C from its admittance, for the VCO's control input."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 4:
        raise MeasureError("the input sweep needs at least four frequencies with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("the input sweep holds a NaN or an infinity")
    omega = 2 * np.pi * freq
    capacitance = admittance[0].imag / omega[0]
    if capacitance <= 0 or np.max(admittance.real) <= 0:
        raise MeasureError("the input sweep does not look like a series R-C")
    start = np.log([1.0 / np.max(admittance.real), capacitance])

    def residual(x):
        r, c = np.exp(x)
        miss = (1j * omega * c / (1 + 1j * omega * r * c) - admittance) / np.abs(admittance)
        return np.concatenate((miss.real, miss.imag))

    fit = least_squares(residual, start)
    if np.max(np.abs(fit.fun)) > 0.1:
        raise MeasureError(f"a series R-C misses the input sweep by {np.max(np.abs(fit.fun)):.1%}")
    return tuple(float(value) for value in np.exp(fit.x))


# ---- open loop -----------------------------------------------------------------------

def sampling_delay(period, pfd_delay=0.0):
    """Delay that stands for the detector in the open loop.

    The detector samples the phase once a reference period, which a
    continuous loop sees as a hold of half a period. The reset delay is added
    as if the charge came that much later, which overstates the delay.
    """
    _positive(period=period)
    if not (np.isfinite(pfd_delay) and pfd_delay >= 0):
        raise MeasureError(f"the detector delay must be zero or more, not {pfd_delay!r}")
    return 0.5 * period + pfd_delay


def open_loop(freq, icp, kvco, r1, c1, c2, ratio=RATIO, load=None, delay=0.0):
    """Icp Kvco Z(s) H(s) exp(-s delay) / (N s); kvco in Hz/V, icp in A.

    Z is the filter in parallel with the control-input load and H the share
    of vctrl that reaches the varactors behind the load's resistance.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    return (icp * kvco * vctrl_impedance(freq, r1, c1, c2, load) * tuning_transfer(freq, load)
            * np.exp(-s * delay) / (ratio * s))


def _check_loop(icp, kvco, r1, c1, c2, ratio, load, delay):
    _positive(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=c2, ratio=ratio)
    _load(load)
    if not (np.isfinite(delay) and delay >= 0):
        raise MeasureError(f"the loop delay must be zero or more, not {delay!r}")


def crossover(icp, kvco, r1, c1, c2, ratio=RATIO, load=None, delay=0.0):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    _check_loop(icp, kvco, r1, c1, c2, ratio, load, delay)

    def excess(logf):
        return np.log(abs(open_loop(np.exp(logf), icp, kvco, r1, c1, c2, ratio, load, delay)))

    try:
        logf = brentq(excess, np.log(1e3), np.log(1e10), xtol=1e-10)
    except ValueError:
        raise MeasureError("the open loop does not cross unity between 1 kHz and 10 GHz") from None
    freq = float(np.exp(logf))
    gain = open_loop(freq, icp, kvco, r1, c1, c2, ratio, load, delay)
    margin = 180.0 + np.degrees(np.angle(gain))

    # A phase below -180 degrees comes back from angle() near +180, so the
    # margin of an unstable loop is folded to a negative value.
    if margin > 180.0:
        margin -= 360.0
    return freq, float(margin)


def closed_loop(freq, icp, kvco, r1, c1, c2, ratio=RATIO, load=None, delay=0.0):
    """Output phase over reference phase, divided by N so it starts at 1."""
    gain = open_loop(freq, icp, kvco, r1, c1, c2, ratio, load, delay)
    return gain / (1.0 + gain)


def closed_loop_bandwidth(icp, kvco, r1, c1, c2, ratio=RATIO, load=None, delay=0.0):
    """Frequency above the peaking where the closed loop falls to -3 dB."""
    _check_loop(icp, kvco, r1, c1, c2, ratio, load, delay)
    unity, _ = crossover(icp, kvco, r1, c1, c2, ratio, load, delay)
    level = np.log(np.sqrt(0.5))

    def excess(logf):
        return np.log(abs(closed_loop(np.exp(logf), icp, kvco, r1, c1, c2, ratio, load, delay))) - level

    grid = np.log(unity) + np.linspace(0.0, np.log(100.0), 400)
    values = excess(grid)
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the closed loop does not fall through -3 dB within 100 times the crossover")
    i = below[0]
    return float(np.exp(brentq(excess, grid[i - 1], grid[i], xtol=1e-10)))


# ---- oscillator fit -------------------------------------------------------------------

def fit_tuning(vctrl, freq, degree=2):
    """Polynomial f(vctrl) of one band, highest power first."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < degree + 2:
        raise MeasureError(f"a band needs at least {degree + 2} tuning points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("the tuning points hold a NaN or an infinity")
    return np.polyfit(vctrl, freq, degree)


def lock_point(coefficients, target, low=0.4, high=1.4):
    """Control voltage where the fitted band reaches target, and Kvco there."""
    roots = np.roots(np.polysub(coefficients, [target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and low <= r.real <= high]
    if not real:
        raise MeasureError(f"the band does not reach {target / 1e9:.5f} GHz between {low} and {high} V")
    vlock = min(real, key=lambda v: abs(v - 0.9))
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    return float(vlock), kvco


def choose_band(bands, freq, target):
    """Band whose frequency at the middle control voltage is nearest target.

    freq holds one frequency per band, measured at the same control voltage.
    """
    bands = np.asarray(bands)
    freq = np.asarray(freq, dtype=float)
    if bands.shape != freq.shape or bands.size == 0 or not np.all(np.isfinite(freq)):
        raise MeasureError("one finite frequency is needed for each band")
    return int(bands[np.argmin(np.abs(freq - target))])


def guess_band(bands, freq, target):
    """Band expected to reach target, by interpolating log f against band code."""
    bands = np.asarray(bands, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if bands.size < 2 or bands.shape != freq.shape or not np.all(np.isfinite(freq)):
        raise MeasureError("at least two bands with finite frequencies are needed")
    order = np.argsort(freq)
    code = np.interp(np.log(target), np.log(freq[order]), bands[order])
    return int(np.clip(np.rint(code), 0, 15))


def settled_frequency(time, value, start, group=4):
    """Frequency the oscillator settles to, from one run that starts off its final state.

    The cycle frequency after start is averaged over groups of cycles and
    fitted with f + a exp(-t / tau), and f is returned. The tank's bias
    nodes settle over tens of ns, so a plain mean would lag by a few 0.1 %.
    """
    time, value = measure.check_waveform(time, value)
    edges = measure.crossings(time, value, 0.0)
    edges = edges[edges >= start]
    count = (edges.size - 1) // group
    if count < 6:
        raise MeasureError(f"{edges.size} rising crossings after {start:g} s; the tank may not oscillate")
    edges = edges[:count * group + 1]
    moments = 0.5 * (edges[group::group] + edges[:-group:group])
    cycles = group / np.diff(edges[::group])
    final = float(np.mean(cycles[-2:]))

    def residual(x):
        f, a, tau = x
        return (f + a * np.exp(-(moments - moments[0]) / tau) - cycles) / final

    span = moments[-1] - moments[0]
    fit = least_squares(residual, [final, cycles[0] - final, 0.2 * span],
                        bounds=([0.5 * final, -0.1 * final, 0.02 * span], [2 * final, 0.1 * final, 2 * span]))
    settled = float(fit.x[0])
    if abs(settled - final) > 0.01 * final:
        raise MeasureError(f"the settling fit ends {settled / final - 1:+.2%} from the last cycles")
    return settled


def band_curve(vctrl, freq):
    """Spline of one band's f(vctrl) through its table points."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 4:
        raise MeasureError("a band curve needs at least four points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasureError("a band curve holds a missing or non-positive value")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("the control voltages of a band curve do not increase")
    return CubicSpline(vctrl, freq)


class TankFit:
    """1 / f^2 = A(band) + (1 + beta (band - 7.5)) G(vctrl), the tank's resonance.

    A(band) stands for L (C_fixed + C_band) and G(vctrl) for L C_var(vctrl),
    with G = 0 at the voltage where every band was measured. Each bank code
    keeps its own capacitance, since the binary bits are not exact multiples.
    The varactor term is scaled by beta per band code, because on transistors
    a single G missed the end bands by about 0.14 % while the scaled one fits
    within about 0.03 %.
    """

    MIDDLE = 7.5

    def __init__(self, bands, vctrl, freq):
        bands = np.asarray(bands)
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if bands.ndim != 1 or bands.shape != vctrl.shape or bands.shape != freq.shape:
            raise MeasureError("the tank fit needs one band and one control voltage per frequency")
        if not (np.all(np.isfinite(bands)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))
                and np.all(freq > 0)):
            raise MeasureError("the tank points hold a missing or non-positive value")
        if not np.all(np.equal(np.mod(bands, 1), 0)):
            raise MeasureError("band codes must be whole numbers")
        bands = bands.astype(int)
        if sorted(set(bands.tolist())) != list(range(16)):
            raise MeasureError(f"the tank fit needs every band 0..15, not {sorted(set(bands.tolist()))}")
        self.grid = np.array(sorted(set(vctrl.tolist())))
        if self.grid.size < 4:
            raise MeasureError("the tank fit needs at least four control voltages")
        common = [v for v in self.grid if set(bands[vctrl == v].tolist()) == set(range(16))]
        if not common:
            raise MeasureError("no control voltage holds every band")
        self.anchor = common[len(common) // 2]
        others = [v for v in self.grid if v != self.anchor]
        if len(set(bands[vctrl != self.anchor].tolist())) < 2:
            raise MeasureError("the tank fit needs at least two bands swept over vctrl")
        self._points = bands, vctrl, freq, others

        found = minimize_scalar(lambda beta: np.sum(self._solve(beta)[2] ** 2), bounds=(-0.1, 0.1),
                                method="bounded", options={"xatol": 1e-7})
        self.beta = float(found.x)
        if abs(self.beta) > 0.099:
            raise MeasureError(f"the varactor share moves by {self.beta:+.3f} a band code, past the fit's bound")
        offset, varactor, self.error = self._solve(self.beta)
        self.offset = offset
        self.varactor = np.array([varactor[v] for v in self.grid])
        self._spline = CubicSpline(self.grid, self.varactor)
        if np.any(np.diff(self.offset) <= 0):
            raise MeasureError("a higher band code does not tune lower")

    def _solve(self, beta):
        """Least squares in 1 / f^2 for one beta: offsets, varactor terms and relative misses."""
        bands, vctrl, freq, others = self._points
        scale = float(np.median(freq)) ** 2
        target = scale / freq ** 2
        share = 1.0 + beta * (bands - self.MIDDLE)
        design = np.zeros((freq.size, 16 + len(others)))
        design[np.arange(freq.size), bands] = 1.0
        for k, v in enumerate(others):
            design[vctrl == v, 16 + k] = share[vctrl == v]
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise MeasureError("the tank points do not fix every band and every control voltage")
        solution = np.linalg.lstsq(design, target, rcond=None)[0]
        model = np.sqrt(scale / (design @ solution))
        varactor = dict(zip(others, solution[16:] / scale))
        varactor[self.anchor] = 0.0
        return solution[:16] / scale, varactor, (model - freq) / freq

    def _share(self, band):
        return 1.0 + self.beta * (np.asarray(band, dtype=float) - self.MIDDLE)

    def frequency(self, band, vctrl):
        band = np.asarray(band, dtype=int)
        vctrl = np.asarray(vctrl, dtype=float)
        return 1.0 / np.sqrt(self.offset[band] + self._share(band) * self._spline(vctrl))

    def kvco(self, band, vctrl):
        """df / dvctrl in Hz/V."""
        freq = self.frequency(band, vctrl)
        return -0.5 * freq ** 3 * self._share(band) * self._spline(np.asarray(vctrl, dtype=float), 1)

    def worst_error(self):
        """Largest relative miss of the fit at a measured point."""
        return float(np.max(np.abs(self.error)))


# ---- pump compliance -----------------------------------------------------------------

PUMP_RISE = 0.02

class PumpCurve:
    """Pump output current against vctrl, up and dn separately, from a measured table.

    up holds the current into vctrl with up asserted (positive) and down the
    current with dn asserted (negative), at each vctrl point. The current is
    linear between points and held beyond the ends. The pump reaches up to
    the first voltage above its peak where the up current falls to zero, and
    down to the last voltage below its peak where the down current does.
    Past its peak, toward its own rail, neither current may rise again by
    more than PUMP_RISE of the peak, since the reach would then be ambiguous.
    """

    def __init__(self, vctrl, up, down):
        vctrl = np.asarray(vctrl, dtype=float)
        up = np.asarray(up, dtype=float)
        down = np.asarray(down, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != up.shape or vctrl.shape != down.shape:
            raise MeasureError("the pump table needs one up and one down current at each vctrl")
        if vctrl.size < 8:
            raise MeasureError(f"the pump table has {vctrl.size} points, fewer than 8")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
            raise MeasureError("the pump table holds a NaN or an infinity")
        if np.any(np.diff(vctrl) <= 0):
            raise MeasureError("the pump table's vctrl points do not increase")
        if not (np.max(up) > 0 and np.min(down) < 0):
            raise MeasureError("the pump table's up current must be positive and its down current negative")
        for name, current in (("up", up), ("dn", -down[::-1])):
            tail = current[int(np.argmax(current)):]
            rise = float(np.max(tail - np.minimum.accumulate(tail)))
            if rise > PUMP_RISE * tail[0]:
                raise MeasureError(f"the pump's {name} current rises again by {100 * rise / tail[0]:.1f} % "
                                   "of its peak toward its rail")
        self.vctrl, self.up_current, self.down_current = vctrl, up, down
        self.reach = (self._edge(-down[::-1], vctrl[::-1]), self._edge(up, vctrl))

    @staticmethod
    def _edge(current, vctrl):
        """Voltage past the peak where the current first falls to zero, or the table's end."""
        peak = int(np.argmax(current))
        after = np.nonzero(current[peak:] <= 0)[0]
        if after.size == 0:
            return float(vctrl[-1])
        k = peak + int(after[0])
        share = current[k - 1] / (current[k - 1] - current[k])
        return float(vctrl[k - 1] + share * (vctrl[k] - vctrl[k - 1]))

    def span(self, at, share=0.9):
        """vctrl range about at over which up and dn keep share of their current at at."""
        if not self.vctrl[0] <= at <= self.vctrl[-1]:
            raise MeasureError(f"{at:.3f} V lies outside the pump table")
        low = self.vctrl[self.vctrl <= at][::-1]
        high = self.vctrl[self.vctrl >= at]
        falls = np.nonzero(self.down(low) > share * self.down(at))[0]
        drops = np.nonzero(self.up(high) < share * self.up(at))[0]
        return (float(low[falls[0]]) if falls.size else float(self.vctrl[0]),
                float(high[drops[0]]) if drops.size else float(self.vctrl[-1]))

    def up(self, vctrl):
        return np.maximum(np.interp(vctrl, self.vctrl, self.up_current), 0.0)

    def down(self, vctrl):
        return np.minimum(np.interp(vctrl, self.vctrl, self.down_current), 0.0)


# ---- phase-step response -------------------------------------------------------------

def _network(r1, c1, c2, load):
    """State matrices of [v(C1), vctrl, v(load_c)] driven by the pump current."""
    if load is None:
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)],
                      [1 / (r1 * c2), -1 / (r1 * c2)]])
        b = np.array([0.0, 1 / c2])
    else:
        rl, cl = load
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                      [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (rl * c2), 1 / (rl * c2)],
                      [0.0, 1 / (rl * cl), -1 / (rl * cl)]])
        b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def _simulate(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, load, ratio, resolution,
              pump=None, rest=None):
    """Run the sampled loop; return vctrl a quarter period before each edge, and each edge's error."""
    _check_loop(icp, kvco, r1, c1, c2, ratio, load, 0.0)
    if pump is not None:
        if not isinstance(pump, PumpCurve):
            raise MeasureError("the pump must be a PumpCurve")
        if rest is None or not np.isfinite(rest):
            raise MeasureError("a pump table needs the vctrl at rest")
        low, high = pump.reach
        if not low <= rest <= high:
            raise MeasureError(f"vctrl at rest ({rest:.3f} V) lies outside the pump's reach "
                               f"{low:.3f}-{high:.3f} V")
    _positive(period=period, resolution=resolution)
    load = _load(load)
    if not float(cycles).is_integer() or not float(step_cycle).is_integer():
        raise MeasureError("cycles and step_cycle must be whole numbers")
    cycles, step_cycle = int(cycles), int(step_cycle)
    if step_cycle < 1 or cycles <= step_cycle:
        raise MeasureError("the step must come at a reference edge inside the run")
    if not (np.isfinite(step) and abs(step) < 0.5 * period):
        raise MeasureError("the phase step must be finite and under half a period")
    if resolution > period / 100:
        raise MeasureError("the time step must be under a hundredth of the period")

    # Exact update of the filter over one time step with a constant current,
    # so a drawn C2 near zero does not make the step unstable.
    a, b = _network(r1, c1, c2, load)
    size = a.shape[0]
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a
    block[:size, size] = b
    whole = expm(block * resolution)
    transition, current_drive = whole[:size, :size], whole[:size, size]
    tuned = size - 1

    fvco = ratio / period
    index = np.arange(1, cycles + 2)
    ref_edges = period * index + np.where(index >= step_cycle, step, 0.0)
    samples = period * np.arange(1, cycles + 1) - 0.25 * period
    limit = int(np.ceil((ref_edges[cycles - 1] + 0.5 * period) / resolution)) + 2

    ref_list = ref_edges.tolist()
    state = np.zeros(size)
    div_phase = 0.0
    drive = 0
    ref_index = 0
    sample_index = 0
    vctrl = np.zeros(cycles)
    div_edges = []
    t = 0.0
    for _ in range(limit):
        t_next = t + resolution
        while sample_index < cycles and samples[sample_index] <= t_next:
            vctrl[sample_index] = state[1]
            sample_index += 1

        # detector events inside this step
        up_time = down_time = 0.0
        moment = t
        rate = (fvco + kvco * state[tuned]) / ratio
        while True:
            next_ref = ref_list[ref_index] if ref_index < len(ref_list) else math.inf
            next_div = moment + (math.floor(div_phase) + 1 - div_phase) / rate
            event = min(next_ref, next_div)
            end = min(event, t_next)
            if drive > 0:
                up_time += end - moment
            elif drive < 0:
                down_time += end - moment
            div_phase += rate * (end - moment)
            if event > t_next:
                break
            if event == next_ref:
                drive = min(drive + 1, 1)
                ref_index += 1
            else:
                div_phase = float(round(div_phase))
                div_edges.append(event)
                drive = max(drive - 1, -1)
            moment = event

        # The pump's current is taken at vctrl at the start of the step, and
        # vctrl is held inside the pump's reach.
        if pump is None:
            current = icp * (up_time - down_time) / resolution
        elif up_time or down_time:
            vctrl_now = rest + state[1]
            current = (float(pump.up(vctrl_now)) * up_time + float(pump.down(vctrl_now)) * down_time) / resolution
        else:
            current = 0.0
        state = transition @ state + current_drive * current
        if pump is not None:
            state[1] = min(max(state[1], low - rest), high - rest)
        t = t_next
        if sample_index == cycles and len(div_edges) >= cycles:
            break
    if sample_index < cycles or len(div_edges) < cycles:
        raise MeasureError("the step response ended before its last reference cycle")
    errors = np.asarray(div_edges[:cycles]) - ref_edges[:cycles]
    if np.max(np.abs(errors)) >= 0.5 * period:
        raise MeasureError("the loop slipped a cycle after the phase step")
    return vctrl, errors


def step_response(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, load=None, ratio=RATIO,
                  resolution=1e-12, pump=None, rest=None):
    """Change of vctrl after a reference phase step.

    The loop starts in lock with vctrl at rest. From reference edge
    step_cycle on, every reference edge comes step seconds later. A
    tri-state detector drives the pump into R1-C1 across C2 with the
    control-input load (load_r, load_c) on vctrl, and the VCO's excess
    frequency is kvco times the voltage on load_c (on vctrl without a load).
    Returns the change of vctrl a quarter period before each reference edge
    1..cycles, in the quiet part of the cycle, in volts.

    The pump gives icp in both directions, unless pump, a PumpCurve, is
    given. Its up and down currents then follow vctrl, which starts at
    rest, and vctrl is held within the pump's reach. Margin and bandwidth
    stay with icp.
    """
    vctrl, _ = _simulate(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, load, ratio, resolution,
                         pump, rest)
    return vctrl


def phase_step_response(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, load=None, ratio=RATIO,
                        resolution=1e-12, pump=None, rest=None):
    """Phase error at reference edges 1..cycles after the same step, in seconds.

    The error is the divider edge less its reference edge, positive when the
    divider is late, as kisora.measure.phase_error gives it.
    """
    _, errors = _simulate(icp, kvco, r1, c1, c2, step, period, cycles, step_cycle, load, ratio, resolution,
                          pump, rest)
    return errors
