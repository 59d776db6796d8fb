# ----------------------------------------------------------------------------
# tables.py  VCO and loop tables, and the pump code table
# ----------------------------------------------------------------------------

import argparse
import math
import re
import resource
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from kisora import loop
from kisora.measure import MeasureError
from kisora.spice import ROOT

# ---- table format ---------------------------------------------------------------
VCTRL          = (0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4)
BANDS          = 16
PUMP_CODES     = 8
SCALARS        = ("r1", "c1", "c2", "load_r", "load_c", "pfd_delay")
INTEGERS       = ("tail_trim", "tail_trip")

# ---- loop design ------------------------------------------------------------------
RATIO          = 32
DESIGN_HZ      = 2.83e6          # geometric middle of the 2-4 MHz window
WINDOW_HZ      = (2e6, 4e6)
MARGIN_MIN     = 55.0            # degrees
LANDING        = (0.5, 1.3)
LANDING_STEP   = 0.025
REFERENCES     = (122.88e6, 125e6)

# ---- files ---------------------------------------------------------------------------
CORNERS         = ("tt", "slow", "fast")
CASES           = ROOT / "tests" / "cases"
PUMP_CODES_PATH = ROOT / "rtl" / "pump_codes.svh"
CONFIG          = "signoff/kisora.toml"
RUNS            = ROOT / "build" / "signoff" / "kisora.sim.model" / "spec" / "model"


class TableError(ValueError):
    pass


# ---- VCO and loop table ------------------------------------------------------------

def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise TableError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {word!r} is not finite")
    return value


def _whole(word, where):
    if not re.fullmatch(r"-?\d+", word):
        raise TableError(f"{where}: {word!r} is not a whole number")
    return int(word)


def _lines(text, name):
    """Each line's place and words, comments and blank lines left out."""
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            yield f"{name} line {number}", line.split()


def parse_table(text, name="table"):
    """The shared VCO and loop table as a dict; any missing, repeated or odd line fails."""
    found = {}
    bands, pumps = {}, {}
    for where, words in _lines(text, name):
        key, values = words[0], words[1:]
        if key in ("band", "icp"):
            if not values:
                raise TableError(f"{where}: {key} has no index")
            index = _whole(values[0], where)
            store, count, width = (bands, BANDS, len(VCTRL)) if key == "band" else (pumps, PUMP_CODES, 1)
            if not 0 <= index < count:
                raise TableError(f"{where}: {key} {index} is outside 0..{count - 1}")
            if index in store:
                raise TableError(f"{where}: {key} {index} is given twice")
            if len(values) - 1 != width:
                raise TableError(f"{where}: {key} {index} needs {width} value(s), not {len(values) - 1}")
            store[index] = [_number(word, where) for word in values[1:]]
            continue
        if key in found:
            raise TableError(f"{where}: {key} is given twice")
        if key == "corner":
            if len(values) != 1:
                raise TableError(f"{where}: corner takes one name")
            found[key] = values[0]
        elif key == "vctrl":
            found[key] = np.array([_number(word, where) for word in values])
        elif key in INTEGERS:
            if len(values) != 1:
                raise TableError(f"{where}: {key} takes one value")
            found[key] = _whole(values[0], where)
        elif key in SCALARS or key == "push_per_code":
            if len(values) != 1:
                raise TableError(f"{where}: {key} takes one value")
            found[key] = _number(values[0], where)
        else:
            raise TableError(f"{where}: unknown key {key!r}")

    needed = ("corner", "vctrl", "push_per_code") + INTEGERS + SCALARS
    missing = [key for key in needed if key not in found]
    missing += [f"band {k}" for k in range(BANDS) if k not in bands]
    missing += [f"icp {k}" for k in range(PUMP_CODES) if k not in pumps]
    if missing:
        raise TableError(f"{name}: missing {', '.join(missing)}")
    if found["vctrl"].size != len(VCTRL) or not np.allclose(found["vctrl"], VCTRL, atol=1e-9):
        raise TableError(f"{name}: vctrl must be {' '.join(f'{v:g}' for v in VCTRL)}")
    found["band"] = np.array([bands[k] for k in range(BANDS)])
    found["icp"] = np.array([pumps[k][0] for k in range(PUMP_CODES)])
    check_table(found, name)
    return found


