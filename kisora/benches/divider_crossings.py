# ----------------------------------------------------------------------------
# divider_crossings.py  Divider benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

from kisora import crossings, divider, spice
from kisora.benches import divider as chain_bench
from kisora.benches import divider_tspc as tspc_bench
from kisora.measure import MeasureError

# ---- margins at the slow corner ----------------------------------------------
#  name              amplitude  frequencies
MARGINS = [
    ("small_swing",    0.15,      {"3p5": 3.5e9, "4p6": 4.6e9}),
    ("high_frequency", 0.4,       {"6p0": 6.0e9, "8p0": 8.0e9}),
]

CELLS = ["cml_div2", "cml2cmos", "tspc_div2", "bias", "pfd", "band_counter", "ref_watchdog", "dff"]


def netlist():
    parts = []
    for cell in CELLS:
        path = spice.ROOT / "build" / "sch" / f"{cell}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def setup(folder, case):
    # ngspice reads the kit's settings (ngbehavior=hsa) from a .spiceinit in
    # its working folder. Without them some pfd devices fail the BSIM4
    # parameter check at ff and -40 C.
    config = crossings.read_config()
    for run in ("divider", "tspc"):
        (folder / run).mkdir(parents=True, exist_ok=True)
        (folder / run / ".spiceinit").write_text(crossings.spice_init(config))
    options = config.get("spice", {}).get("options", "")
    try:
        (folder / "header.spice").write_text(crossings.header(case, options))
    except crossings.CrossingError as error:
        raise spice.SimulationError(str(error)) from None
    (folder / "cells.spice").write_text(netlist())
    return {"name": case.name, "vdd": case.vdd, "temp": case.temp, "header": folder / "header.spice",
            "netlist": folder / "cells.spice", "folder": folder}


def crossing(folder, case):
    info = setup(folder, case)
    name, vdd = case.name, case.vdd
    figures, failed = chain_bench.chain(info)
    try:
        wave = tspc_bench.simulate(info, folder / "tspc", tspc_bench.REQUIRED)
        figures["tspc_error_1p3"] = tspc_bench.toggle_error(wave, vdd, tspc_bench.REQUIRED)
        figures["tspc_reset_q_v"] = divider.highest_between(wave["time"], wave["v(q)"],
                                                            tspc_bench.RESET_END / 2, tspc_bench.RESET_END)
    except (spice.SimulationError, MeasureError) as error:
        print(f"{name} tspc: {error}", file=sys.stderr)
        failed = True
    return figures, failed


def main():
    parser = argparse.ArgumentParser(description="Run the divider benches at the corner crossings.")
    parser.add_argument("--folder", type=Path, default=None, help="run folder (default: a temporary one)")
    arguments = parser.parse_args()
    root = arguments.folder or Path(tempfile.mkdtemp(prefix="divider_crossings_"))

    failed = False
    for case in crossings.CASES:
        figures, bad = crossing(root / case.name, case)
        failed |= bad
        for key, value in figures.items():
            print(f"{case.name}.{key} = {value:.6g}")

    for name, amplitude, frequencies in MARGINS:
        info = setup(root / name, crossings.Case(name, "ss", 1.71, 125, "high"))
        figures, bad = chain_bench.chain(info, frequencies, amplitude)
        failed |= bad
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
