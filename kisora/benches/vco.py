# ----------------------------------------------------------------------------
# vco.py  VCO tuning bench, 16 bands by 9 control points
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from kisora import loop, measure, spice, trim, vco

VCTRL   = [0.4, 0.5, 0.65, 0.8, 0.9, 1.0, 1.15, 1.3, 1.4]
BANDS   = range(16)
STEP    = 4.4e-12
LANDING = (0.5, 1.3)

# Each band is one transient with vctrl stepped up through VCTRL, and every
# level is measured over its last WINDOW. The first level is held for FIRST,
# because the core's bias nodes need about 20 ns after the kick to bring the
# frequency within 0.01 % (after 6 ns it reads 0.35 % low). A later step only
# waits for the varactor gates.
FIRST   = 20e-9
HOLD    = 6e-9
WINDOW  = 1.5e-9
EDGE    = 100e-12

# bands run at the preset tail code, for the amplitude at PRESET_VCTRL and the
# tank device voltages at every point of PRESET_POINTS
PRESET_BANDS  = (0, 15)
PRESET_VCTRL  = 0.9
PRESET_POINTS = (0.4, 0.9, 1.4)
PRESET_SETTLE = 6e-9

# Supply pushing at the lock band. Each supply is its own run from the operating
# point, and the bank plates settle slowly after the kick, so the runs are long.
# At tt the slope after 24 ns lay within 1 % of a 30 ns run, and after 6 ns it
# read 36 % steep.
TARGET      = 4.0e9
PUSH_STEP   = 0.05
PUSH_SETTLE = 24e-9

# a tail reference below this means the bias cell did not start
LEAST_REFERENCE = 5e-6


def level_ends():
    return [FIRST + k * HOLD for k in range(len(VCTRL))]


def staircase():
    ends = level_ends()
    points = [f"0 {VCTRL[0]}"]
    for k in range(1, len(VCTRL)):
        points += [f"{ends[k - 1]:g} {VCTRL[k - 1]}", f"{ends[k - 1] + EDGE:g} {VCTRL[k]}"]
    return "pwl(" + " ".join(points) + ")"