def check_table(table, name="table"):
    """Raise TableError where a table's values can't be a working loop."""
    band = np.asarray(table["band"], dtype=float)
    if band.shape != (BANDS, len(VCTRL)) or not np.all(np.isfinite(band)) or np.any(band <= 0):
        raise TableError(f"{name}: the band rows must be {BANDS} x {len(VCTRL)} positive frequencies")
    if np.any(np.diff(band, axis=0) >= 0):
        raise TableError(f"{name}: the frequency does not fall with the band code at every vctrl")
    icp = np.asarray(table["icp"], dtype=float)
    if icp.shape != (PUMP_CODES,) or not np.all(np.isfinite(icp)) or np.any(icp <= 0):
        raise TableError(f"{name}: the pump needs {PUMP_CODES} positive currents")
    if np.any(np.diff(icp) <= 0):
        raise TableError(f"{name}: the pump current does not rise with its code")
    for key in SCALARS:
        value = table[key]
        if not (math.isfinite(value) and value > 0):
            raise TableError(f"{name}: {key} must be positive, not {value!r}")
    if not 0 <= table["tail_trim"] <= 15 or not -1 <= table["tail_trip"] <= 15:
        raise TableError(f"{name}: tail codes must lie in 0..15 (tail_trip -1 when nothing trips)")
    if not math.isfinite(table["push_per_code"]):
        raise TableError(f"{name}: push_per_code is not finite")


def _read(path, parse):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


def read_table(path):
    return _read(path, parse_table)


def format_table(table, comments=()):
    check_table(table)
    lines = [f"# {line}" for line in comments]
    lines += [
        f"{'corner':<15} {table['corner']}",
        f"{'tail_trim':<15} {int(table['tail_trim'])}",
        f"{'tail_trip':<15} {int(table['tail_trip'])}",
        f"{'push_per_code':<15} {table['push_per_code']:.4e}",
        f"{'vctrl':<15} " + " ".join(f"{v:g}" for v in VCTRL),
    ]
    lines += [f"band {k:<10} " + " ".join(f"{f:.7e}" for f in row) for k, row in enumerate(table["band"])]
    lines += [f"icp  {k:<10} {value:.5e}" for k, value in enumerate(table["icp"])]
    lines += [f"{key:<15} {table[key]:.5e}" for key in SCALARS]
    return "\n".join(lines) + "\n"


def write_table(path, table, comments=()):
    Path(path).write_text(format_table(table, comments))


# ---- pump table ---------------------------------------------------------------------

# Each point line holds vctrl and, for every code 0-7, the up current into
# vctrl and then the down current (negative), in A.
PUMP_POINTS    = (8, 128)


def parse_pump_table(text, name="pump table"):
    """The pump's output current against vctrl for every code, as a dict."""
    corner, points = None, []
    for where, words in _lines(text, name):
        if words[0] == "corner":
            if corner is not None or len(words) != 2:
                raise TableError(f"{where}: one corner line with one name is needed")
            corner = words[1]
        elif words[0] == "point":
            if len(words) != 2 + 2 * PUMP_CODES:
                raise TableError(f"{where}: a point needs vctrl and {2 * PUMP_CODES} currents, "
                                 f"not {len(words) - 1} values")
            points.append([_number(word, where) for word in words[1:]])
        else:
            raise TableError(f"{where}: unknown key {words[0]!r}")
    if corner is None:
        raise TableError(f"{name}: missing corner")
    if not PUMP_POINTS[0] <= len(points) <= PUMP_POINTS[1]:
        raise TableError(f"{name}: {len(points)} points, not {PUMP_POINTS[0]}-{PUMP_POINTS[1]}")
    values = np.array(points)
    table = {"corner": corner, "vctrl": values[:, 0], "up": values[:, 1::2].T, "down": values[:, 2::2].T}
    check_pump_table(table, name)
    return table


