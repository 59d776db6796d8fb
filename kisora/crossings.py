# ----------------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import textwrap
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kisora import spice

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "kisora.toml"
OUTPUT  = ROOT / "build" / "crossings"
RESULTS = OUTPUT / "results.txt"
DOC     = ROOT / "doc" / "crossings.rst"

MOST_JOBS    = 2

Case  = namedtuple("Case", "name process vdd temp passive")
Bench = namedtuple("Bench", "name block sample corner default")

# ---- crossings ---------------------------------------------------------------
# The last six hold the supply and temperature ends that the sign-off corners
# do not pair: hot at the high supply, where the tuning range sits lowest, and
# cold at the low supply, where it sits highest.
#  name                     fets  vdd    temp  res/cap
CASES = [
    Case("slow_cold",           "ss", 1.71,  -40, "high"),
    Case("fast_hot_low",        "ff", 1.71,  125, "low"),
    Case("slow_passive",        "ss", 1.71,  125, "low"),
    Case("fast_passive",        "ff", 1.89,  -40, "high"),
    Case("typical_hot_high",    "tt", 1.89,  125, "typical"),
    Case("slow_hot_high",       "ss", 1.89,  125, "high"),
    Case("fast_hot_high",       "ff", 1.89,  125, "low"),
    Case("fast_hot_high_cap",   "ff", 1.89,  125, "high"),
    Case("typical_cold_low",    "tt", 1.71,  -40, "typical"),
    Case("fast_cold_low",       "ff", 1.71,  -40, "low"),
]

# Sign-off corner with the same transistors, for benches that read a
# committed table by corner name
CORNER_OF = {"ss": "slow", "ff": "fast"}

# ---- benches -----------------------------------------------------------------
# A sample of 1 draws the kit's mismatch with the seed of the first sample that
# signoff runs for a sampled row. A corner of "signoff" sets SIGNOFF_CORNER to
# the sign-off corner of the same transistors instead of the case's name.
#      bench           block      sample  corner     default
BENCHES = [
    Bench("startup",      "vco",      None,   "case",    True),
    Bench("tail",         "tail",     None,   "signoff", True),
    Bench("vco_noise",    "noise",    None,   "case",    True),
    Bench("divider",      "divider",  None,   "case",    True),
    Bench("tspc",         "tspc",     None,   "case",    True),
    Bench("counter",      "counter",  None,   "case",    True),
    Bench("refpath_hold", "refpath",  None,   "case",    True),
    Bench("refpath",      "refpath",  None,   "case",    True),
    Bench("pfd",          "pfd",      None,   "case",    True),
    Bench("cpump",        "pump",     None,   "case",    True),
    Bench("icp",          "pump",     1,      "case",    True),
    Bench("pump",         "spur",     1,      "case",    True),
    Bench("bias",         "bias",     None,   "case",    True),
    Bench("peakdet",      "peakdet",  None,   "case",    True),
    Bench("trim",         "trim",     None,   "case",    True),
    Bench("cmlbuf",       "cmlbuf",   None,   "case",    True),
    Bench("vco",          "range",    None,   "case",    False),
    Bench("model",        "model",    None,   "case",    False),
    Bench("loop",         "loop",     None,   "case",    False),
]

FIELDS = {"run": 8, "row": 10, "figure": 5}


class CrossingError(RuntimeError):
    pass


# ---- configuration -----------------------------------------------------------

