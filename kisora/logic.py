# ----------------------------------------------------------------------------
# logic.py  Icarus runs of pll_ctrl with the loop models
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [
    "tb/pll_tb.sv",
    "tb/models/clock_source.sv",
    "tb/models/refmux_model.sv",
    "tb/models/refmux_side.sv",
    "tb/models/logic_clock_model.sv",
    "tb/models/pfd_model.sv",
    "tb/models/pump_model.sv",
    "tb/models/filter_model.sv",
    "tb/models/vco_model.sv",
    "tb/models/peakdet_model.sv",
    "tb/models/divider_model.sv",
    "tb/models/counter_model.sv",
    "tb/models/watchdog_model.sv",
    "rtl/pll_ctrl.sv",
    "rtl/pll_sync.sv",
]
INCLUDES = ["rtl", "tb/models"]

LIMITS    = ROOT / "signoff" / "kisora.limits.toml"
CORNERS   = ["tt", "slow", "fast"]
REFERENCE = {"125": 125.0e6, "122p88": 122.88e6}
RUN_LIMIT = 120          # s of one vvp run

SINGLE_KEYS = {"corner": str, "tail_trim": int, "tail_trip": int, "push_per_code": float,
               "r1": float, "c1": float, "c2": float, "load_r": float, "load_c": float,
               "pfd_delay": float}
POSITIVE    = {"r1", "c1", "c2", "load_r", "load_c", "pfd_delay"}
VCTRL_POINTS = 9

PUMP_LINE = re.compile(r"^\s*4'd(\d+):\s*pump_code\s*=\s*3'd(\d+);")


class LogicError(RuntimeError):
    pass


# ==========================================================================
# Table files
# ==========================================================================

def _number(word, kind, where):
    try:
        return kind(word)
    except ValueError:
        raise LogicError(f"{where}: {word!r} is not a number") from None


def read_table(path):
    """The shared VCO and loop table, with every key checked."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such table")
    table = {"band": {}, "icp": {}}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        key, values = words[0], words[1:]
        if key in SINGLE_KEYS:
            if key in table:
                raise LogicError(f"{where}: {key} given twice")
            if len(values) != 1:
                raise LogicError(f"{where}: {key} takes one value")
            table[key] = _number(values[0], SINGLE_KEYS[key], where)
            if key in POSITIVE and table[key] <= 0:
                raise LogicError(f"{where}: {key} must be positive")
        elif key == "vctrl":
            if key in table:
                raise LogicError(f"{where}: vctrl given twice")
            if len(values) != VCTRL_POINTS:
                raise LogicError(f"{where}: vctrl needs {VCTRL_POINTS} points")
            points = [_number(word, float, where) for word in values]
            if any(b <= a for a, b in zip(points, points[1:])):
                raise LogicError(f"{where}: vctrl points must rise")
            table["vctrl"] = points
        elif key in ("band", "icp"):
            width = VCTRL_POINTS if key == "band" else 1
            top = 15 if key == "band" else 7
            if len(values) != width + 1:
                raise LogicError(f"{where}: {key} takes an index and {width} value(s)")
            index = _number(values[0], int, where)
            if not 0 <= index <= top or index in table[key]:
                raise LogicError(f"{where}: {key} index {index} out of range or repeated")
            row = [_number(word, float, where) for word in values[1:]]
            if key == "band" and not all(1e9 < f < 10e9 for f in row):
                raise LogicError(f"{where}: band {index} frequency outside 1-10 GHz")
            if key == "icp" and row[0] <= 0:
                raise LogicError(f"{where}: icp {index} must be positive")
            table[key][index] = row if key == "band" else row[0]
        else:
            raise LogicError(f"{where}: unknown key {key}")
    missing = [key for key in list(SINGLE_KEYS) + ["vctrl"] if key not in table]
    if missing:
        raise LogicError(f"{path}: missing {', '.join(missing)}")
    if sorted(table["band"]) != list(range(16)) or sorted(table["icp"]) != list(range(8)):
        raise LogicError(f"{path}: needs bands 0-15 and pump codes 0-7")
    return table


def frequency(table, band, vctrl):
    """Band frequency at vctrl, linear between points and held at the ends."""
    points, row = table["vctrl"], table["band"][band]
    if vctrl <= points[0]:
        return row[0]
    if vctrl >= points[-1]:
        return row[-1]
    for k in range(len(points) - 1):
        if vctrl <= points[k + 1]:
            share = (vctrl - points[k]) / (points[k + 1] - points[k])
            return row[k] + share * (row[k + 1] - row[k])
    raise LogicError("vctrl outside the table")


def read_pump_codes(path):
    """Pump code by band from rtl/pump_codes.svh, one line for each band."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such file")
    codes = {}
    for line in path.read_text().splitlines():
        found = PUMP_LINE.match(line)
        if not found:
            continue
        band, code = int(found.group(1)), int(found.group(2))
        if band > 15 or code > 7 or band in codes:
            raise LogicError(f"{path}: bad or repeated line for band {band}")
        codes[band] = code
    if sorted(codes) != list(range(16)):
        raise LogicError(f"{path}: needs one code for each of bands 0-15")
    return [codes[band] for band in range(16)]


