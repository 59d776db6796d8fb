# ----------------------------------------------------------------------------
# results.py  Results tables for the README and datasheet
# ----------------------------------------------------------------------------

"""Copies the figures of one sign-off run into README.md and doc/datasheet.rst.

Run `python3 -m kisora.results RUN_FOLDER "RUN NAME"` after `signoff run`,
where RUN_FOLDER is the run's build/signoff/kisora. The tables between the
results markers are rewritten; nothing else in either file changes.
"""

import csv
import re
import sys
from pathlib import Path

from kisora.spice import ROOT

CORNERS = ["tt", "slow", "fast"]
LOOP_FIGURES = [("band", "Lock band", ""), ("icp_code", "Pump code", ""), ("vlock_v", "Lock voltage", "V"),
                ("kvco_mhz_v", "Kvco", "MHz/V"), ("icp_ua", "Icp at the pump code", "uA"), ("r1_kohm", "R1", "kohm"),
                ("c1_pf", "C1", "pF"), ("c2_pf", "C2", "pF"), ("vctrl_load_pf", "VCO control-input load", "pF"),
                ("vctrl_load_kohm", "VCO control-input resistance", "kohm"),
                ("settled_ps", "settled_ps", "ps"), ("static_error_ps", "Static phase error", "ps"),
                ("drift_ps", "Drift before the step", "ps"), ("count_error", "count_error", ""),
                ("correction_ratio", "correction_ratio", ""),
                ("settle_model_error_pct", "Model error, settling run", "%"),
                ("core_model_error_pct", "Model error, ten-cycle run", "%"),
                ("power_mw", "Power in lock", "mW")]
NOISE_FIGURES = [("pn_1mhz_dbc", "Phase noise at 1 MHz", "dBc/Hz"),
                 ("core_1mhz_dbc", "Core and tank alone at 1 MHz", "dBc/Hz"),
                 ("tail_line_dbc", "Tail line at 1 MHz", "dBc/Hz"),
                 ("tail_line_margin_db", "Tail line under the core", "dB"),
                 ("varactor_margin_db", "Varactor bias under the core", "dB"),
                 ("tank_estimate_dbc", "Tank-loss estimate at 1 MHz", "dBc/Hz"),
                 ("tail_device_pa_rthz", "Tail device noise current", "pA/sqrt(Hz)"),
                 ("tail_pushing_mhz_ma", "Tail pushing", "MHz/mA"),
                 ("supply_pushing_mhz_v", "Supply pushing", "MHz/V"),
                 ("supply_share_dbc", "Supply share at 10 nV/sqrt(Hz)", "dBc/Hz"),
                 ("pn_supply_1mhz_dbc", "Phase noise with that supply", "dBc/Hz"),
                 ("supply_allowed_nv_rthz", "Supply density for -110 dBc/Hz", "nV/sqrt(Hz)"),
                 ("band", "Band", ""), ("tail_code", "Tail code", ""), ("amplitude_v", "Amplitude", "V"),
                 ("isf_rms", "ISF rms", ""), ("share_tank_core_pct", "Share of core devices", "%"),
                 ("share_tank_coil_pct", "Share of coil loss", "%"),
                 ("share_varactor_bias_pct", "Share of varactor bias", "%"),
                 ("share_tail_mirror_pct", "Share of tail mirror", "%"),
                 ("share_tail_input_pct", "Share of tail bias input", "%")]
MODEL_FIGURES = [("pm_icp_low_deg", "Least margin, Icp 5 % low", "deg"),
                 ("pm_icp_high_deg", "Least margin, Icp 5 % high", "deg"),
                 ("bw_min_icp_low_mhz", "Lowest crossover, Icp 5 % low", "MHz"),
                 ("bw_max_icp_high_mhz", "Highest crossover, Icp 5 % high", "MHz")]