def read_config(path=CONFIG, root=ROOT):
    """A sign-off configuration with its included files merged in."""
    data = tomllib.loads(Path(path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(Path(root) / name, root).items():
            if isinstance(value, list):
                data.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                data.setdefault(key, {}).update(value)
            else:
                data.setdefault(key, value)
    return data


def bench_entry(config, name):
    for entry in config.get("bench", []):
        if entry.get("name") == name:
            if "command" not in entry:
                raise CrossingError(f"bench {name} is not a command bench")
            return entry
    raise CrossingError(f"there is no [[bench]] named {name}")


def rows_of(config, bench):
    """The [[spec]] rows that read a figure of the bench, in file order."""
    return [row for row in config.get("spec", []) if row.get("figure", "").rpartition(".")[0] == bench]


# ---- corner header -----------------------------------------------------------

def library_cards(process, mismatch=False):
    """The cards of the kit's library section, with the sections it calls written out."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    path = combined / "sky130.lib.spice"
    if not path.is_file():
        raise CrossingError(f"{path} is missing from the PDK")
    return list(_section(path, process + ("_mm" if mismatch else "")))


def _section(path, name):
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text())
    if not found:
        raise CrossingError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            included = path.parent / words[1]
            if not included.is_file():
                raise CrossingError(f"{included} is missing from the PDK")
            yield f".include {included}"
        elif line.startswith("."):
            yield line


def header(case, options="", seed=None):
    """Models, temperature and supply of a case, as signoff writes them for a corner.

    The kit pairs its passive corners with typical transistors only, so the
    res and cap files of the section are swapped for the case's, unless the
    case keeps them typical.
    """
    text = "\n".join(library_cards(case.process, seed is not None))
    if "res_nom" not in text or "cap_nom" not in text:
        raise CrossingError(f"the kit's section {case.process} names no passive corner to replace")
    if case.passive != "typical":
        text = text.replace("res_nom", f"res_{case.passive}").replace("cap_nom", f"cap_{case.passive}")
        text = text.replace("res_typical__cap_typical", f"res_{case.passive}__cap_{case.passive}")
    lines = [f"* {case.name}", text, f".option seed={seed or 1} {options}".rstrip(),
             f".temp {case.temp}", f".param vdd={case.vdd}"]
    return "\n".join(lines) + "\n"


def instances(text, library):
    """Library cells that a netlist instantiates, in order of first use."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line[:1].lower() == "x" and len(words) > 1 and words[-1] in library and words[-1] not in found:
            found.append(words[-1])
    return found


def netlist(config, bench):
    """The bench's cells with the library cells under them, each once.

    Extracted cells come first, since ngspice keeps a subcircuit's first
    definition, and every cell follows the cells it instantiates.
    """
    entry = bench_entry(config, bench)
    cells = entry.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    library = config.get("library", {}).get("cells", [])
    drawn = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    pattern = config.get("library", {}).get("schematic", "build/sch/{cell}.spice")

    texts = {}

    def add(cell):
        if cell in texts:
            return
        path = ROOT / (drawn[cell] if cell in drawn else pattern.format(cell=cell))
        if not path.is_file():
            raise CrossingError(f"{path} is missing: run make netlists layout")
        text = path.read_text()
        texts[cell] = None
        for child in instances(text, library) if cell not in drawn else []:
            add(child)
        texts.pop(cell)
        texts[cell] = text

    for cell in [cell for cell in cells if cell in drawn] + [cell for cell in cells if cell not in drawn]:
        add(cell)
    return "\n".join([f"* The cells of bench {bench}", *texts.values()])


def spice_init(config):
    """The start-up lines that signoff gives ngspice for this kit."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines + [str(line) for line in config.get("spice", {}).get("init", [])]) + "\n"


# ---- figures and judging -----------------------------------------------------

LINE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def parse_figures(text):
    """{name in lower case: [printed words]} of the 'name = value' lines."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[3].strip() != "bytes.":
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def number(word):
    if not NUMBER.fullmatch(word):
        return None
    value = float(word)
    return value if math.isfinite(value) else None


def applies(row):
    """Whether a row holds at the crossings: every row but those set at the typical corner alone."""
    corners = row.get("corners")
    return not corners or any(name in corners for name in ("slow", "fast"))


def margin(row, value):
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars, default=0.0)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return "no limit"


def judge(row, figures, failure=""):
    """(value, status, note) of a row against a run's figures.

    The worst of several printed values is judged. A run that failed, a figure
    that was not printed and one that is not a finite number all fail.
    """
    quantity = row["figure"].rpartition(".")[2].lower()
    words = figures.get(quantity)
    if failure:
        return "", "failed", failure
    if not words:
        return "", "failed", f"{quantity} was not printed"
    values = [number(word) for word in words]
    if None in values:
        return "", "failed", f"{quantity} = {words[values.index(None)]} is not a number"
    worst = min(values, key=lambda value: margin(row, value))
    if not applies(row):
        return worst, "typical only", ""
    if "min" not in row and "max" not in row:
        return worst, "measured", ""
    status = "met" if margin(row, worst) >= 0 else "missed"
    return worst, status, "stretch" if row.get("stretch") else ""


# ---- one run -----------------------------------------------------------------

def environment(case, bench, folder, init_folder, corner_name):
    told = {
        "corner":  corner_name,
        "process": case.process,
        "vdd":     case.vdd,
        "temp":    case.temp,
        "res":     case.passive,
        "cap":     case.passive,
        "hbt":     "typ",
        "seed":    bench.sample or "",
        "dir":     folder,
        "netlist": folder / "cells.spice",
        "header":  folder / "header.spice",
    }
    added = {f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()}
    added |= {"SPICE_USERINIT_DIR": str(init_folder), "PDK": "sky130A", "OPENBLAS_NUM_THREADS": "1"}
    return os.environ | added


def run_bench(config, case, bench, output, commit):
    """Run one command bench at one case in its own folder; returns its records."""
    folder = output / case.name / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    entry = bench_entry(config, bench.name)
    corner_name = CORNER_OF[case.process] if bench.corner == "signoff" else case.name

    cpu, failure = 0.0, ""
    try:
        if not (output / "spice" / ".spiceinit").is_file():
            raise CrossingError(f"{output / 'spice' / '.spiceinit'} was not written")
        options = config.get("spice", {}).get("options", "")
        (folder / "header.spice").write_text(header(case, options, bench.sample))
        (folder / "cells.spice").write_text(netlist(config, bench.name))
    except CrossingError as error:
        failure = f"could not start: {error}"

    if not failure:
        minutes = entry.get("minutes", 30)
        env = environment(case, bench, folder, output / "spice", corner_name)
        with open(folder / "figures.txt", "w") as out, open(folder / "command.log", "w") as log:
            process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=ROOT,
                                       env=env, stdout=out, stderr=log, stdin=subprocess.DEVNULL,
                                       start_new_session=True)
            done = spice.reap(process, time.monotonic() + 60 * minutes)
            if done is None:
                os.killpg(process.pid, signal.SIGKILL)
                _, cpu = spice.reap(process, float("inf"))
                failure = f"timed out after {minutes} minutes"
            else:
                code, cpu = done
                if code != 0:
                    failure = f"bench exited with {code}"

    figures = parse_figures((folder / "figures.txt").read_text(errors="replace")) \
        if (folder / "figures.txt").is_file() else {}
    records = [["run", case.name, bench.name, failure or "done", f"{cpu:.1f}", commit, started, corner_name]]
    for row in rows_of(config, bench.name):
        value, status, note = judge(row, figures, failure)
        shown = f"{value:.5g}" if isinstance(value, float) else str(value)
        records.append(["row", case.name, bench.name, row["name"], row["figure"], shown,
                        limit_text(row), status, note, "stretch" if row.get("stretch") else ""])
    for name, words in figures.items():
        records.append(["figure", case.name, bench.name, name, words[-1]])
    return records


