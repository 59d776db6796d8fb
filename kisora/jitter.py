# ----------------------------------------------------------------------------
# jitter.py  Locked-loop phase noise by source and rms jitter
# ----------------------------------------------------------------------------

import numpy as np

from kisora import loop
from kisora.measure import MeasureError

BOLTZMANN  = 1.380649e-23
KELVIN     = 273.15

# ---- integration band --------------------------------------------------------
LOW        = 10e3
HIGH       = 40e6
PER_DECADE = 40

# ---- sources of the locked loop ----------------------------------------------
SOURCES    = ("vco", "pump", "reference", "filter", "divider", "buffer")

# Crystal reference assumed by the datasheet, (offset Hz, dBc/Hz), flat past
# the last point.
CRYSTAL    = ((1e3, -120.0), (1e4, -140.0), (1e5, -155.0))


class JitterError(MeasureError):
    pass


# ---- input checks -------------------------------------------------------------

def _frequencies(freq, least=2):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1:
        raise JitterError(f"the frequencies must be a flat list, not shape {freq.shape}")
    if freq.size < least:
        raise JitterError(f"{freq.size} frequencies given; at least {least} are needed")
    if not np.all(np.isfinite(freq)):
        raise JitterError("a frequency is NaN or infinite")
    if np.any(freq <= 0):
        raise JitterError("every frequency must be positive")
    if np.any(np.diff(freq) <= 0):
        raise JitterError("the frequencies must increase from point to point")
    return freq


def _density(freq, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != freq.shape:
        raise JitterError(f"{name}: {values.size} values for {freq.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{name}: a value is NaN or infinite")
    if np.any(values < 0):
        raise JitterError(f"{name}: a density is negative")
    return values


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise JitterError(f"{name} must be a positive number, not {value!r}")


# ---- grids and spectra ------------------------------------------------------------

def offsets(low=LOW, high=HIGH, per_decade=PER_DECADE):
    """Log-spaced offsets from low to high, both ends included."""
    _positive(low=low, high=high)
    if high <= low:
        raise JitterError(f"the band {low:g}-{high:g} Hz is empty")
    count = max(2, int(np.ceil(per_decade * np.log10(high / low))) + 1)
    return np.geomspace(low, high, count)


def from_dbc(level):
    level = np.asarray(level, dtype=float)
    if level.size == 0:
        raise JitterError("no phase-noise level given")
    if np.any(np.isnan(level)) or np.any(level == np.inf):
        raise JitterError("a phase-noise level is NaN or +infinity")
    return 10.0 ** (level / 10.0)


def to_dbc(power):
    power = np.asarray(power, dtype=float)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power)


def resample(freq, power, grid):
    """power(freq) on grid, straight between points on log-log axes.

    A zero density is carried linearly, and the grid must lie inside freq.
    """
    freq = _frequencies(freq)
    power = _density(freq, power, "spectrum")
    grid = _frequencies(grid, least=1)
    if grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise JitterError(f"the spectrum covers {freq[0]:g}-{freq[-1]:g} Hz, not {grid[0]:g}-{grid[-1]:g} Hz")
    if np.all(power > 0):
        return np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    return np.interp(np.log(grid), np.log(freq), power)


def crystal(freq, points=CRYSTAL):
    """L(f) of the assumed crystal reference as a power ratio, flat outside its points."""
    freq = _frequencies(freq, least=1)
    corner = np.array([f for f, _ in points])
    level = np.array([value for _, value in points])
    return from_dbc(np.interp(np.log(freq), np.log(corner), level))


def edge_jitter(sigma, rate):
    """L(f) of uncorrelated white timing noise sigma (s rms) on edges at rate (Hz).

    Sampled once an edge, the phase (2 pi rate sigma) spreads over the band
    up to rate / 2, so S_phi = 2 (2 pi rate sigma)^2 / rate and L = S_phi / 2.
    """
    if not (np.isfinite(sigma) and sigma >= 0):
        raise JitterError(f"the edge jitter must be zero or more, not {sigma!r}")
    _positive(rate=rate)
    return float((2 * np.pi * rate * sigma) ** 2 / rate)


def gated(white, flicker, duty):
    """Baseband density of a noise current that reaches vctrl for a share duty of each period.

    Broadband noise keeps duty of its power; noise much slower than the
    period is scaled in amplitude, so by duty squared in power.
    """
    if not (np.isfinite(duty) and 0 < duty <= 1):
        raise JitterError(f"the on-time share must lie in (0, 1], not {duty!r}")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != flicker.shape:
        raise JitterError("the white and flicker densities differ in shape")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise JitterError("a white or flicker density is NaN or infinite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a white or flicker density is negative")
    return duty * white + duty ** 2 * flicker


def thermal(resistance, temp):
    """4kTR of a resistor in V^2/Hz at temp in degrees C."""
    _positive(resistance=resistance)
    return 4 * BOLTZMANN * (temp + KELVIN) * resistance


# ---- closed-loop transfers ------------------------------------------------------------

