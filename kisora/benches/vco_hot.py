# ----------------------------------------------------------------------------
# vco_hot.py  Top of the tuning range, hot at the high supply
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import measure, spice, trim, vco
from kisora.benches import vco as tuning

# The range falls with temperature and with the supply on the varactor wells,
# and the sign-off corners pair hot with the low supply. This bench keeps the
# corner's transistors and passives and runs them at 125 C and 1.89 V.
HOT_HIGH = (125, 1.89)
BAND     = 0


def hot_corner(info):
    """The corner of info at HOT_HIGH, with its own header in the run folder."""
    temp, vdd = HOT_HIGH
    path = info["folder"] / "hot_header.spice"
    path.write_text(spice.restate(info["header"].read_text(), temp, vdd))
    return dict(info, header=path, temp=temp, vdd=vdd)


def band_curve(info, folder, tail):
    """BAND's frequency at each of the tuning bench's control levels."""
    ends = tuning.level_ends()
    runs = [(f"band_{BAND:02d}", BAND, tail)]
    spice.run(tuning.deck(info, runs, tuning.staircase(), ends[-1], ends[0] - tuning.WINDOW - 0.5e-9),
              folder, "band", minutes=4)
    data = spice.read_wrdata(folder / f"band_{BAND:02d}.txt")
    return np.array([tuning.measure_level(data, end)[0] for end in ends])


def main():
    info = hot_corner(spice.corner())

    # trim at the same condition, as the logic does after reset
    trimmed = trim.find_trip(info, info["folder"] / "trim")
    tail = trimmed["trimmed"]
    curve = band_curve(info, info["folder"] / "band", tail)

    figures = {
        "temp_c":       info["temp"],
        "vdd_v":        info["vdd"],
        "tail_code":    tail,
        "trip_code":    trimmed["trip"] if trimmed["trip"] is not None else -1,
        "f_high_ghz":   curve.max() / 1e9,
        "f_top_ghz":    curve[-1] / 1e9,
        "f_bottom_ghz": curve[0] / 1e9,
    }
    for vctrl, freq in zip(tuning.VCTRL, curve):
        print(f"vco_hot: band {BAND}, vctrl {vctrl:g} V, {freq / 1e9:.4f} GHz", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, vco.TankError) as error:
        print(f"vco_hot bench failed: {error}", file=sys.stderr)
        sys.exit(1)