def check_pump_table(table, name="pump table"):
    """Raise TableError unless every code's curve is a working pump."""
    vctrl = np.asarray(table["vctrl"], dtype=float)
    for key in ("up", "down"):
        if np.shape(table[key]) != (PUMP_CODES, vctrl.size):
            raise TableError(f"{name}: {key} needs {PUMP_CODES} rows of {vctrl.size} currents")
    for code in range(PUMP_CODES):
        try:
            pump_curve(table, code)
        except MeasureError as error:
            raise TableError(f"{name}, code {code}: {error}") from None


def pump_curve(table, code):
    return loop.PumpCurve(table["vctrl"], table["up"][code], table["down"][code])


def read_pump_table(path):
    return _read(path, parse_pump_table)


def format_pump_table(table, comments=()):
    check_pump_table(table)
    lines = [f"# {line}" for line in comments]
    lines += [f"{'corner':<15} {table['corner']}",
              "# point  vctrl_v  " + "  ".join(f"up{code} dn{code}" for code in range(PUMP_CODES))]
    for k, v in enumerate(table["vctrl"]):
        currents = [value for code in range(PUMP_CODES) for value in (table["up"][code][k], table["down"][code][k])]
        lines.append(f"point {v:8.4f} " + " ".join(f"{value:.5e}" for value in currents))
    return "\n".join(lines) + "\n"


def write_pump_table(path, table, comments=()):
    Path(path).write_text(format_pump_table(table, comments))


# ---- pump code table ---------------------------------------------------------------

HEADER = re.compile(r"^function\s+automatic\s+logic\s*\[\s*2\s*:\s*0\s*\]\s*pump_code\s*"
                    r"\(\s*input\s+logic\s*\[\s*3\s*:\s*0\s*\]\s*band\s*\)\s*;\s*"
                    r"case\s*\(\s*band\s*\)(?P<body>.*?)endcase\s*endfunction$", re.S)
ITEM = re.compile(r"^4'd(?P<band>\d+)\s*:\s*pump_code\s*=\s*3'd(?P<code>\d+)$")
DEFAULT = re.compile(r"^default\s*:\s*pump_code\s*=\s*3'd(?P<code>\d+)$")
GUARD = re.compile(r"^`(?:ifndef|define|endif)\b.*$")


def parse_pump_codes(text, name="pump codes"):
    """Pump code of each band 0..15 from the RTL function, as a list."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    lines = [line.split("//", 1)[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not GUARD.match(line)]
    found = HEADER.match(" ".join(lines))
    if not found:
        raise TableError(f"{name}: no 'function automatic logic [2:0] pump_code(input logic [3:0] band)' "
                         "with one case statement")
    codes = {}
    for item in found.group("body").split(";"):
        item = " ".join(item.split())
        if not item:
            continue
        if DEFAULT.match(item):
            if int(DEFAULT.match(item).group("code")) > 7:
                raise TableError(f"{name}: default code is over 7")
            continue
        match = ITEM.match(item)
        if not match:
            raise TableError(f"{name}: unreadable case item {item!r}")
        band, code = int(match.group("band")), int(match.group("code"))
        if band >= BANDS or code >= PUMP_CODES:
            raise TableError(f"{name}: {item!r} is out of range")
        if band in codes:
            raise TableError(f"{name}: band {band} is given twice")
        codes[band] = code
    missing = [band for band in range(BANDS) if band not in codes]
    if missing:
        raise TableError(f"{name}: no pump code for band(s) {missing}")
    return [codes[band] for band in range(BANDS)]


def read_pump_codes(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    return parse_pump_codes(path.read_text(), str(path))


def format_pump_codes(codes, source):
    if len(codes) != BANDS or any(not 0 <= int(code) < PUMP_CODES for code in codes):
        raise TableError(f"a pump code table needs {BANDS} codes in 0..{PUMP_CODES - 1}")
    rule = "// " + "-" * 76
    lines = [rule, "// pump_codes.svh  Pump current code for each VCO band", rule,
             "// Generated by `make tables` (python3 -m kisora.tables); rewrite it with make tables, not in an editor.",
             f"// Chosen from {source}.", "",
             "function automatic logic [2:0] pump_code(input logic [3:0] band);", "  case (band)"]
    lines += [f"    4'd{band}:{' ' * (3 - len(str(band)))}pump_code = 3'd{int(code)};" for band, code in enumerate(codes)]
    lines += ["  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


# ---- loop figures ------------------------------------------------------------------

def landing_points():
    count = int(round((LANDING[1] - LANDING[0]) / LANDING_STEP)) + 1
    return np.linspace(LANDING[0], LANDING[1], count)


def band_gains(table):
    """Kvco (Hz/V) of every band at every landing point, from the table's rows."""
    points = landing_points()
    gains = np.array([loop.band_curve(table["vctrl"], row)(points, 1) for row in table["band"]])
    if np.any(gains <= 0):
        band, index = np.argwhere(gains <= 0)[0]
        raise TableError(f"band {band} does not tune up at {points[index]:.3f} V")
    return gains