class Loop:
    """The model bench's small-signal loop: Icp in A, Kvco in Hz/V, load (load_r, load_c)."""

    def __init__(self, icp, kvco, r1, c1, c2, ratio=loop.RATIO, load=None, delay=0.0):
        loop._check_loop(icp, kvco, r1, c1, c2, ratio, load, delay)
        self.icp, self.kvco, self.ratio = icp, kvco, ratio
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.load, self.delay = load, delay

    def open(self, freq):
        return loop.open_loop(freq, self.icp, self.kvco, self.r1, self.c1, self.c2, self.ratio, self.load,
                              self.delay)

    def reference(self, freq):
        """Output phase over phase at the detector's input: N G / (1 + G), a low-pass."""
        gain = self.open(freq)
        return self.ratio * gain / (1.0 + gain)

    def vco(self, freq):
        """Output phase over the free-running VCO's phase: 1 / (1 + G), a high-pass."""
        return 1.0 / (1.0 + self.open(freq))

    def current(self, freq):
        """Output phase (rad) per A of noise current into vctrl."""
        freq = _frequencies(freq, least=1)
        s = 2j * np.pi * freq
        network = loop.vctrl_impedance(freq, self.r1, self.c1, self.c2, self.load) * loop.tuning_transfer(
            freq, self.load)
        return 2 * np.pi * self.kvco * network / s * self.vco(freq)

    def resistor(self, freq):
        """Output phase (rad) per V of noise in series with R1, a band-pass."""
        freq = _frequencies(freq, least=1)
        s = 2j * np.pi * freq
        return self.current(freq) / (self.r1 + 1.0 / (s * self.c1))


def shaped(model, freq, kind, density):
    """L(f) at the output, as a power ratio, of one source through the locked loop.

    kind names where the source acts and the unit of its density:
    "reference" (L at the detector's input), "vco" (L of the free-running
    VCO), "current" (A^2/Hz into vctrl), "resistor" (V^2/Hz in series with
    R1) and "output" (L added after the loop).
    """
    freq = _frequencies(freq, least=1)
    density = _density(freq, density, kind)
    if kind == "reference":
        return np.abs(model.reference(freq)) ** 2 * density
    if kind == "vco":
        return np.abs(model.vco(freq)) ** 2 * density
    if kind == "current":
        return np.abs(model.current(freq)) ** 2 * density / 2
    if kind == "resistor":
        return np.abs(model.resistor(freq)) ** 2 * density / 2
    if kind == "output":
        return density.copy()
    raise JitterError(f"no source kind {kind!r}")


# ---- integration ---------------------------------------------------------------------------

def integral(freq, power, low=LOW, high=HIGH):
    """Integral of power(f) from low to high, each step taken as a power law.

    The power law is exact for a flat, 1/f^2 or 1/f^3 spectrum; a step with
    a zero end is taken as a straight line.
    """
    freq = _frequencies(freq)
    power = _density(freq, power, "spectrum")
    _positive(low=low, high=high)
    if high <= low:
        raise JitterError(f"the band {low:g}-{high:g} Hz is empty")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum covers {freq[0]:g}-{freq[-1]:g} Hz, not {low:g}-{high:g} Hz")

    inner = freq[(freq > low) & (freq < high)]
    grid = np.concatenate(([low], inner, [high]))
    values = resample(freq, power, grid)
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    return float(total)


def rms_jitter(freq, power, carrier, low=LOW, high=HIGH):
    """rms jitter (s) of a single-sideband L(f), given as a power ratio, from low to high."""
    _positive(carrier=carrier)
    return float(np.sqrt(2 * integral(freq, power, low, high)) / (2 * np.pi * carrier))


def rms_jitter_dbc(freq, level, carrier, low=LOW, high=HIGH):
    """rms jitter (s) of L(f) given in dBc/Hz."""
    freq = _frequencies(freq)
    level = np.asarray(level, dtype=float)
    if level.shape != freq.shape:
        raise JitterError(f"{level.size} levels for {freq.size} frequencies")
    return rms_jitter(freq, from_dbc(level), carrier, low, high)


def budget(freq, spectra, carrier, names=SOURCES, low=LOW, high=HIGH):
    """Each source's jitter and the total (s), from output spectra by source.

    spectra maps every name to its L(f) at the output as a power ratio. The
    total integrates the summed spectrum, so it equals the root sum of
    squares of the shares.
    """
    freq = _frequencies(freq)
    missing = [name for name in names if name not in spectra]
    if missing:
        raise JitterError(f"no spectrum for {', '.join(missing)}")
    unknown = [name for name in spectra if name not in names]
    if unknown:
        raise JitterError(f"spectra of unknown sources: {', '.join(unknown)}")
    shares = {name: rms_jitter(freq, _density(freq, spectra[name], name), carrier, low, high) for name in names}
    total_power = np.sum([np.asarray(spectra[name], dtype=float) for name in names], axis=0)
    return shares, rms_jitter(freq, total_power, carrier, low, high)
