# ----------------------------------------------------------------------------
# plot_noise.py  VCO phase-noise plot by source
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from kisora.benches.vco_noise import SUPPLY_DENSITY
from kisora.spice import ROOT

RUN    = ROOT / "build/signoff/kisora.sim.vco_noise/spec/vco_noise/tt/vco_noise"
LIMIT  = -110

LABELS = {
    "total":         "total",
    "tank_core":     "core pairs and tail (white)",
    "tank_coil":     "coil loss",
    "tank_bank":     "bank and varactors",
    "tank_loads":    "tank loads",
    "tank_bias":     "bias cell (white)",
    "tank_flicker":  "flicker into the tank",
    "varactor_bias": "varactor bias resistors",
    "tail_mirror":   "tail device, by current",
    "tail_input":    "tail gate line, by current",
    "supply":        f"supply at {SUPPLY_DENSITY * 1e9:.3g} nV/rtHz",
}


def load(folder):
    folder = Path(folder)
    sources, isf = folder / "noise_sources.txt", folder / "isf.txt"
    for path in (sources, isf):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run the vco_noise bench first")
    rows = {}
    for line in sources.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) != 2:
            continue
        rows[words[0]] = float(words[1])
    if "total" not in rows:
        raise SystemExit(f"{sources} holds no total")
    data = np.loadtxt(isf)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 8:
        raise SystemExit(f"{isf} does not hold an ISF")
    return rows, data


def plot(rows, isf, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=90,
                                         gridspec_kw={"width_ratios": [1, 1.4]})
    left.plot(isf[:, 0], isf[:, 1], "o-", ms=3, lw=0.9)
    left.axhline(0.0, color="0.6", lw=0.5)
    left.set_xlabel("phase after the rising crossing (cycles)")
    left.set_ylabel("ISF (per tank charge swing)")
    left.set_title("ISF from 32 charge kicks", fontsize=8)
    left.grid(alpha=0.3)

    names = [name for name in LABELS if name in rows]
    values = [rows[name] for name in names]
    floor = min(values) - 5
    colours = ["C3" if name == "total" else "C0" for name in names]
    right.barh(range(len(names)), [value - floor for value in values], left=floor, color=colours)
    right.set_yticks(range(len(names)))
    right.set_yticklabels([LABELS[name] for name in names], fontsize=7)
    right.invert_yaxis()
    right.axvline(LIMIT, color="r", linestyle=":", lw=0.9)
    right.set_xlabel("L at 1 MHz (dBc/Hz), estimate")
    right.set_title("phase noise by source", fontsize=8)
    right.grid(axis="x", alpha=0.3)

    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.plot_noise")
    parser.add_argument("--run", default=str(RUN), help="folder of a vco_noise bench run")
    parser.add_argument("--caption", default="signoff sim signoff/kisora.toml vco_noise --corner tt")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "vco_phase_noise.png"))
    args = parser.parse_args(argv)
    rows, isf = load(args.run)
    plot(rows, isf, args.output, f"VCO phase-noise estimate, {args.caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