def codes(prefix, code, vdd):
    return [f"alter v{prefix}{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(4)]


def run_lines(name, band, tail, stop, save, vdd, alters=(), probes=()):
    saved = " ".join(["vd idd iref"] + [f"v({node})" for node in probes])
    return codes("b", band, vdd) + codes("t", tail, vdd) + list(alters) + [
        f"tran {STEP:g} {stop:g} {save:g} {STEP:g}",
        "let vd = v(tankp) - v(tankn)",
        "let idd = -i(vcore)",
        "let iref = i(vref)",
        f"wrdata {name}.txt {saved}",
        "destroy all",
    ]


def deck(info, runs, vctrl, stop, save, probes=()):
    """Runs are (name, band, tail) or (name, band, tail, alter lines run before the tran)."""
    control = ["save " + " ".join(["tankp tankn vcore#branch vref#branch"] + list(probes))]
    for name, band, tail, *alters in runs:
        control += run_lines(name, band, tail, stop, save, info["vdd"], *alters, probes=probes)
    sources = "\n".join(f"V{prefix}{k} {prefix}{k} 0 0" for prefix in "bt" for k in range(4))
    return f"""* VCO tuning curves
{spice.preamble(info, ["spice/coil.spice", "spice/vco.spice"])}
Vdd   vdd  0 {{vdd}}
Vcore vddc 0 {{vdd}}
{sources}
Vctrl vctrl 0 {vctrl}

* core on its own supply, its reference from the bias cell through an ammeter
{trim._vco_line("vddc")}
Vref ib_tail itail 0

{vco.stage_lines("tankp", "tankn")}

* small differential kick so the tank grows into its own amplitude
.ic v(tankp)={{vdd / 2 + 0.025}} v(tankn)={{vdd / 2 - 0.025}}
{vco.stage_start()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def measure_level(data, end):
    """Frequency, amplitude, core current and tail reference over the WINDOW that ends at end."""
    time = data["time"]
    keep = (time >= end - WINDOW) & (time <= end)
    reference = float(np.mean(data["iref"][keep]))
    if reference < LEAST_REFERENCE:
        raise spice.SimulationError(f"the bias cell gives {reference * 1e6:.3g} uA; it did not start")
    freq = measure.frequency(time[keep], data["vd"][keep], 0.0)
    amp = vco.amplitude(time[keep], data["vd"][keep], end - WINDOW)
    return freq, amp, float(np.mean(data["idd"][keep])), reference


def tuning(info, folder, tail, bands=BANDS, minutes=22):
    """Frequency table (a row for each of bands, by vctrl) with amplitudes, currents and references."""
    runs = [(f"band_{band:02d}", band, tail) for band in bands]
    ends = level_ends()
    spice.run(deck(info, runs, staircase(), ends[-1], ends[0] - WINDOW - 0.5e-9), folder, "tuning",
              minutes=minutes)
    table = np.zeros((len(runs), len(VCTRL)))
    amps, currents, references = [], [], []
    for row, (name, _, _) in enumerate(runs):
        data = spice.read_wrdata(folder / f"{name}.txt")
        for index, end in enumerate(ends):
            freq, amp, idd, reference = measure_level(data, end)
            table[row, index] = freq
            amps.append(amp)
            currents.append(idd)
            references.append(reference)
    return table, amps, currents, references


def vco_netlist(info):
    """The cells at the corner and the levels above them, as the decks include them."""
    paths = [info["netlist"], spice.ROOT / "spice" / "vco.spice", spice.ROOT / "spice" / "coil.spice"]
    return "\n".join(Path(path).read_text() for path in paths)


def preset(info, folder):
    """Least amplitude at PRESET_VCTRL and the tank device voltages, at the preset tail code.

    Returns the amplitude and, for every tank device, its worst (volts, device,
    pair, band, vctrl), worst device first.
    """
    devices = vco.tank_devices(vco_netlist(info), trim._vco_line("vddc"))
    points = [(f"preset_{band:02d}_{vctrl:g}".replace(".", "p"), band, vctrl)
              for band in PRESET_BANDS for vctrl in PRESET_POINTS]
    runs = [(name, band, vco.TAIL_PRESET, [f"alter vctrl dc={vctrl:g}"]) for name, band, vctrl in points]
    stop = PRESET_SETTLE + WINDOW
    spice.run(deck(info, runs, PRESET_VCTRL, stop, stop - WINDOW - 0.5e-9, vco.probe_nodes(devices)),
              folder, "preset", minutes=3)

    amplitudes, worst = [], {}
    for name, band, vctrl in points:
        data = spice.read_wrdata(folder / f"{name}.txt")
        amplitude = measure_level(data, stop)[1]
        if vctrl == PRESET_VCTRL:
            amplitudes.append(amplitude)
        keep = data["time"] >= stop - WINDOW
        for volts, device, pair in vco.device_voltages(devices, {key: wave[keep] for key, wave in data.items()}):
            if device not in worst or volts > worst[device][0]:
                worst[device] = (volts, device, pair, band, vctrl)
    return min(amplitudes), sorted(worst.values(), key=lambda item: -item[0])


def pushing(info, folder, tail, table):
    """Supply pushing (Hz/V) at the band and lock point that the loop picks for TARGET.

    Only the VCO's own supply moves, core and varactor wells together, while the
    bias cell and the loads stay at the corner's supply. Returns (pushing, band, vctrl).
    """
    band = loop.choose_band(list(BANDS), table[:, VCTRL.index(0.9)], TARGET)
    vlock, _ = loop.lock_point(loop.fit_tuning(VCTRL, table[band]), TARGET)
    supplies = [info["vdd"] - PUSH_STEP, info["vdd"] + PUSH_STEP]
    runs = [(f"push_{index}", band, tail, [f"alter vcore dc={supply:.4f}"]) for index, supply in enumerate(supplies)]
    stop = PUSH_SETTLE + WINDOW
    spice.run(deck(info, runs, f"{vlock:.4f}", stop, stop - WINDOW - 0.5e-9), folder, "pushing", minutes=3)
    freqs = [measure_level(spice.read_wrdata(folder / f"{name}.txt"), stop)[0] for name, *_ in runs]
    return vco.pushing(supplies, freqs), band, vlock


def main():
    info = spice.corner()
    folder = info["folder"] / "tuning"

    # The band search runs at the trimmed tail code, so the curves are taken there.
    trimmed = trim.find_trip(info, info["folder"] / "trim")
    tail = trimmed["trimmed"]

    table, amps, currents, references = tuning(info, folder, tail)
    amp_preset, worst = preset(info, folder)
    push, push_band, push_vctrl = pushing(info, folder, tail, table)
    vco.write_table(info["folder"] / "tuning_table.txt", info["name"], tail, VCTRL, table, trimmed["trip"])

    overlap, pair = vco.band_overlap(VCTRL, table)
    middle = table[:, VCTRL.index(0.9)]
    steps = 100 * (middle[:-1] / middle[1:] - 1)
    spans = 100 * (table.max(axis=1) / table.min(axis=1) - 1)
    span_steps = min(spans[band] / steps[min(band, len(steps) - 1)] for band in BANDS)

    figures = {
        "tail_code":         tail,
        "tail_ref_ua":       1e6 * float(np.mean(references)),
        "f_low_ghz":         table.min() / 1e9,
        "f_high_ghz":        table.max() / 1e9,
        "overlap_pct":       overlap,
        "overlap_band":      pair,
        "band_step_min_pct": steps.min(),
        "band_step_max_pct": steps.max(),
        "span_steps_min":    span_steps,
        "amp_min_v":         min(amps),
        "amp_preset_v":      amp_preset,
        "core_ma":           1e3 * float(np.mean(currents)),
        "device_v_max":      worst[0][0],
        "pushing_mhz_v":     push / 1e6,
        "pushing_band":      push_band,
        "pushing_vctrl_v":   push_vctrl,
    }
    for rank, (volts, device, pair, band, vctrl) in enumerate(worst):
        label = "worst tank device" if rank == 0 else "tank device"
        print(f"vco: {label} {device}, {pair}, {volts:.3f} V at band {band}, vctrl {vctrl:g} V",
              file=sys.stderr)

    # Kvco by band over the landing zone
    gains = []
    for band in BANDS:
        spread, mean = vco.kvco_spread(VCTRL, table[band], *LANDING)
        gains.append(mean)
        figures[f"kvco_band_{band}_mhz_v"] = mean / 1e6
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
