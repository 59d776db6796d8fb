# ----------------------------------------------------------------------------
# peakdet.py  Amplitude detector trip bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice, trim
from kisora.bias import sample, trip_level
from kisora.measure import MeasureError

# ---- tank stimulus ---------------------------------------------------------------
FREQUENCY  = 4.0e9
SOURCE_OHM = 50
SHARES     = np.round(np.arange(0.93, 0.7975, -0.005), 3)
FIRST      = 30e-9         # first step, hold capacitors charge from the operating point
HOLD       = 16e-9         # the comparator needs about 10 ns for a 0.5 % step
STEP       = 5e-12         # 50 points a cycle

# offset from the VCO's own tank common mode
COMMON = {"": 0.0, "_cm_low": -0.1, "_cm_high": 0.1}

OUTPUTS = ["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_cp", "ib_clk"]


def stimulus(vlim):
    points, ends, start = [], [], 0.0
    for index, share in enumerate(SHARES):
        length = FIRST if index == 0 else HOLD
        points += [(start + (1e-10 if index else 0.0), share * vlim), (start + length, share * vlim)]
        start += length
        ends.append(start)
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points), np.array(ends)


def run(info, tag, vlim, common):
    pwl, ends = stimulus(vlim)
    name = f"peakdet{tag}"
    diodes = "\n".join(f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5"
                       for net in OUTPUTS if net != "ib_pk")
    deck = f"""* amplitude detector, tank common mode {common:.3f} V
{spice.preamble(info)}
Vdd   vdd   0 {{vdd}}
Vbias vbias 0 {{vdd}}

* bias cell at the corner, on its own supply so power_mw is the detector's
Xbias {' '.join(OUTPUTS)} vbias 0 bias
{diodes}

Venv envelope 0 PWL({pwl})
Bp drivep 0 V = {common:.4f} + 0.5 * v(envelope) * sin(2 * pi * {FREQUENCY:g} * time)
Bn driven 0 V = {common:.4f} - 0.5 * v(envelope) * sin(2 * pi * {FREQUENCY:g} * time)
Rp drivep tankp {SOURCE_OHM}
Rn driven tankn {SOURCE_OHM}
Xdet tankp tankn amp_low ib_pk vdd 0 peakdet
Cload amp_low 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn amp_low vdd#branch
tran {STEP:g} {ends[-1]:.6g}
let diff = v(tankp) - v(tankn)
let supply = -i(Vdd)
wrdata {name}.txt diff amp_low supply
quit
.endc
.end
"""
    spice.run(deck, info["folder"], name, minutes=3)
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
    return trip, power


def input_load(info, common):
    """Small-signal load of one detector input at FREQUENCY, driven differentially."""
    diodes = "\n".join(f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5"
                       for net in OUTPUTS if net != "ib_pk")
    deck = f"""* amplitude detector input load at {FREQUENCY:g} Hz
{spice.preamble(info)}
Vdd   vdd   0 {{vdd}}
Vbias vbias 0 {{vdd}}
Xbias {' '.join(OUTPUTS)} vbias 0 bias
{diodes}
Vp tankp 0 dc {common:.4f} ac 0.5
Vn tankn 0 dc {common:.4f} ac 0.5 180
Xdet tankp tankn amp_low ib_pk vdd 0 peakdet
Cload amp_low 0 5f
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let y = -i(vp) / 0.5
let input_ff = imag(y) / (2 * pi * {FREQUENCY:g}) * 1e15
let input_us = real(y) * 1e6
echo "input_ff = $&input_ff"
echo "input_us = $&input_us"
quit
.endc
.end
"""
    found = spice.measures(spice.run(deck, info["folder"], "peakdet_input", minutes=2))
    missing = [key for key in ("input_ff", "input_us") if key not in found]
    if missing:
        raise spice.SimulationError(f"peakdet_input: no value for {', '.join(missing)}")
    return found["input_ff"], found["input_us"]


def main():
    info = spice.corner()
    vlim, common, current = trim.voltage_limit(info, info["folder"] / "limit")
    figures = {"vlim_v": vlim, "vlim_cm_v": common, "vlim_ma": current * 1e3}
    figures["input_ff"], figures["input_us"] = input_load(info, common)
    for tag, offset in COMMON.items():
        trip, power = run(info, tag, vlim, common + offset)
        if tag == "":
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
