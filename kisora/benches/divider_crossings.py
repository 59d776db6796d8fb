# ----------------------------------------------------------------------------
# divider_crossings.py  Divider benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile
from pathlib import Path

from kisora import divider, spice
from kisora.benches import divider as chain_bench
from kisora.benches import divider_tspc as tspc_bench
from kisora.measure import MeasureError

# ---- crossings ---------------------------------------------------------------
#  name              fets  vdd   temp  res/cap
CROSSINGS = [
    ("slow_cold",      "ss", 1.71,  -40, "high"),
    ("fast_hot_low",   "ff", 1.71,  125, "low"),
    ("slow_passive",   "ss", 1.71,  125, "low"),
    ("fast_passive",   "ff", 1.89,  -40, "high"),
]

# ---- margins at the slow corner ----------------------------------------------
#  name              amplitude  frequencies
MARGINS = [
    ("small_swing",    0.15,      {"3p5": 3.5e9, "4p6": 4.6e9}),
    ("high_frequency", 0.4,       {"6p0": 6.0e9, "8p0": 8.0e9}),
]

CELLS = ["cml_div2", "cml2cmos", "tspc_div2", "bias", "pfd", "band_counter", "ref_watchdog", "dff"]


def header(process, vdd, temp, passive):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{passive}__cap_{passive}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing from the PDK")
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist():
    parts = []
    for cell in CELLS:
        path = spice.ROOT / "build" / "sch" / f"{cell}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def setup(folder, name, process, vdd, temp, passive):
    # ngspice reads the kit's settings (ngbehavior=hsa) only from a .spiceinit in
    # its working folder, as in the sign-off runs. Without them some pfd devices
    # fail the BSIM4 parameter check at ff and -40 C.
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise spice.SimulationError(f"{spinit} is missing from the PDK")
    for run in ("divider", "tspc"):
        (folder / run).mkdir(parents=True, exist_ok=True)
        (folder / run / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    (folder / "header.spice").write_text(header(process, vdd, temp, passive))
    (folder / "cells.spice").write_text(netlist())
    return {"name": name, "vdd": vdd, "temp": temp, "header": folder / "header.spice",
            "netlist": folder / "cells.spice", "folder": folder}


def crossing(folder, name, process, vdd, temp, passive):
    info = setup(folder, name, process, vdd, temp, passive)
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
    for name, process, vdd, temp, passive in CROSSINGS:
        figures, bad = crossing(root / name, name, process, vdd, temp, passive)
        failed |= bad
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")

    for name, amplitude, frequencies in MARGINS:
        info = setup(root / name, name, "ss", 1.71, 125, "high")
        figures, bad = chain_bench.chain(info, frequencies, amplitude)
        failed |= bad
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
