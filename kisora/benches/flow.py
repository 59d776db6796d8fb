# ----------------------------------------------------------------------------
# flow.py  Stock OpenROAD flow on pll_ctrl
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"

STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = {"OPENROAD_EXE": "openroad", "YOSYS_EXE": "yosys", "KLAYOUT_CMD": "klayout"}

# keys each section must hold
SECTIONS = {
    "drc":         ["violations"],
    "antenna":     ["violations"],
    "timing slow": ["setup_slack_ns", "hold_slack_ns"],
    "timing fast": ["setup_slack_ns", "hold_slack_ns"],
    "design":      ["cells", "cell_area_um2", "utilisation_pct"],
}

# OpenSTA reports an unconstrained corner as a slack of 1e30.
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


# ============================================================================
# Report
# ============================================================================

def parse_report(text):
    """Sections of report.tcl's output as {section: {key: number}}."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("== "):
            current = line[3:].strip()
            if current not in SECTIONS:
                raise FlowError(f"report line {number}: unknown section '{current}'")
            if current in sections:
                raise FlowError(f"report line {number}: section '{current}' repeated")
            sections[current] = {}
            continue
        if current is None:
            raise FlowError(f"report line {number}: '{line}' comes before any section")
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SECTIONS[current]:
            raise FlowError(f"report line {number}: unexpected line '{line}' in section '{current}'")
        key, value = fields
        if key in sections[current]:
            raise FlowError(f"report line {number}: '{key}' repeated in section '{current}'")
        try:
            sections[current][key] = float(value)
        except ValueError:
            raise FlowError(f"report line {number}: '{value}' is not a number") from None

    for section, keys in SECTIONS.items():
        if section not in sections:
            raise FlowError(f"report has no section '{section}'")
        missing = [key for key in keys if key not in sections[section]]
        if missing:
            raise FlowError(f"section '{section}' lacks {', '.join(missing)}")
    return sections


def figures(sections):
    """The three figures of the flow rows from a parsed report."""
    for section in ("drc", "antenna"):
        count = sections[section]["violations"]
        if count < 0 or count != int(count):
            raise FlowError(f"{section} violation count {count} is not a count")

    setup = [sections[f"timing {corner}"]["setup_slack_ns"] for corner in ("slow", "fast")]
    hold = [sections[f"timing {corner}"]["hold_slack_ns"] for corner in ("slow", "fast")]
    for corner, slack in zip(("slow", "fast", "slow", "fast"), setup + hold):
        if abs(slack) >= LARGEST_SLACK_NS:
            raise FlowError(f"slack of {slack:g} ns at {corner}: no constrained path")

    return {
        "violations": int(sections["drc"]["violations"] + sections["antenna"]["violations"]),
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
    }


# ============================================================================
# Flow
# ============================================================================

def environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    settings = dict(os.environ)
    for variable, tool in TOOLS.items():
        path = shutil.which(tool)
        if path is None:
            raise FlowError(f"{tool} is not on PATH")
        settings[variable] = path

    # The SDC's port budgets use the helpers that ship beside the signoff command.
    signoff = shutil.which("signoff")
    helpers = Path(signoff).resolve().parent.parent / "sdc.tcl" if signoff else None
    if helpers is None or not helpers.is_file():
        raise FlowError("sdc.tcl is not beside the signoff command on PATH")

    settings.update({
        "TMPDIR": "/tmp",
        "KISORA_ROOT": str(ROOT),
        "SIGNOFF_SDC_TCL": str(helpers),
        "KISORA_REPORT": str(work / "kisora_report.txt"),
        "DESIGN_CONFIG": str(CONFIG),
        "WORK_HOME": str(work),
        "NUM_CORES": "1",
    })
    return Path(flow_home), settings


def make(flow_home, settings, work, target, log, *variables):
    command = ["make", "-f", str(flow_home / "Makefile"), target, *variables]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=settings, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"step {target} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def run_flow(work):
    flow_home, settings = environment(work)
    work.mkdir(parents=True, exist_ok=True)

    for step in STEPS + ["report"]:
        started = time.monotonic()
        log = work / f"{step}.log"
        if step == "report":
            make(flow_home, settings, work, "run", log,
                 f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=7_kisora_report")
        else:
            make(flow_home, settings, work, step, log)
        print(f"flow: {step} done in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)

    report = Path(settings["KISORA_REPORT"])
    if not report.is_file():
        raise FlowError(f"report.tcl wrote no {report}")
    return parse_report(report.read_text())


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()

    # A run outside signoff starts from scratch, as one under signoff does.
    if "SIGNOFF_DIR" not in os.environ and work.exists():
        shutil.rmtree(work)

    sections = run_flow(work)
    design = sections["design"]
    print(f"flow: {design['cells']:.0f} cells, {design['cell_area_um2']:.1f} um2, "
          f"{design['utilisation_pct']:.1f} % utilisation", file=sys.stderr)
    for corner in ("slow", "fast"):
        timing = sections[f"timing {corner}"]
        print(f"flow: {corner} setup {timing['setup_slack_ns']:.3f} ns, "
              f"hold {timing['hold_slack_ns']:.3f} ns", file=sys.stderr)

    for name, value in figures(sections).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
