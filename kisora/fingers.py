# ----------------------------------------------------------------------------
# fingers.py  Extracted fingers joined into multi-finger devices
# ----------------------------------------------------------------------------
"""Writes an extracted netlist with its parallel transistor fingers joined.

Magic extracts every finger of a drawn transistor as a device of its own. The
fingers of one device share gate, bulk and the pair of source and drain nets,
so they are written back as one device with w and nf summed, as the schematic
writes them; the model then sees the same finger width. Drain and source
areas and perimeters are summed per net, and every capacitor and resistor is
kept as extracted.

    python3 -m kisora.fingers IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIDE = {"d": ("ad", "pd"), "s": ("as", "ps")}


class FingerError(RuntimeError):
    pass


# ---- parsing -----------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise FingerError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """Instance name, nets, model and parameters of a transistor line, else None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if len(words) != 6 or not MOS.match(words[-1]):
        return None
    try:
        values = {key: float(value) for key, value in params.items()}
    except ValueError as error:
        raise FingerError(f"unreadable size in: {line}") from error
    for key in ("w", "l"):
        if key not in values:
            raise FingerError(f"no {key} in: {line}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], "params": values}


# ---- joining -----------------------------------------------------------------------

def join(devices):
    """Devices grouped by model, l, finger width, gate, bulk and source-drain pair."""
    groups = {}
    for device in devices:
        params = device["params"]
        fingers = params.get("nf", 1.0)
        finger_w = round(params["w"] / fingers, 6)
        ends = tuple(sorted((device["d"], device["s"])))
        key = (device["model"], round(params["l"], 6), finger_w, device["g"], device["b"], ends)
        group = groups.setdefault(key, {"first": device, "w": 0.0, "nf": 0.0,
                                        "area": {ends[0]: 0.0, ends[1]: 0.0},
                                        "perimeter": {ends[0]: 0.0, ends[1]: 0.0}})
        group["w"] += params["w"]
        group["nf"] += fingers
        for side, (area, perimeter) in SIDE.items():
            net = device[side]
            group["area"][net] += params.get(area, 0.0)
            group["perimeter"][net] += params.get(perimeter, 0.0)
    return groups


def device_line(key, group):
    model, length, _, gate, bulk, ends = key
    drain, source = ends
    if drain == source:
        area = group["area"][drain] / 2
        perimeter = group["perimeter"][drain] / 2
        sizes = {"ad": area, "pd": perimeter, "as": area, "ps": perimeter}
    else:
        sizes = {"ad": group["area"][drain], "pd": group["perimeter"][drain],
                 "as": group["area"][source], "ps": group["perimeter"][source]}
    name = group["first"]["name"]
    text = " ".join(f"{k}={v:.6g}" for k, v in sizes.items())
    nf = int(round(group["nf"]))
    return (f"{name} {drain} {gate} {source} {bulk} {model} {text} "
            f"w={group['w']:.6g} l={length:.6g} nf={nf}")


def merge(text):
    """The netlist with its fingers joined, and the device counts before and after."""
    lines = logical_lines(text)
    devices, rest, first_device = [], [], None
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            rest.append(line)
        else:
            devices.append(device)
            if first_device is None:
                first_device = len(rest)
    if not devices:
        raise FingerError("no transistor in the netlist")
    groups = join(devices)
    joined = [device_line(key, group) for key, group in groups.items()]
    out = rest[:first_device] + joined + rest[first_device:]
    return "\n".join(out) + "\n", len(devices), len(joined)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kisora.fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = (Path(path) for path in argv)
    if not source.is_file():
        print(f"fingers: {source} not found", file=sys.stderr)
        return 1
    text, before, after = merge(source.read_text())
    header = (f"* Written by kisora/fingers.py from {source.name}: "
              f"{before} extracted transistor fingers joined into {after} devices\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"fingers: {before} transistors joined into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
