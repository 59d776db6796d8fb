# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"(?im)^(?:error|.*\bfatal\b|.*singular matrix|.*timestep too small|"
                   r".*could not find a valid modelname|.*unknown subckt|.*no such vector)")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, with the files it wrote for this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff")
    return {
        "name":    os.environ.get("SIGNOFF_CORNER", ""),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
        "header":  Path(header),
        "netlist": Path(netlist),
        "folder":  Path(os.environ.get("SIGNOFF_DIR", ".")),
    }


def run(deck, folder, name, minutes=10):
    """Write deck as NAME.sp in folder, run ngspice in batch and return its log.

    Any error line, a crash or a time-out raises SimulationError, so a bench
    never prints a figure from a run that failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return text


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} does not fit the header {names}")
    return {name: data[:, column] for column, name in enumerate(names)}


def measures(text):
    """Values that ngspice printed as 'name = number' (meas and echo lines)."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def preamble(info, extra=()):
    """Deck lines that load the corner's models and the cells under test."""
    lines = [f".include {info['header']}", f".include {info['netlist']}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)
