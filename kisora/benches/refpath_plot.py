# ----------------------------------------------------------------------------
# refpath_plot.py  Plot of the forced reference switch
# ----------------------------------------------------------------------------

"""python3 -m kisora.benches.refpath_plot SWITCH_TXT PNG

SWITCH_TXT is the switch.txt that the refpath bench leaves in its run folder.
"""

import sys

from matplotlib.figure import Figure

from kisora import spice
from kisora.benches import refpath

TRACES = [("v(ref_a)", "ref_a"), ("v(ref_b)", "ref_b"), ("v(ref_lost)", "ref_lost"),
          ("v(ref)", "ref"), ("v(clk_logic)", "clk_logic")]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    wave = spice.read_wrdata(argv[1])
    time = wave["time"]
    inside = (time > refpath.STOP_A - 30e-9) & (time < refpath.STOP_A + 150e-9)
    figure = Figure(figsize=(7, 5))
    axes = figure.subplots(len(TRACES), 1, sharex=True)
    for axis, (vector, label) in zip(axes, TRACES):
        if vector not in wave:
            print(f"{argv[1]} holds no {vector}", file=sys.stderr)
            return 1
        axis.plot(time[inside] * 1e9, wave[vector][inside], linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("ref_a stopped high: ref_lost, then ref on ref_b")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
