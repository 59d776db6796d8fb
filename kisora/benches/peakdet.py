# ----------------------------------------------------------------------------
# peakdet.py  Amplitude detector trip bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.bias import sample, trip_level
from kisora.measure import MeasureError

# ---- tank stimulus ---------------------------------------------------------------
FREQUENCY  = 4.0e9
SOURCE_OHM = 50
HEADROOM   = 0.2           # V, voltage-limited amplitude = vdd - HEADROOM
SHARES     = np.round(np.arange(1.00, 0.755, -0.01), 2)
FIRST      = 40e-9         # first step, hold capacitors charge from zero
HOLD       = 20e-9
STEP       = 5e-12         # 50 points a cycle

# tank common mode = vdd / 2 + offset
COMMON = {"": 0.15, "_cm_low": 0.05, "_cm_high": 0.25}


def stimulus(vlim):
    points, ends, start = [], [], 0.0
    for index, share in enumerate(SHARES):
        length = FIRST if index == 0 else HOLD
        points += [(start + (1e-10 if index else 0.0), share * vlim), (start + length, share * vlim)]
        start += length
        ends.append(start)
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points), np.array(ends)


def run(info, tag, common):
    vlim = info["vdd"] - HEADROOM
    pwl, ends = stimulus(vlim)
    name = f"peakdet{tag}"
    deck = f"""* amplitude detector, tank common mode {common:.3f} V
{spice.preamble(info)}
Vdd vdd 0 {{vdd}}
Vref_supply vbias 0 {{vdd}}
Iref vbias ibias 50u
Venv envelope 0 PWL({pwl})
Bp drivep 0 V = {common:.4f} + 0.5 * v(envelope) * sin(2 * pi * {FREQUENCY:g} * time)
Bn driven 0 V = {common:.4f} - 0.5 * v(envelope) * sin(2 * pi * {FREQUENCY:g} * time)
Rp drivep tankp {SOURCE_OHM}
Rn driven tankn {SOURCE_OHM}
Xdet tankp tankn amp_low ibias vdd 0 peakdet
Cload amp_low 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {ends[-1]:.6g}
let diff = v(tankp) - v(tankn)
let supply = -i(Vdd)
wrdata {name}.txt diff amp_low supply
quit
.endc
.end
"""
    spice.run(deck, info["folder"], name, minutes=4)
    data = spice.read_wrdata(info["folder"] / f"{name}.txt")
    time = data["time"]

    levels, flags = [], []
    begin = 0.0
    for end in ends:
        window = (time >= 0.5 * (begin + end)) & (time <= end)
        if np.count_nonzero(window) < 10:
            raise MeasureError(f"{name}: too few samples in the step ending at {end:g} s")
        levels.append(data["diff"][window].max())
        flags.append(bool(sample(time, data["amp_low"], end - 0.2e-9)[0] > 0.5 * info["vdd"]))
        begin = end
    trip = trip_level(levels, flags)

    last = time >= ends[-2]
    power = info["vdd"] * data["supply"][last].mean()
    return vlim, trip, power


def main():
    info = spice.corner()
    figures = {}
    for tag, offset in COMMON.items():
        vlim, trip, power = run(info, tag, 0.5 * info["vdd"] + offset)
        if tag == "":
            figures["vlim_v"] = vlim
            figures["trip_v"] = trip
            figures["power_mw"] = power * 1e3
        figures[f"trip_pct{tag}"] = 100 * trip / vlim
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"peakdet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