def loop_arguments(table, icp, kvco, period, load=None):
    load = load or (table["load_r"], table["load_c"])
    delay = loop.sampling_delay(period, table["pfd_delay"])
    return icp, kvco, table["r1"], table["c1"], table["c2"], RATIO, load, delay


def point_figures(table, icp, kvco, period, load=None):
    """Crossover (Hz), margin (degrees) and closed-loop -3 dB point (Hz) of one lock point."""
    args = loop_arguments(table, icp, kvco, period, load)
    unity, margin = loop.crossover(*args)
    return unity, margin, loop.closed_loop_bandwidth(*args)


def load_curve(points, loads):
    """Control-input load at each landing point, interpolated from (vctrl, load_r, load_c) rows."""
    loads = np.asarray(loads, dtype=float)
    if loads.ndim != 2 or loads.shape[1] != 3 or loads.shape[0] < 2:
        raise TableError("the load needs at least two (vctrl, load_r, load_c) rows")
    if not np.all(np.isfinite(loads)) or np.any(loads[:, 1:] <= 0) or np.any(np.diff(loads[:, 0]) <= 0):
        raise TableError("the load rows must be finite and positive, with vctrl increasing")
    return [(float(np.interp(v, loads[:, 0], loads[:, 1])), float(np.interp(v, loads[:, 0], loads[:, 2])))
            for v in points]


def loop_figures(table, codes, period=1.0 / min(REFERENCES), loads=None):
    """Worst margin and bandwidth over every band and landing point with the given pump codes.

    The longer reference period is taken, since its sampling delay costs
    more phase. loads, rows of (vctrl, load_r, load_c), lets the
    control-input load follow vctrl; without it the table's load holds.
    """
    if len(codes) != BANDS:
        raise TableError(f"{len(codes)} pump codes for {BANDS} bands")
    points = landing_points()
    along = load_curve(points, loads) if loads is not None else [None] * points.size
    gains = band_gains(table)
    unity = np.zeros(gains.shape)
    margin = np.zeros(gains.shape)
    corner = np.zeros(gains.shape)
    for band in range(BANDS):
        for k, kvco in enumerate(gains[band]):
            unity[band, k], margin[band, k], corner[band, k] = point_figures(
                table, table["icp"][codes[band]], kvco, period, along[k])
    worst = np.unravel_index(np.argmin(margin), margin.shape)
    return {
        "pm_min":      float(margin[worst]),
        "pm_band":     int(worst[0]),
        "pm_vctrl":    float(points[worst[1]]),
        "bw_min":      float(unity.min()),
        "bw_min_band": int(np.unravel_index(np.argmin(unity), unity.shape)[0]),
        "bw_max":      float(unity.max()),
        "bw_max_band": int(np.unravel_index(np.argmax(unity), unity.shape)[0]),
        "f3db_min":    float(corner.min()),
        "f3db_max":    float(corner.max()),
        "unity":       unity,
        "margin":      margin,
    }


