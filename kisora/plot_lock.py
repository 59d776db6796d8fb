# ----------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from the settling run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from kisora.spice import ROOT


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the loop bench first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 32 or set(data.dtype.names) != {"time_s", "phase_error_s", "vctrl_v"}:
        raise SystemExit(f"{path} does not hold a settling run")
    return data


def plot(data, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=90)
    time = data["time_s"] * 1e6
    top.plot(time, data["phase_error_s"] * 1e12, lw=0.9)
    top.set_ylabel("phase error (ps)")
    top.axhline(0.0, color="0.6", lw=0.5)
    top.grid(alpha=0.3)
    bottom.plot(time, data["vctrl_v"], lw=0.9, color="C1")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Plot the settling run's lock transient")
    parser.add_argument("csv", help="lock_transient.csv from the loop bench's run folder")
    parser.add_argument("--output", default=str(ROOT / "doc/plots/lock_transient.png"))
    parser.add_argument("--caption", required=True, help="names the run, for example the command and corner")
    options = parser.parse_args()
    plot(load(options.csv), options.output, options.caption)
    size = Path(options.output).stat().st_size
    if size > 150_000:
        print(f"{options.output} is {size} bytes, over 150 kB", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
