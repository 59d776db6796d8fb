# ----------------------------------------------------------------------------
# vco_hot.py  Top of the tuning range, hot at the high supply
# ----------------------------------------------------------------------------

import sys

from kisora import measure, spice, trim, vco
from kisora.benches import vco as bench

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


def main():
    info = hot_corner(spice.corner())

    # trim at the same condition, as the logic does after reset
    trimmed = trim.find_trip(info, info["folder"] / "trim")
    tail = trimmed["trimmed"]
    table, _, _, _ = bench.tuning(info, info["folder"] / "band", tail, bands=[BAND], minutes=4)
    curve = table[0]

    figures = {
        "temp_c":       info["temp"],
        "vdd_v":        info["vdd"],
        "tail_code":    tail,
        "trip_code":    trimmed["trip"] if trimmed["trip"] is not None else -1,
        "f_high_ghz":   curve.max() / 1e9,
        "f_top_ghz":    curve[-1] / 1e9,
        "f_bottom_ghz": curve[0] / 1e9,
    }
    for vctrl, freq in zip(bench.VCTRL, curve):
        print(f"vco_hot: band {BAND}, vctrl {vctrl:g} V, {freq / 1e9:.4f} GHz", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, vco.TankError) as error:
        print(f"vco_hot bench failed: {error}", file=sys.stderr)
        sys.exit(1)
