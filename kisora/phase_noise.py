# ----------------------------------------------------------------------------
# phase_noise.py  ISF extraction and phase-noise arithmetic
# ----------------------------------------------------------------------------

import numpy as np

from kisora.measure import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

class NoiseError(MeasureError):
    pass


def _vector(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise NoiseError(f"{name} must be a flat list, not shape {array.shape}")
    if array.size < least:
        raise NoiseError(f"{name} holds {array.size} values; at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a NaN or an infinity")
    return array


# ---- kicks -------------------------------------------------------------------

def kick_steps(crossings, kicks, skip=2, span=4):
    """Shift of the crossing times caused by each kick, and the mean period.

    crossings are the rising zero crossings of the tank over the whole kicked
    run, kicks the times of the kicks. Around each kick, up to span crossings
    on either side are fitted with one straight line and a step at the kick.
    The first skip crossings after a kick are left out, since the phase keeps
    moving for a few cycles while the amplitude recovers, and the crossings
    before a kick must come skip or more cycles after the kick before it.
    A positive step means the crossings after the kick come later. Returns
    (steps in s, period in s).
    """
    crossings = _vector("crossings", crossings, least=4)
    kicks = _vector("kicks", kicks)
    if np.any(np.diff(crossings) <= 0):
        raise NoiseError("the crossing times do not increase")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kick times do not increase")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise NoiseError("every kick must fall between the first and the last crossing")

    after = np.searchsorted(crossings, kicks)
    if after[0] < 2 or np.any(np.diff(after) < skip + 2):
        raise NoiseError(f"kicks must be at least {skip + 2} cycles apart, with two crossings before the first")
    if crossings.size - after[-1] < skip + 2:
        raise NoiseError(f"the run must hold at least {skip + 2} crossings after the last kick")

    steps = []
    slopes = []
    for k, first in enumerate(after):
        earliest = 0 if k == 0 else after[k - 1] + skip
        latest = crossings.size if k == after.size - 1 else after[k + 1]
        before = np.arange(max(earliest, first - span), first)
        behind = np.arange(first + skip, min(latest, first + skip + span))
        index = np.concatenate([before, behind])
        design = np.column_stack([np.ones(index.size), index - first, index >= first])
        solution, *_ = np.linalg.lstsq(design, crossings[index], rcond=None)
        slopes.append(solution[1])
        steps.append(solution[2])
    period = float(np.mean(slopes))
    if not period > 0:
        raise NoiseError("the fitted period is not positive")
    return np.array(steps), period


def kick_phases(crossings, kicks):
    """Phase of each kick in cycles (0 to 1) after the rising crossing before it.

    The cycle's length is taken from the cycle before, which the kick has
    not moved."""
    crossings = _vector("crossings", crossings, least=3)
    kicks = _vector("kicks", kicks)
    if np.any(np.diff(crossings) <= 0):
        raise NoiseError("the crossing times do not increase")
    index = np.searchsorted(crossings, kicks) - 1
    if np.any(index < 1) or np.any(index >= crossings.size - 1):
        raise NoiseError("a kick lies outside the crossings")
    phases = (kicks - crossings[index]) / (crossings[index] - crossings[index - 1])
    return np.clip(phases, 0.0, np.nextafter(1.0, 0.0))


def isf(phases, steps, charges, period):
    """Phase shift per unit charge (rad/C) against phase, sorted by phase.

    steps are the crossing shifts of kick_steps and charges the signed charge
    of each kick, positive into the node whose rising crossing is read. A
    later crossing is a phase lag, so a kick that delays the crossings has a
    negative sensitivity.
    """
    phases = _vector("phases", phases, least=4)
    steps = _vector("steps", steps, least=4)
    charges = _vector("charges", charges, least=4)
    if not (phases.size == steps.size == charges.size):
        raise NoiseError(f"{phases.size} phases, {steps.size} steps and {charges.size} charges differ in number")
    if np.any(charges == 0):
        raise NoiseError("a kick has no charge")
    if not period > 0:
        raise NoiseError("the period must be positive")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise NoiseError("phases must lie in [0, 1) cycle")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) == 0):
        raise NoiseError("two kicks fall at the same phase")
    shift = -2 * np.pi * steps / period
    return phases[order], (shift / charges)[order]


def resample(phases, values, points):
    """Periodic linear interpolation of values(phases) onto points equal phases."""
    phases = _vector("phases", phases, least=2)
    values = _vector("values", values, least=2)
    if phases.size != values.size:
        raise NoiseError("phases and values differ in number")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseError("phases must increase inside [0, 1)")
    grid = np.arange(points) / points
    return np.interp(grid, phases, values, period=1.0)


def rms(values):
    values = _vector("values", values)
    return float(np.sqrt(np.mean(values ** 2)))


# ---- phase noise -----------------------------------------------------------------
# Densities are single-sided. L is the single-sideband phase noise as a power
# ratio, S_phi / 2.

def white(sensitivity, density, offset):
    """L(offset) from a white cyclostationary current noise at the kicked node.

    sensitivity (rad/C) and density (A^2/Hz) are sampled at the same equally
    spaced phases over one cycle.
    """
    sensitivity = _vector("sensitivity", sensitivity, least=2)
    density = _vector("density", density, least=2)
    if sensitivity.size != density.size:
        raise NoiseError(f"{sensitivity.size} sensitivities and {density.size} densities differ in number")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    if not offset > 0:
        raise NoiseError("the offset must be positive")
    return float(np.mean(sensitivity ** 2 * density) / (2 * (2 * np.pi * offset) ** 2))


