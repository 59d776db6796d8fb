# ----------------------------------------------------------------------------
# plot_loop_noise.py  Locked-loop phase-noise plot by source
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from kisora import jitter
from kisora.spice import ROOT

RUN    = ROOT / "build/signoff/kisora.sim.model/spec/model/tt"
OUTPUT = ROOT / "doc" / "plots" / "loop_phase_noise.png"

LABELS = {
    "total":     "total",
    "vco":       "VCO",
    "pump":      "pump and detector",
    "reference": "crystal reference (assumed)",
    "filter":    "filter R1",
    "divider":   "dividers and reference path",
    "buffer":    "output buffer",
    "supply":    "VCO supply at 10 nV/rtHz (not in total)",
    "vco_free":  "free-running VCO",
}
STYLES = {"total": ("k", "-", 1.6), "supply": ("0.5", ":", 1.0), "vco_free": ("0.5", "--", 1.0)}


def load(folder):
    path = Path(folder) / "loop_phase_noise.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the model bench at tt first")
    header = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    if not header or not header[0].startswith("estimate"):
        raise SystemExit(f"{path} is not labelled as an estimate")
    names = header[-1].split()
    data = np.loadtxt(path, ndmin=2)
    if names[0] != "offset_hz" or data.shape[1] != len(names) or data.shape[0] < 10:
        raise SystemExit(f"{path} does not hold a spectrum by source")
    missing = [name for name in ("total",) + jitter.SOURCES if name not in names]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return {name: data[:, column] for column, name in enumerate(names)}


def plot(columns, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = columns["offset_hz"]
    figure, axes = plt.subplots(figsize=(7.2, 4.4), dpi=90)
    for index, (name, label) in enumerate(LABELS.items()):
        if name not in columns:
            continue
        colour, line, width = STYLES.get(name, (f"C{index}", "-", 1.0))
        axes.semilogx(offsets, columns[name], color=colour, linestyle=line, lw=width, label=label)
    total = columns["total"]
    axes.set_ylim(np.floor(np.min(total) / 10) * 10 - 40, np.ceil(np.max(columns["vco_free"]) / 10) * 10 + 5)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz), estimate")
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.plot_loop_noise")
    parser.add_argument("--run", default=str(RUN), help="folder of a model bench run at tt")
    parser.add_argument("--caption", default="signoff sim signoff/kisora.toml model --corner tt")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    plot(load(args.run), args.output, f"Locked-loop phase-noise estimate by source, {args.caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
