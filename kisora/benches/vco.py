# ----------------------------------------------------------------------------
# vco.py  VCO tuning bench, 16 bands by 9 control points
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import measure, spice, vco

VCTRL  = [0.4, 0.5, 0.65, 0.8, 0.9, 1.0, 1.15, 1.3, 1.4]
BANDS  = range(16)
STEP   = 4.4e-12
SETTLE = 6e-9
STOP   = 7.5e-9

# bands whose amplitude is also taken at the preset tail code
PRESET_BANDS = (0, 15)


def levels(prefix, code, vdd):
    return [f"alter v{prefix}{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(4)]


def point(name, band, vctrl, tail, vdd):
    lines = levels("b", band, vdd) + levels("t", tail, vdd)
    lines += [
        f"alter vctrl dc={vctrl}",
        f"tran {STEP:g} {STOP:g} {SETTLE - 1e-9:g} {STEP:g}",
        "let vd = v(tankp) - v(tankn)",
        "let idd = -i(vcore)",
        f"wrdata {name}.txt vd idd",
        "destroy all",
    ]
    return lines


def deck(info, runs):
    control = []
    for name, band, vctrl, tail in runs:
        control += point(name, band, vctrl, tail, info["vdd"])
    sources = "\n".join(f"V{prefix}{k} {prefix}{k} 0 0" for prefix in "bt" for k in range(4))
    return f"""* VCO tuning curves
{spice.preamble(info, ["spice/coil.spice", "spice/vco.spice"])}
Vdd   vdd  0 {{vdd}}
Vcore vddc 0 {{vdd}}
Iref  vdd itail 50u
{sources}
Vctrl vctrl 0 0.9
Xvco tankp tankn b0 b1 b2 b3 t0 t1 t2 t3 vctrl itail vddc 0 vco
{vco.load_lines("tankp", "tankn")}

* small differential kick so the tank grows into its own amplitude
.ic v(tankp)={{vdd / 2 + 0.025}} v(tankn)={{vdd / 2 - 0.025}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def read(folder, name):
    data = spice.read_wrdata(folder / f"{name}.txt")
    time, vd = data["time"], data["vd"]
    keep = time >= SETTLE
    freq = measure.frequency(time[keep], vd[keep], 0.0)
    amp = vco.amplitude(time, vd, SETTLE)
    idd = float(np.mean(data["idd"][keep]))
    return freq, amp, idd


def main():
    info = spice.corner()
    folder = info["folder"] / "tuning"

    runs = [(f"b{band:02d}_v{index}", band, vctrl, vco.TAIL_NOMINAL)
            for band in BANDS for index, vctrl in enumerate(VCTRL)]
    runs += [(f"preset_b{band:02d}", band, 0.9, vco.TAIL_PRESET) for band in PRESET_BANDS]
    spice.run(deck(info, runs), folder, "tuning", minutes=11)

    table = np.zeros((len(BANDS), len(VCTRL)))
    amps, currents = [], []
    for name, band, vctrl, tail in runs[:len(BANDS) * len(VCTRL)]:
        freq, amp, idd = read(folder, name)
        table[band, VCTRL.index(vctrl)] = freq
        amps.append(amp)
        currents.append(idd)
    preset = [read(folder, name)[1] for name, *_ in runs[len(BANDS) * len(VCTRL):]]
    np.savetxt(folder / "tuning_table.txt", table, header="rows band 0..15, columns vctrl " +
               " ".join(f"{v:g}" for v in VCTRL))

    overlap, pair = vco.band_overlap(VCTRL, table)
    middle = table[:, VCTRL.index(0.9)]
    steps = 100 * (middle[:-1] / middle[1:] - 1)
    spans = 100 * (table.max(axis=1) / table.min(axis=1) - 1)
    span_steps = min(spans[band] / steps[min(band, len(steps) - 1)] for band in BANDS)

    figures = {
        "f_low_ghz":        table.min() / 1e9,
        "f_high_ghz":       table.max() / 1e9,
        "overlap_pct":      overlap,
        "overlap_band":     pair,
        "band_step_min_pct": steps.min(),
        "band_step_max_pct": steps.max(),
        "span_steps_min":   span_steps,
        "amp_min_v":        min(amps),
        "amp_preset_v":     min(preset),
        "core_ma":          1e3 * float(np.mean(currents)),
    }
    gains = []
    for band in BANDS:
        spread, mean = vco.kvco_spread(VCTRL, table[band])
        gains.append(mean)
        figures[f"kvco_peak_v_b{band:02d}"] = vco.kvco_peak(VCTRL, table[band])
        figures[f"kvco_spread_pct_b{band:02d}"] = spread
    figures["kvco_min_mhz_v"] = min(gains) / 1e6
    figures["kvco_max_mhz_v"] = max(gains) / 1e6
    figures["kvco_spread_max_pct"] = max(figures[f"kvco_spread_pct_b{band:02d}"] for band in BANDS)
    figures["kvco_peak_v_min"] = min(figures[f"kvco_peak_v_b{band:02d}"] for band in BANDS)
    figures["kvco_peak_v_max"] = max(figures[f"kvco_peak_v_b{band:02d}"] for band in BANDS)

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, vco.TankError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
