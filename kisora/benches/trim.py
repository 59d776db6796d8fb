# ----------------------------------------------------------------------------
# trim.py  Tail trim bench against the regime edge
# ----------------------------------------------------------------------------

import sys

from kisora import spice, trim
from kisora.measure import MeasureError


def main():
    info = spice.corner()
    result = trim.find_trim(info, info["folder"] / "trim")

    for code, amplitude, current, reads in zip(result["codes"], result["amplitudes"],
                                               result["currents"], result["reads"]):
        print(f"code {code:2d}: {amplitude:.4f} V  {current * 1e3:.4f} mA  amp_low {reads}",
              file=sys.stderr)

    trip = result["trip"]
    figures = {
        "edge_code":      result["edge"],
        "edge_ma":        result["edge_ma"],
        "plateau_v":      result["plateau_v"],
        "trip_code":      -1 if trip is None else trip,
        "trimmed_code":   result["trimmed"],
        "edge_distance":  result["trimmed"] - result["edge"],
        "trip_at_preset": int(result["outcome"] == "preset"),
        "no_trip":        int(result["outcome"] == "bottom"),
        "trimmed_ma":     1e3 * result["currents"][result["codes"].index(result["trimmed"])],
        "trimmed_amp_v":  result["amplitudes"][result["codes"].index(result["trimmed"])],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