def corner_supply(table_path, limits=LIMITS):
    """vdd of the table's corner, from the corner list of the limits file.

    The filter model presets vctrl to half of it, as the circuit's divider
    does, and the bench reads the table at that point.
    """
    corner = read_table(table_path)["corner"]
    limits = Path(limits)
    if not limits.is_file():
        raise LogicError(f"{limits}: no such file")
    try:
        config = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{limits}: {error}") from None
    found = [entry for entry in config.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise LogicError(f"{limits}: {len(found)} corners named {corner!r}")
    vdd = found[0].get("vdd")
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not 1.0 <= vdd <= 2.5:
        raise LogicError(f"{limits}: corner {corner} has no usable vdd ({vdd!r})")
    return float(vdd)


def supply_option(table_path):
    return f"+vdd={corner_supply(table_path):.6g}"


# ==========================================================================
# Icarus
# ==========================================================================

def compile_bench(folder):
    """Compile the bench into folder and return the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "pll_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)]
    command += [f"-I{ROOT / item}" for item in INCLUDES]
    command += [str(ROOT / item) for item in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise LogicError(f"iverilog failed ({done.returncode}): {(done.stdout + done.stderr)[:500]}")
    return target


CHECK_LINE   = re.compile(r"^(PASS|FAIL) (\S+) ([^:]+): (.*)$")
LOCK_LINE    = re.compile(r"^LOCK (\S+) (\d+\.\d+)$")
UNKNOWN_LINE = re.compile(r"^UNKNOWN (\S+) (\d+)$")
DONE_LINE    = re.compile(r"^DONE (\S+) checks (\d+) failures (\d+)$")
FINISH_LINE  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")


def parse_run(text, label):
    """Checks, lock time and unknown outputs from one vvp run of a case.

    Any line that is not one of the bench's own forms (a fatal error, a
    warning, a crash message) makes the run fail, and so does a summary
    that disagrees with the check lines.
    """
    result = {"label": label, "checks": [], "lock_us": [], "unknown": None, "done": None}
    for line in text.splitlines():
        if not line.strip() or line.startswith("INFO ") or FINISH_LINE.match(line):
            continue
        found = CHECK_LINE.match(line)
        if found:
            if found.group(2) != label:
                raise LogicError(f"{label}: check line of another case: {line}")
            result["checks"].append((found.group(1) == "PASS", found.group(3), found.group(4)))
            continue
        found = LOCK_LINE.match(line)
        if found and found.group(1) == label:
            result["lock_us"].append(float(found.group(2)))
            continue
        found = UNKNOWN_LINE.match(line)
        if found and found.group(1) == label and result["unknown"] is None:
            result["unknown"] = int(found.group(2))
            continue
        found = DONE_LINE.match(line)
        if found and found.group(1) == label and result["done"] is None:
            result["done"] = (int(found.group(2)), int(found.group(3)))
            continue
        raise LogicError(f"{label}: unexpected line: {line}")
    if result["done"] is None or result["unknown"] is None:
        raise LogicError(f"{label}: the run ended without its summary")
    failed = sum(1 for passed, _, _ in result["checks"] if not passed)
    if result["done"] != (len(result["checks"]), failed):
        raise LogicError(f"{label}: summary {result['done']} does not match "
                         f"{len(result['checks'])} checks with {failed} failures")
    result["failures"] = failed
    return result


def run_case(vvp, folder, label, kind, table, options=()):
    """One vvp run of the bench; its output is kept as LABEL.log in folder."""
    command = ["vvp", "-n", str(Path(vvp).resolve()), f"+table={Path(table).resolve()}", f"+case={kind}",
               f"+label={label}", *options]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT,
                              cwd=folder)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{label}: vvp ran past {RUN_LIMIT} s") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{label}.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{label}: vvp exited {done.returncode}: {text[-500:]}")
    return parse_run(text, label)


# ==========================================================================
# Bench
# ==========================================================================

def cases(tables):
    """(label, case, table, plusargs) of every run of the logic bench."""
    runs = []
    for corner in CORNERS:
        for name, hz in REFERENCE.items():
            strap = "0" if name == "125" else "1"
            runs.append((f"lock_{corner}_{name}", "lock", tables[corner], [f"+strap={strap}"]))
    for corner in CORNERS:
        for steps in ("0.25", "0.5", "1.0", "1.5", "1.75"):
            for phase in ("0", "8000"):
                runs.append((f"sweep_{corner}_{steps.replace('.', 'p')}_{phase}ps", "sweep",
                             tables[corner], [f"+steps={steps}", f"+delay_ps={phase}"]))
    for edge in ("top", "bottom"):
        for reach in ("0.5", "1.0", "1.5"):
            runs.append((f"edge_{edge}_{reach.replace('.', 'p')}", "edge", tables["tt"],
                         [f"+edge={edge}", f"+reach={reach}"]))
    tt = tables["tt"]
    runs += [
        ("out_of_range_high", "out_of_range", tt, ["+ref_a_hz=140e6"]),
        ("out_of_range_low",  "out_of_range", tt, ["+ref_a_hz=104e6"]),
        ("lost_a_high",       "lost",         tt, ["+strap=0", "+level=1"]),
        ("lost_b_low",        "lost",         tt, ["+strap=1", "+level=0"]),
        ("power_up_other",    "power_up_other", tt, []),
        ("power_up_latched",  "power_up_latched", tt, ["+watchdog_set"]),
        ("power_up_latched_one", "power_up_latched", tt, ["+watchdog_set", "+ref_b_hz=0"]),
        ("select_dead",       "select_dead",  tt, []),
        ("trim_at_preset",    "trim_at_preset", tt, []),
        ("trim_no_trip",      "trim_no_trip", tt, ["+tail_trip=-1"]),
        ("tail_override",     "tail_override", tt, ["+late=0"]),
        ("tail_override_late", "tail_override", tt, ["+late=1"]),
        ("tail_lag",          "tail_lag",     tt, []),
        ("ref_step",          "ref_step",     tt, []),
        ("retry_lock",        "retry",        tt, ["+offset=2"]),
        ("retry_error",       "retry",        tt, ["+offset=3"]),
        ("retry_end_band",    "retry",        tt, ["+offset=-1"]),
        ("tie_lower",         "tie",          tt, ["+upper=254"]),
        ("tie_upper",         "tie",          tt, ["+upper=255"]),
        ("registers",         "registers",    tt, []),
        ("reset",             "reset",        tt, []),
    ]
    return runs


def run_bench(folder, tables, workers=2):
    """Every case of the bench; returns the results in case order."""
    for corner in CORNERS:
        read_table(tables[corner])
    read_pump_codes(ROOT / "rtl" / "pump_codes.svh")
    folder = Path(folder)
    vvp = compile_bench(folder)
    runs = cases(tables)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_case, vvp, folder, label, kind, table, [*options, supply_option(table)])
                   for label, kind, table, options in runs]
        return [future.result() for future in futures]


def lock_time(table_path, reference_hz, folder):
    """Seconds from reset release to the lock output, on one table and reference."""
    read_table(table_path)
    folder = Path(folder)
    vvp = compile_bench(folder)
    label = f"lock_time_{int(round(reference_hz))}"
    result = run_case(vvp, folder, label, "lock", table_path,
                      ["+strap=0", f"+ref_a_hz={reference_hz:.9g}", "+ref_b_hz=0", supply_option(table_path)])
    if not result["lock_us"]:
        raise LogicError(f"{label}: no lock on {table_path}")
    return result["lock_us"][0] * 1e-6