def choose_codes(tables, period=1.0 / min(REFERENCES)):
    """Pump code of each band that keeps its crossover nearest DESIGN_HZ over every table.

    For each band and code the crossover and margin are taken at every
    landing point of every table given. Among the codes that hold the
    margin and the 2-4 MHz window everywhere, the one whose worst distance
    from DESIGN_HZ, as a ratio, is least wins; where no code holds them,
    the least distance alone decides. A tie goes to the lower current.
    """
    if not tables:
        raise TableError("no table to choose pump codes from")
    gains = [band_gains(table) for table in tables]
    codes = []
    for band in range(BANDS):
        spread, holds = [], []
        for code in range(PUMP_CODES):
            worst, good = 0.0, True
            for table, gain in zip(tables, gains):
                for kvco in gain[band]:
                    unity, margin = loop.crossover(*loop_arguments(table, table["icp"][code], kvco, period))
                    worst = max(worst, abs(math.log(unity / DESIGN_HZ)))
                    good = good and margin >= MARGIN_MIN and WINDOW_HZ[0] <= unity <= WINDOW_HZ[1]
            spread.append(worst)
            holds.append(good)
        ranked = [value if good else value + 1e3 for value, good in zip(spread, holds)]
        codes.append(int(np.argmin(ranked)))
    return codes


# ---- make tables ---------------------------------------------------------------------

def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError("git rev-parse failed, so the run can't be named")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_corner(corner):
    """Run the model bench at one corner and return its table and the command."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    print(" ".join(command), file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(done.stdout + done.stderr)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{corner}: bench CPU {cpu / 60:.1f} min", flush=True)
    source = RUNS / corner / f"vco_table_{corner}.txt"
    if not source.is_file():
        raise TableError(f"{' '.join(command)} wrote no {source.name} (exit {done.returncode})")
    if done.returncode != 0:
        print(f"{corner}: signoff sim exited {done.returncode} (a row missed or the bench failed) "
              "after the bench wrote its table", file=sys.stderr)
    log = RUNS / corner / "command.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            if re.fullmatch(r"\w+ = \S+", line.strip()):
                print(f"{corner}: {line.strip()}", flush=True)
    return read_table(source), source, " ".join(command)


def copy_table(source, target, command, started, reader=read_table):
    """The bench's table under two first lines that name the generator and the run."""
    if not Path(source).is_file():
        raise TableError(f"{command} wrote no {Path(source).name}")
    comments = [f"# Generated by `make tables` (python3 -m kisora.tables) from `{command}`",
                f"# at {revision()}, run started {started}."]
    target.write_text("\n".join(comments) + "\n" + Path(source).read_text())
    return reader(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--no-run", action="store_true",
                        help="choose the pump codes from the committed tables without running the bench")
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("the pump code table needs the tt corner")

    CASES.mkdir(parents=True, exist_ok=True)
    made = {}
    for corner in args.corners:
        target = CASES / f"vco_table_{corner}.txt"
        if args.no_run:
            made[corner] = read_table(target)
            continue
        started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        _, source, command = run_corner(corner)
        made[corner] = copy_table(source, target, command, started)
        print(f"wrote {target.relative_to(ROOT)}", file=sys.stderr)
        pump = CASES / f"pump_table_{corner}.txt"
        copy_table(source.with_name(pump.name), pump, command, started, read_pump_table)
        print(f"wrote {pump.relative_to(ROOT)}", file=sys.stderr)

    codes = choose_codes([made[corner] for corner in args.corners])
    names = ", ".join(f"tests/cases/vco_table_{corner}.txt" for corner in args.corners)
    PUMP_CODES_PATH.parent.mkdir(parents=True, exist_ok=True)
    PUMP_CODES_PATH.write_text(format_pump_codes(codes, names))
    print(f"wrote {PUMP_CODES_PATH.relative_to(ROOT)}: {' '.join(str(code) for code in codes)}", file=sys.stderr)

    for corner in args.corners:
        result = loop_figures(made[corner], codes)
        print(f"{corner}: pm_deg = {result['pm_min']:.2f} (band {result['pm_band']}, "
              f"{result['pm_vctrl']:.3f} V), bw_min_mhz = {result['bw_min'] / 1e6:.3f}, "
              f"bw_max_mhz = {result['bw_max'] / 1e6:.3f}, "
              f"f3db {result['f3db_min'] / 1e6:.2f}-{result['f3db_max'] / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, MeasureError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        sys.exit(1)