# ---- results file ------------------------------------------------------------

def commit_name():
    """HEAD, marked where files outside doc/ differ from it, since every run rewrites doc/crossings.rst."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + "+changes" * bool(changed)


def read_results(path):
    """Records of a results file. A line of an unknown kind or length fails."""
    records = []
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if fields[0] not in FIELDS or len(fields) != FIELDS[fields[0]]:
            raise CrossingError(f"{path}:{number_}: unreadable record {line[:60]!r}")
        records.append(fields)
    return records


def write_results(path, records):
    order = {case.name: index for index, case in enumerate(CASES)}
    rank = {bench.name: index for index, bench in enumerate(BENCHES)}
    kinds = list(FIELDS)
    records = sorted(records, key=lambda record: (order.get(record[1], 99), rank.get(record[2], 99),
                                                   kinds.index(record[0])))
    lines = ["# Kisora crossings results, written by python3 -m kisora.crossings run",
             "# run     case bench status cpu_s commit started corner_name",
             "# row     case bench row figure value limit status note stretch",
             "# figure  case bench name value"]
    lines += ["\t".join(record) for record in records]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def merge(old, new):
    """Old records less those of every case and bench run again, then the new ones."""
    rerun = {(record[1], record[2]) for record in new}
    return [record for record in old if (record[1], record[2]) not in rerun] + new


# ---- command line ------------------------------------------------------------

def chosen_benches(blocks, benches):
    if blocks and benches:
        raise CrossingError("give blocks or benches, not both")
    if benches:
        known = {bench.name: bench for bench in BENCHES}
        if unknown := [name for name in benches if name not in known]:
            raise CrossingError(f"unknown bench {', '.join(unknown)}; known: {', '.join(known)}")
        return [known[name] for name in benches]
    if blocks:
        known = {bench.block for bench in BENCHES}
        if unknown := [name for name in blocks if name not in known]:
            raise CrossingError(f"unknown block {', '.join(unknown)}; known: {', '.join(sorted(known))}")
        return [bench for bench in BENCHES if bench.block in blocks]
    return [bench for bench in BENCHES if bench.default]


def words(text):
    return [word for word in re.split(r"[\s,]+", text or "") if word]


def summary(records):
    counts = {}
    for record in records:
        if record[0] == "row":
            counts[record[7]] = counts.get(record[7], 0) + 1
    return ", ".join(f"{count} {status}" for status, count in counts.items()) or "no rows"


def run(arguments):
    config = read_config(CONFIG)
    benches = chosen_benches(words(arguments.blocks), words(arguments.benches))
    cases = [case for case in CASES if not arguments.cases or case.name in words(arguments.cases)]
    if arguments.cases and len(cases) != len(words(arguments.cases)):
        raise CrossingError(f"unknown case in {arguments.cases}; known: {', '.join(case.name for case in CASES)}")
    jobs = min(arguments.jobs, MOST_JOBS)

    output = OUTPUT
    (output / "spice").mkdir(parents=True, exist_ok=True)
    (output / "spice" / ".spiceinit").write_text(spice_init(config))
    commit = commit_name()

    def one(pair):
        case, bench = pair
        records = run_bench(config, case, bench, output, commit)
        print(f"crossings {case.name} {bench.name}: {records[0][3]}, {float(records[0][4]):.1f} s CPU, "
              f"{summary(records)}", file=sys.stderr, flush=True)
        return records

    pairs = [(case, bench) for bench in benches for case in cases]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        new = [record for records in pool.map(one, pairs) for record in records]

    old = read_results(RESULTS) if RESULTS.is_file() else []
    write_results(RESULTS, merge(old, new))
    bad = [record for record in new if record[0] == "row" and record[7] in ("missed", "failed")
           and record[9] != "stretch"]
    bad += [record for record in new if record[0] == "run" and record[3] != "done"]
    print(f"crossings: {len(pairs)} runs, {summary(new)}; results in {RESULTS.relative_to(ROOT)}",
          file=sys.stderr)
    return 1 if bad else 0


# ---- datasheet tables --------------------------------------------------------

WIDTH = 78
BEGIN = ".. begin generated tables"
END   = ".. end generated tables"


def table(header_row, body):
    """An RST simple table with columns as wide as their widest cell."""
    widths = [max(len(str(line[column])) for line in [header_row] + body) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(text + [rule])


def case_title(case):
    return f"{case.process}, {case.vdd:g} V, {case.temp:g} C, res and cap {case.passive}"


def last_line(path):
    """The last line that a run wrote to its log, shortened."""
    if not Path(path).is_file():
        return ""
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1].replace(f"{ROOT}/", "")[:160].rstrip(" .") if lines else ""


def tables_text(records, first_section, output=OUTPUT):
    runs = {(record[1], record[2]): record for record in records if record[0] == "run"}
    rows = [record for record in records if record[0] == "row"]
    benches = [bench.name for bench in BENCHES if any(key[1] == bench.name for key in runs)]
    cases = [case for case in CASES if any(key[0] == case.name for key in runs)]

    body = []
    for bench in benches:
        cells = []
        for case in cases:
            record = runs.get((case.name, bench))
            cells.append("not run" if record is None else
                         f"{float(record[4]):.0f}" if record[3] == "done" else "failed")
        commits = sorted({runs[key][5] for key in runs if key[1] == bench})
        body.append([bench, *cells, ", ".join(commits)])
    dates = sorted({record[6] for record in runs.values()})
    text = [f"{first_section} Runs", "-" * len(f"{first_section} Runs"), "",
            textwrap.fill(f"The runs below were made by ``make crossings`` between {dates[0]} and "
                          f"{dates[-1]} UTC. Each cell holds the run's CPU seconds, ngspice included, "
                          "or the word failed.", WIDTH), "",
            table(["Bench", *[case.name for case in cases], "Commit"], body), ""]
    failed = [record for record in runs.values() if record[3] != "done"]
    if failed:
        text += ["The failed runs ended as follows, with the last line of each run's log.", ""]
        for record in failed:
            last = last_line(output / record[1] / record[2] / "command.log")
            text += [textwrap.fill(f"* {record[1]}, {record[2]}: {record[3]}" + (f" ({last})" if last else ""),
                                   WIDTH, subsequent_indent="  "), ""]

    major, minor = first_section.split(".")
    for index, case in enumerate(cases, int(minor) + 1):
        title = f"{major}.{index} {case_title(case)}"
        body = []
        for record in rows:
            if record[1] != case.name:
                continue
            result = record[7] + (f" ({record[8]})" if record[8] else "")
            body.append([record[3], record[4], record[5] or "-", record[6], result])
        text += [title, "-" * len(title), "",
                 textwrap.fill(f"The rows below were judged at {case.name} ({case_title(case)}).", WIDTH), "",
                 table(["Row", "Figure", "Value", "Limit", "Result"], body), ""]
    return "\n".join(text).rstrip() + "\n"


def write_doc(results=RESULTS, doc=DOC):
    records = read_results(results)
    if not any(record[0] == "run" for record in records):
        raise CrossingError(f"{results} holds no runs")
    text = Path(doc).read_text()
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise CrossingError(f"{doc} has no '{BEGIN}' and '{END}' lines")
    sections = re.findall(r"(?m)^(\d+) \S.*\n=+$", text[:start])
    if not sections:
        raise CrossingError(f"{doc} has no numbered section before the generated tables")
    generated = tables_text(records, f"{sections[-1]}.1")
    Path(doc).write_text(text[:start + len(BEGIN)] + "\n\n" + generated + "\n" + text[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisora.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run the benches at the crossings")
    runner.add_argument("--blocks", default="", help="blocks to run, by the names in BENCHES")
    runner.add_argument("--benches", default="", help="benches to run, long ones included")
    runner.add_argument("--cases", default="", help="cases to run (default: all ten)")
    runner.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"runs at a time, {MOST_JOBS} at most")
    commands.add_parser("doc", help="write the tables of doc/crossings.rst from the results file")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            return run(arguments)
        write_doc()
        return 0
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
