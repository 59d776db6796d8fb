# ----------------------------------------------------------------------------
# icp.py  Pump current at code 3 times the filter's R1
# ----------------------------------------------------------------------------

import sys

from kisora import spice
from kisora.benches import cpump, pump_deck
from kisora.measure import MeasureError
from kisora.pump import filter_values


def main():
    info = spice.corner()
    point = [(pump_deck.ICP_CODE, cpump.NOMINAL)]
    try:
        load = (pump_deck.LOAD_BAND, pump_deck.tank_common_mode(info))
        spice.run(cpump.pulse_deck(info, point, load, "Kisora pump current"), info["folder"], "icp", minutes=3)
        run = cpump.pulse_figures(spice.read_wrdata(info["folder"] / "cpump0.txt"), info["vdd"])
        ac = spice.read_wrdata(info["folder"] / "filter.txt")
        r1, _, _ = filter_values(ac["frequency"], ac["yr"] + 1j * ac["yi"])
    except (spice.SimulationError, MeasureError) as error:
        print(f"icp: {error}", file=sys.stderr)
        return 1
    icp = (run["source"] + run["sink"]) / 2
    print(f"up_ua = {1e6 * run['source']:.6g}")
    print(f"down_ua = {1e6 * run['sink']:.6g}")
    print(f"icp_ua = {1e6 * icp:.6g}")
    print(f"r1_kohm = {1e-3 * r1:.6g}")
    print(f"icp_r1_v = {icp * r1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