JITTER_FIGURES = [("jitter_ps", "Integrated jitter, 10 kHz to 40 MHz", "ps"),
                  ("jitter_vco_fs", "VCO", "fs"),
                  ("jitter_pump_fs", "Pump and PFD", "fs"),
                  ("jitter_reference_fs", "Crystal reference (assumed)", "fs"),
                  ("jitter_divider_fs", "Dividers and reference path", "fs"),
                  ("jitter_filter_fs", "Filter R1", "fs"),
                  ("jitter_buffer_fs", "Output buffer", "fs"),
                  ("jitter_supply_fs", "VCO supply at 10 nV/sqrt(Hz), not in the total", "fs"),
                  ("loop_pn_100khz_dbc", "Locked phase noise at 100 kHz", "dBc/Hz"),
                  ("loop_pn_1mhz_dbc", "Locked phase noise at 1 MHz", "dBc/Hz"),
                  ("loop_pn_10mhz_dbc", "Locked phase noise at 10 MHz", "dBc/Hz")]
VCO_FIGURES = [("device_v_max", "Worst tank device voltage at the preset code", "V"),
               ("pushing_mhz_v", "Supply pushing at the lock band", "MHz/V"),
               ("core_ma", "Core current at the trimmed code", "mA"),
               ("tail_code", "Trimmed tail code", "")]
CURRENTS = [("i_vco_ma", "VCO core and caps"), ("i_buf_ma", "Output buffer"), ("i_div_ma", "Divider chain"),
            ("i_cp_ma", "Charge pump and buffer"), ("i_bias_ma", "Bias"), ("i_pfd_ma", "PFD"),
            ("i_ref_ma", "Reference path and counters"), ("i_pk_ma", "Peak detector")]


class ResultsError(RuntimeError):
    pass


def read_rows(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run signoff first")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: unreadable value {line['value']!r}") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line.get("unit", ""),
                                                     line.get("netlist", "")))
    return rows


def read_limits():
    """Every locked row in the order of the locked file, stretch rows included."""
    text = (ROOT / "signoff" / "kisora.limits.toml").read_text()
    limits = {}
    for block in text.split("[[spec]]")[1:]:
        name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', block)[1]
        low = re.search(r"(?m)^min\s*=\s*(\S+)", block)
        high = re.search(r"(?m)^max\s*=\s*(\S+)", block)
        unit = re.search(r'(?m)^unit\s*=\s*"([^"]*)"', block)
        stretch = re.search(r"(?m)^stretch\s*=\s*true", block) is not None
        limit = " to ".join(part for part in (low and f">= {low[1]}", high and f"<= {high[1]}") if part)
        if low and high:
            limit = f"{low[1]} to {high[1]}"
        figure = re.search(r'(?m)^figure\s*=\s*"([^"]+)"', block)[1]
        corners = re.search(r"(?m)^corners\s*=\s*\[([^\]]*)\]", block)
        corners = re.findall(r'"(\w+)"', corners[1]) if corners else CORNERS
        limits[name] = (limit, unit[1] if unit else "", stretch, figure, corners)
    return limits


def printed(folder, figure, corner):
    """A figure as the bench printed it at a corner, for rows that signoff left without a value."""
    bench, name = figure.split(".", 1)
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return None
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log.read_text())
    return float(found[-1]) if found else None


def read_loop(folder, bench="loop"):
    figures = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / bench / corner / "command.log"
        values = {}
        if log.is_file():
            for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()):
                values[name] = float(value)
        figures[corner] = values
    return figures


def number(value):
    return f"{value:.4g}"


def locked_table(rows, limits, folder=None):
    lines = []
    for name, (limit, unit, stretch, figure, corners) in limits.items():
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("-")
                continue
            found = [value for where, value, _, _ in rows.get(name, []) if where.split()[0] == corner]
            if not found and folder is not None and name not in rows:
                value = printed(folder, figure, corner)
                found = [value] if value is not None else []
            if not found:
                cells.append("")
            elif "spur" in name or "phase_error" in name:
                worst = max(found) if "<=" in limit else min(found)
                cells.append(f"{number(worst)} (worst of {len(found)})")
            else:
                cells.append(number(found[0]))
        lines.append([name + (" (stretch)" if stretch else ""), f"{limit} {unit}".strip(), *cells])
    return lines


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell or "not measured" for cell in line) + " |" for line in lines]
    return "\n".join(out)


def rst(header, lines):
    table = [header] + [[cell or "not measured" for cell in line] for line in lines]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    return "\n".join([rule, body[0], rule, *body[1:], rule])


