# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---- fatal messages ---------------------------------------------------------
# ngspice goes on after most of these and still exits 0, so the log decides.
FATAL = (
    r"error.*",
    r".*\bfatal\b.*",
    r".*singular matrix.*",
    r".*timestep too small.*",
    r".*could not find a valid modelname.*",
    r".*unknown subckt.*",
    r".*no such vector.*",
    r".*undefined parameter.*",
    r".*\bline\b.*\bignored\b.*",
    r".*\bIC on non-existent node\b.*",
    r".*simulation(?:\(s\))? aborted.*",
    r".*simulation interrupted due to error.*",
    r".*too few parameters.*",
)
ERROR = re.compile(r"(?im)^\s*(?:" + "|".join(FATAL) + r")$")

POLL_SECONDS = 0.2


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


# ---- log check ----------------------------------------------------------------

def fatal_lines(text):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in text.splitlines() if ERROR.match(line)]


def check_log(text, name, returncode=0, log=None):
    """Raise SimulationError for a non-zero exit or any fatal line in the log."""
    bad = fatal_lines(text)
    if returncode != 0 or bad:
        where = f"; see {log}" if log else ""
        raise SimulationError(f"{name}: ngspice failed ({returncode}): {'; '.join(bad[:3])}{where}")


# ---- lost operating point ---------------------------------------------------
# Where every gmin and source step fails, ngspice falls back to a transient
# operating point, which drops the deck's .ic (the tank's kick). KLU's
# operating point can fail so where Sparse's converges, so such a run is
# repeated once on Sparse, and a run that loses it on Sparse too fails.
LOST_POINT = re.compile(r"(?im)^\s*warning: source stepping failed\s*$")
ON_KLU     = re.compile(r"(?im)^\s*using klu as direct linear solver\s*$")


def lost_point(text):
    """Whether the run's operating point fell back past source stepping."""
    return bool(LOST_POINT.search(text))


def on_sparse(deck):
    """The deck with Sparse chosen ahead of its analyses."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index + 1] + ["option sparse"] + lines[index + 1:]) + "\n"
    raise SimulationError("the deck has no .control block to choose Sparse in")


# ---- batch run ----------------------------------------------------------------

def reap(process, limit):
    """Reap the process and return (exit code, CPU seconds), or None past limit."""
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > limit:
            return None
        time.sleep(POLL_SECONDS)


def cpu_seconds(pid):
    """CPU seconds, user and system, that a running or unreaped process has used."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def reap_cpu(process, seconds):
    """Reap the process and return (exit code, CPU seconds), or None once it has used more CPU than seconds.

    The limit counts the run's own CPU time, so other runs that share the
    machine's cores do not bring it closer.
    """
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if cpu_seconds(process.pid) > seconds:
            return None
        time.sleep(POLL_SECONDS)


def run(deck, folder, name, minutes=10):
    """Write deck as NAME.sp in folder, run ngspice in batch and return its log.

    Any fatal line, a crash or a run past minutes of its own CPU time raises
    SimulationError, so a bench never prints a figure from a run that
    failed. One line goes to stderr
    when each ngspice run ends, with its CPU time, and one more when a run
    that lost its operating point on KLU is repeated on Sparse.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    where = os.environ.get("SIGNOFF_CORNER") or "no corner"
    text = _batch(deck, folder, name, minutes, where)
    if lost_point(text) and ON_KLU.search(text):
        (folder / f"{name}.log").replace(folder / f"{name}_klu.log")
        print(f"ngspice {name} ({where}): operating point lost on KLU, repeated on Sparse",
              file=sys.stderr, flush=True)
        text = _batch(on_sparse(deck), folder, name, minutes, where)
    if lost_point(text):
        raise SimulationError(f"{name}: the operating point fell back past source stepping, "
                              f"which drops the deck's .ic; see {folder / f'{name}.log'}")
    return text


def _batch(deck, folder, name, minutes, where):
    """One ngspice run of deck as NAME.sp, checked by its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        done = reap_cpu(process, 60 * minutes)
        if done is None:
            process.kill()
            _, cpu = reap(process, float("inf"))
            print(f"ngspice {name} ({where}): stopped after {cpu:.1f} s CPU", file=sys.stderr, flush=True)
            raise SimulationError(f"{name}: ngspice ran past {minutes} CPU-minutes")
    returncode, cpu = done
    text = log.read_text(errors="replace")
    failed = returncode != 0 or bool(fatal_lines(text))
    state = "failed" if failed else "done"
    print(f"ngspice {name} ({where}): {state}, {cpu:.1f} s CPU", file=sys.stderr, flush=True)
    check_log(text, name, returncode, log)
    return text


# ---- results ------------------------------------------------------------------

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


def restate(text, temp, vdd):
    """A corner header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the corner header does not hold one .temp and one vdd parameter")
    return text


def preamble(info, extra=()):
    """Deck lines that load the corner's models and the cells under test."""
    lines = [f".include {info['header']}", f".include {info['netlist']}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)