def flicker(sensitivity, amplitudes, offset):
    """L(offset) from slow noise sources, each with its own modulation over the cycle.

    amplitudes holds one row for every independent source: the square root
    of its density at the offset (A/sqrt(Hz)) at each phase. Each source is
    weighted by the mean of the sensitivity over the cycle that it sees.
    """
    sensitivity = _vector("sensitivity", sensitivity, least=2)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim == 1:
        amplitudes = amplitudes[np.newaxis, :]
    if amplitudes.ndim != 2 or amplitudes.shape[1] != sensitivity.size:
        raise NoiseError(f"amplitudes of shape {amplitudes.shape} do not fit {sensitivity.size} phases")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise NoiseError("an amplitude is negative or not finite")
    if not offset > 0:
        raise NoiseError("the offset must be positive")
    weights = amplitudes @ sensitivity / sensitivity.size
    return float(np.sum(weights ** 2) / (2 * (2 * np.pi * offset) ** 2))


def modulation(gain, density, offset):
    """L(offset) from a noise voltage at a node whose frequency gain is gain (Hz/V)."""
    if not (np.isfinite(gain) and np.isfinite(density)):
        raise NoiseError("the gain or the density is not finite")
    if density < 0:
        raise NoiseError("the density is negative")
    if not offset > 0:
        raise NoiseError("the offset must be positive")
    return float(gain ** 2 * density / (2 * offset ** 2))


def dbc(value):
    if not value > 0:
        raise NoiseError(f"{value!r} is not a positive power ratio")
    return 10 * np.log10(value)


def tank_estimate(frequency, inductance, quality, amplitude, offset, temp):
    """L(offset) of the tank's own loss at the given amplitude, from its noise-to-carrier ratio.

    inductance is differential and amplitude the differential peak. The
    thermal noise of the tank, kT/C, over the carrier's square gives the
    noise-to-carrier ratio, and its spread over the tank's bandwidth omega/Q
    gives L = NCR (omega / Q) / (offset in rad/s)^2.
    """
    for name, value in (("frequency", frequency), ("inductance", inductance), ("quality", quality),
                        ("amplitude", amplitude), ("offset", offset)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"the {name} must be positive")
    omega = 2 * np.pi * frequency
    capacitance = 1 / (omega ** 2 * inductance)
    ratio = BOLTZMANN * (temp + KELVIN) / (capacitance * amplitude ** 2)
    return float(ratio * omega / quality / (2 * np.pi * offset) ** 2)


# ---- slow sources through a measured gain --------------------------------------

def gain(nominal, pushed, push):
    """Frequency gain of a node, Hz per unit of push, from the unpushed and pushed frequencies (Hz)."""
    for name, value in (("nominal frequency", nominal), ("pushed frequency", pushed)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"the {name} {value!r} is not a positive frequency")
    if not (np.isfinite(push) and push != 0):
        raise NoiseError(f"the push {push!r} is not a finite non-zero step")
    return float((pushed - nominal) / push)


def current_share(pushing, density, offset):
    """L(offset) from a noise current (A^2/Hz) into a node whose pushing is pushing (Hz/A)."""
    return modulation(pushing, density, offset)


def baseband(white_power, flicker_amplitude):
    """Low-frequency density of cyclostationary sources sampled at equal phases over one cycle.

    white_power holds each source's white density (unit^2/Hz) and
    flicker_amplitude the square root of its flicker density at the offset,
    one row a source and one column a phase. The white parts of every
    harmonic fold to the offset, so their mean over the cycle is taken; a
    slow part acts through its mean amplitude. Returns one density a source.
    """
    white_power = np.atleast_2d(np.asarray(white_power, dtype=float))
    flicker_amplitude = np.atleast_2d(np.asarray(flicker_amplitude, dtype=float))
    if white_power.shape != flicker_amplitude.shape or white_power.ndim != 2 or white_power.shape[1] < 1:
        raise NoiseError(f"white densities of shape {white_power.shape} and flicker amplitudes of "
                         f"shape {flicker_amplitude.shape} do not match")
    for name, values in (("white density", white_power), ("flicker amplitude", flicker_amplitude)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"a {name} is negative or not finite")
    return np.mean(white_power, axis=1) + np.mean(flicker_amplitude, axis=1) ** 2


def allowed_density(pushing, others, offset, limit_dbc):
    """Amplitude density (unit/sqrt(Hz)) of one more source through pushing that brings L to limit_dbc.

    others is L(offset) of every other source. Zero when they reach the limit alone.
    """
    if not (np.isfinite(pushing) and pushing != 0):
        raise NoiseError(f"the pushing {pushing!r} is not finite and non-zero")
    if not (np.isfinite(others) and others >= 0):
        raise NoiseError(f"the other sources' noise {others!r} is not a power ratio")
    if not offset > 0:
        raise NoiseError("the offset must be positive")
    room = 10 ** (limit_dbc / 10) - others
    if room <= 0:
        return 0.0
    return float(np.sqrt(room * 2 * offset ** 2) / abs(pushing))
