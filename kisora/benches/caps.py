# ----------------------------------------------------------------------------
# caps.py  Bank overlap from the drawn cell's differential capacitance
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice, vco

FREQ    = 4e9
VCTRL   = [0.4, 0.65, 0.9, 1.15, 1.4]
BANDS   = range(16)
STEP    = 5e-12            # 50 points a cycle
STOP    = 2e-9
CYCLES  = 4                # fundamental over the last CYCLES periods

# Tank drive at each corner: differential peak amplitude and common mode (V).
# Both are the mean of bands 0 and 15 at the preset tail code and vctrl 0.4 V
# and 1.4 V, from a transient of the schematic core, bank, coil and loads on
# commit f683cd4 (ss and ff run with the typical resistors and MIMs).
TANK = {
    "tt":   (1.77, 0.96),
    "slow": (1.70, 0.905),
    "fast": (1.76, 1.05),
}


class CapsError(ValueError):
    pass


# ---- measurements ------------------------------------------------------------

def fundamental(time, value, freq, cycles):
    """In-phase and quadrature amplitudes of value at freq over the last cycles periods.

    Returns (a, b) with value ~ a sin(wt) + b cos(wt); the waveform is
    resampled on a uniform grid of 64 points a period first."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise CapsError("time and value must be two equal flat arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CapsError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise CapsError("time does not increase")
    span = cycles / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise CapsError(f"the waveform is shorter than {cycles} periods")
    points = 64 * cycles
    grid = time[-1] - span + span * np.arange(points) / points
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * grid
    return 2 * np.mean(sample * np.sin(phase)), 2 * np.mean(sample * np.cos(phase))


def effective_capacitance(time, current_p, current_n, amplitude, freq, cycles):
    """Differential capacitance that the tank sees, from the currents into tankp and tankn.

    The drive is vp - vn = amplitude x sin(wt); half the difference of the
    two currents is the differential current, whose cosine part is w C amplitude."""
    differential = (np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float)) / 2
    _, quadrature = fundamental(time, differential, freq, cycles)
    return quadrature / (2 * np.pi * freq * amplitude)


def overlap(capacitance):
    """Least overlap of adjacent bands in percent of the band step.

    Row k holds band k's capacitance at each control voltage; a higher band
    holds more. The step is the distance between the middles of two bands'
    ranges. Returns (overlap in %, lower band of the pair)."""
    table = np.asarray(capacitance, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise CapsError("the table needs at least two bands and two control voltages")
    if not np.all(np.isfinite(table)):
        raise CapsError("the table holds a NaN or an infinity")
    low, high = table.min(axis=1), table.max(axis=1)
    middle = (low + high) / 2
    step = np.diff(middle)
    if np.any(step <= 0):
        raise CapsError("a higher band does not hold more capacitance")
    shares = 100 * (high[:-1] - low[1:]) / step
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst


# ---- drawn cell alone ------------------------------------------------------------

def deck(info, amplitude, common, runs):
    control = []
    for name, band, vctrl in runs:
        control += [f"alter vb{k} dc={info['vdd'] if (band >> k) & 1 else 0}" for k in range(4)]
        control += [f"alter vc dc={vctrl}",
                    f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
                    f"wrdata {name}.txt i(vp) i(vn)",
                    "destroy all"]
    sources = "\n".join(f"Vb{k} b{k} 0 0" for k in range(4))
    return f"""* vco_caps differential capacitance at {FREQ / 1e9:g} GHz
{spice.preamble(info)}
Vdd vdd 0 {{vdd}}
Vc  vctrl 0 0.9
{sources}
Vp tp 0 dc {common} sin({common} {amplitude / 2} {FREQ:g} 0 0 0)
Vn tn 0 dc {common} sin({common} {-amplitude / 2} {FREQ:g} 0 0 0)
Xcaps tp tn b0 b1 b2 b3 vctrl vdd 0 vco_caps

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def main():
    info = spice.corner()
    if info["name"] not in TANK:
        raise CapsError(f"no tank amplitude is recorded for corner {info['name']!r}")
    amplitude, common = TANK[info["name"]]
    folder = info["folder"] / "caps"

    runs = [(f"b{band:02d}_v{index}", band, vctrl) for band in BANDS for index, vctrl in enumerate(VCTRL)]
    spice.run(deck(info, amplitude, common, runs), folder, "caps", minutes=5)

    # ngspice's source current flows into the + node, so the current into the cell is -i
    table = np.zeros((len(BANDS), len(VCTRL)))
    for name, band, vctrl in runs:
        data = spice.read_wrdata(folder / f"{name}.txt")
        table[band, VCTRL.index(vctrl)] = effective_capacitance(
            data["time"], -data["i(vp)"], -data["i(vn)"], amplitude, FREQ, CYCLES)

    share, pair = overlap(table)
    middle = (table.min(axis=1) + table.max(axis=1)) / 2
    figures = {
        "overlap_pct":   share,
        "overlap_band":  pair,
        "amplitude_v":   amplitude,
        "common_v":      common,
        "c_min_ff":      1e15 * table.min(),
        "c_max_ff":      1e15 * table.max(),
        "step_min_ff":   1e15 * np.diff(middle).min(),
        "step_max_ff":   1e15 * np.diff(middle).max(),
        "span_b00_ff":   1e15 * np.ptp(table[0]),
        "span_b15_ff":   1e15 * np.ptp(table[15]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, CapsError, vco.TankError) as error:
        print(f"caps bench failed: {error}", file=sys.stderr)
        sys.exit(1)