def replace(path, text):
    content = path.read_text()
    pattern = re.compile(r"(<!-- results -->|\.\. results)\n(?:.*?\n)?(<!-- end of results -->|\.\. end of results)", re.S)
    if not pattern.search(content):
        raise ResultsError(f"{path} has no results markers")

    # An rst comment swallows the paragraph that follows it without a blank line.
    gap = "\n\n" if path.suffix == ".rst" else "\n"
    content = pattern.sub(lambda match: f"{match[1]}{gap}{text}{gap}{match[2]}", content, count=1)
    path.write_text(content)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m kisora.results RUN_FOLDER 'RUN NAME'")
    folder, run = Path(argv[1]), argv[2]
    rows, limits, loop = read_rows(folder), read_limits(), read_loop(folder)
    header = ["Row", "Limit", "tt", "slow", "fast"]
    locked = locked_table(rows, limits, folder)
    note = (f"Figures from {run}. The bank and varactors (vco_caps) are simulated from their extracted "
            "layout, with each transistor's fingers joined, and every other cell from its schematic. "
            "Where a row failed to run at one corner, signoff keeps no figure for it, so the "
            "figures the bench printed at the other corners are taken from its command log. "
            "A dash is a corner where the specification does not set the row. "
            "A cell marked not measured is a row whose bench is not built or printed no figure there; "
            "signoff/pending gives the reason.")

    replace(ROOT / "README.md", note + "\n\n" + markdown(header, locked))

    loop_lines = [[label + (f" ({unit})" if unit else ""),
                   *(number(loop[corner][key]) if key in loop[corner] else "" for corner in CORNERS)]
                  for key, label, unit in LOOP_FIGURES]
    current_lines = [[label, number(loop["tt"][key]) if key in loop["tt"] else ""] for key, label in CURRENTS]
    noise, vco = read_loop(folder, "vco_noise"), read_loop(folder, "vco")
    noise_lines = [[label + (f" ({unit})" if unit else ""),
                    *(number(noise[corner][key]) if key in noise[corner] else "" for corner in CORNERS)]
                   for key, label, unit in NOISE_FIGURES]
    vco_lines = [[label + (f" ({unit})" if unit else ""),
                  *(number(vco[corner][key]) if key in vco[corner] else "" for corner in CORNERS)]
                 for key, label, unit in VCO_FIGURES]
    model = read_loop(folder, "model")
    model_lines = [[label + (f" ({unit})" if unit else ""),
                    *(number(model[corner][key]) if key in model[corner] else "" for corner in CORNERS)]
                   for key, label, unit in MODEL_FIGURES]
    jitter_lines = [[label + (f" ({unit})" if unit else ""), number(model["tt"][key]) if key in model["tt"] else ""]
                    for key, label, unit in JITTER_FIGURES]
    text = "\n\n".join([
        note,
        "The locked rows of the specification are listed below.",
        rst(header, locked),
        "The loop bench's own figures at each corner are listed below.",
        rst(["Figure", "tt", "slow", "fast"], loop_lines),
        "The supply current of each block group in lock at tt is listed below.",
        rst(["Block group", "mA"], current_lines),
        "The model bench's margin and crossover over every band and the landing zone, with the pump "
        "current 5 % below and above its nominal value, are listed below.",
        rst(["Figure", "tt", "slow", "fast"], model_lines),
        "The model bench's estimate of the locked loop's jitter at tt, by source, is listed below. "
        "Every figure is an estimate, and the reference is taken as a crystal oscillator (section 6).",
        rst(["Figure", "tt"], jitter_lines),
        "The vco bench's figures outside the locked rows are listed below.",
        rst(["Figure", "tt", "slow", "fast"], vco_lines),
        "The vco_noise bench's estimates at each corner, at the lock band for 4.0 GHz and the trimmed "
        "tail code, are listed below. Every figure is an estimate, the shares are of the total "
        "phase noise at 1 MHz, and the supply is counted only in the two rows that name it.",
        rst(["Figure", "tt", "slow", "fast"], noise_lines)])
    replace(ROOT / "doc" / "datasheet.rst", text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ResultsError as error:
        raise SystemExit(f"results: {error}")
