# ----------------------------------------------------------------------------
# tail.py  Tail mirror filter settling and line noise bench
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

from kisora import spice, tables

# ---- conditions --------------------------------------------------------------------
CODE       = 12            # code of the line and noise figures
TAIL_NODE  = 0.30          # V, mean of the oscillating core's tail node at code 12, band 8, tt
OFFSET     = 1e6           # Hz
SETTLE     = 5             # time constants after tail_fast falls
EDGE       = 1e-9
SHARE      = 0.01          # band of the bypassed settling time

# ---- trim timing -------------------------------------------------------------------
# The cycle counts come from the RTL. clk_logic is the reference over 2, and
# the faster reference leaves the least time for the bypass to settle.
RTL        = spice.ROOT / "rtl" / "pll_ctrl.sv"
CYCLES     = ("TRIM_STEP", "TRIM_HOLD", "CLEAR_CYCLES")
CLOCK      = 125e6 / 2     # Hz
TRIM_START = 0.5e-6        # s, the trim reaches the trimmed code from one above
AFTER      = 20e-9         # s run past the first window's start

# The fast corner's settling case runs hot and at the low supply, where the
# junctions on the filtered node leak most.
HOT_LOW = {"fast": (125, 1.71)}

OTHER_BIAS = ("ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_cp", "ib_clk")

# ---- noise sources -----------------------------------------------------------------
# Device names of the flattened deck, first match wins.
SOURCES = [
    ("bias",   r"\.xbias\."),
    ("diode",  r"\.xcore\.x(md|rd)\."),
    ("dac",    r"\.xcore\.x(mr|mu\d?|ms\d|mpd|mpm)\."),
    ("filter", r"\.xcore\.x(rf|mb|cf)\."),
    ("tail",   r"\.xcore\.x(mt|rt)\."),
]
LINE = ("bias", "diode", "dac", "filter")


class TailError(RuntimeError):
    pass


# ---- deck ----------------------------------------------------------------------------

def header(info, case):
    """The corner's header, with temperature and supply replaced for the hot, low case."""
    text = info["header"].read_text()
    return text if case is None else spice.restate(text, *case)


def deck(info, folder, name, sources, control, case=None):
    path = folder / f"{name}_header.spice"
    path.write_text(header(info, case))
    loads = "\n".join(f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5" for net in OTHER_BIAS)
    return f"""* vco_core tail line, tail node held
.include {path}
.include {info['netlist']}
.options sparse itl1=1000
Vdd   vdd  0 {{vdd}}
Vcore vddc 0 {{vdd}}

* bias cell, its other outputs into diodes
Xbias {' '.join(OTHER_BIAS[:4])} ib_tail ib_cp ib_clk vdd 0 bias
{loads}
Vref  ib_tail itail dc 0 ac 1

* codes
{sources}

* The tank sits at vss, which holds the NMOS pair off, and the tail node is
* held at its operating voltage, so the hold carries the tail current alone.
Xcore tankp tankn t0 t1 t2 t3 fast itail vddc 0 vco_core
Vtankp tankp 0 0
Vtankn tankn 0 0
Vhold  xcore.tail 0 {TAIL_NODE}
Hsense sense 0 vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""


def static_sources(code, fast):
    lines = [f"Vt{k} t{k} 0 dc {{vdd*{(code >> k) & 1}}}" for k in range(4)]
    return "\n".join(lines + [f"Vfast fast 0 dc {{vdd*{int(fast)}}}"])


def rtl_cycles(text):
    """The trim's cycle counts (CYCLES) from the localparams of the RTL."""
    found = {}
    for name in CYCLES:
        values = re.findall(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*([^;]+);", text)
        if len(values) != 1 or not values[0].strip().isdigit():
            raise TailError(f"the RTL does not give {name} once as a whole number")
        found[name] = int(values[0])
        if found[name] <= 0:
            raise TailError(f"{name} is {found[name]} cycles")
    return found


def trim_sequence(cycles, code, clock=CLOCK):
    """Code changes and tail_fast's fall at the end of a trim to code, in seconds.

    The trim steps down from code + 1 to code and to the trip at code - 1, and
    returns to code one step later (back). tail_fast falls TRIM_HOLD cycles
    after that return, on the edge that starts the search, and the first
    window counts after CLEAR_CYCLES more. Returns a dict: codes, a list of
    (time, code) with the code from that time on, back, fall and window.
    """
    if not 1 <= code <= 14:
        raise TailError(f"a trim that returns to code {code} has no step from above and back")
    if not clock > 0:
        raise TailError(f"clk_logic of {clock!r} Hz")
    period = 1 / clock
    step = cycles["TRIM_STEP"] * period
    back = TRIM_START + 2 * step
    fall = back + cycles["TRIM_HOLD"] * period
    codes = [(0.0, code + 1), (TRIM_START, code), (TRIM_START + step, code - 1), (back, code)]
    return {"codes": codes, "back": back, "fall": fall, "window": fall + cycles["CLEAR_CYCLES"] * period}


def step_sources(sequence, stop):
    """Code bits and tail_fast following the trim's last steps."""
    lines = []
    for k in range(4):
        points = [f"0 {{vdd*{(sequence['codes'][0][1] >> k) & 1}}}"]
        for (_, before), (at, after) in zip(sequence["codes"], sequence["codes"][1:]):
            points += [f"{at:.6g} {{vdd*{(before >> k) & 1}}}", f"{at + EDGE:.6g} {{vdd*{(after >> k) & 1}}}"]
        points.append(f"{stop:.6g} {{vdd*{(sequence['codes'][-1][1] >> k) & 1}}}")
        lines.append(f"Vt{k} t{k} 0 pwl({' '.join(points)})")
    fall = sequence["fall"]
    lines.append(f"Vfast fast 0 pwl(0 {{vdd}} {fall:.6g} {{vdd}} {fall + EDGE:.6g} 0 {stop:.6g} 0)")
    return "\n".join(lines)


# ---- operating point, corner and noise --------------------------------------------

def line_run(info, folder, trimmed):
    """Tail current at CODE, its neighbours and the trimmed code, the filter's corner and the noise by source."""
    codes = sorted({CODE - 1, CODE + 1, trimmed} - {CODE}) + [CODE]
    control = []
    for code in codes:
        control += [f"alter vt{k} dc={info['vdd'] * ((code >> k) & 1):g}" for k in range(4)]
        control += ["op", f"let tail_{code} = -i(vhold)", f'echo "tail_{code} = $&tail_{code}"']
    control += [
        "let reference = i(vref)",
        'echo "reference = $&reference"',
        "ac dec 20 1 1e6",
        "let ratio = mag(v(xcore.gate) / v(xcore.line))",
        "let hz = real(frequency)",
        "wrdata filter.txt hz ratio",
        f"noise v(sense) vref lin 1 {OFFSET:g} {OFFSET:g} 1",
        "print all",
    ]
    sources = static_sources(CODE, fast=False) + "\nIinject 0 xcore.line dc 0 ac 1"
    text = spice.run(deck(info, folder, "line", sources, "\n".join(control)), folder, "line", minutes=2)
    found = spice.measures(text)
    needed = [f"tail_{code}" for code in codes] + ["reference"]
    missing = [key for key in needed if key not in found]
    if missing:
        raise TailError(f"line: no value for {', '.join(missing)}")
    if found["reference"] < 5e-6:
        raise TailError(f"line: the bias cell gives {found['reference'] * 1e6:.3g} uA; it did not start")
    currents = {code: found[f"tail_{code}"] for code in codes}
    data = spice.read_wrdata(folder / "filter.txt")
    return currents, found["reference"], corner_frequency(data["hz"], data["ratio"]), noise_by_source(text)


def corner_frequency(hz, ratio):
    """-3 dB frequency of the filter from line to gate."""
    level = ratio[0] / math.sqrt(2)
    below = np.nonzero(ratio < level)[0]
    if ratio[0] < 0.9 or below.size == 0 or below[0] == 0:
        raise TailError("the filter's response has no -3 dB point in 1 Hz-1 MHz")
    index = below[0]
    return float(np.exp(np.interp(np.log(level), np.log(ratio[[index, index - 1]]),
                                  np.log(hz[[index, index - 1]]))))


def noise_by_source(text):
    """Output noise density (A/rtHz) of each source group, summed in power.

    ngspice prints each device's total and its parts (NAME.id, NAME.1overf
    and so on); a name that extends another name is a part and is skipped.
    """
    values = {name: float(value) for name, value in
              re.findall(r"(?m)^onoise[._](\S+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    if "spectrum" not in values:
        raise TailError("line: the noise analysis printed no output spectrum")
    values.pop("spectrum")
    devices = {name: value for name, value in values.items()
               if not any(name.startswith(other + ".") for other in values if other != name)}

    groups = {key: 0.0 for key, _ in SOURCES}
    groups["other"] = 0.0
    for name, value in devices.items():
        key = next((key for key, pattern in SOURCES if re.search(pattern, "." + name)), "other")
        groups[key] += value ** 2
    return {key: math.sqrt(power) for key, power in groups.items()}


# ---- settling -----------------------------------------------------------------------

def current_at(time, tail, at):
    """Tail current at time at, linear between the run's points."""
    time = np.asarray(time, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if time.ndim != 1 or time.shape != tail.shape or time.size < 2:
        raise TailError("time and tail current must be two equal flat lists of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tail))):
        raise TailError("a time or a tail current is not finite")
    if np.any(np.diff(time) <= 0):
        raise TailError("the times do not rise")
    if not time[0] <= at <= time[-1]:
        raise TailError(f"{at:.4g} s lies outside the run's {time[0]:.4g}-{time[-1]:.4g} s")
    return float(np.interp(at, time, tail))


def start_error(time, tail, at, settled):
    """Tail current at at and its distance from settled, in percent of settled."""
    if not np.isfinite(settled) or settled <= 0:
        raise TailError(f"the settled tail current {settled!r} is not positive")
    current = current_at(time, tail, at)
    return current, 100 * abs(current / settled - 1)


def bypass_settle(time, tail, step, until):
    """Time from the code step at step until the current stays within SHARE of its value at until."""
    final = current_at(time, tail, until)
    if not step < until or final <= 0:
        raise TailError("the step must come before the reading, at a positive current")
    time = np.asarray(time, dtype=float)
    tail = np.asarray(tail, dtype=float)
    inside = (time > step) & (time <= until)
    outside = np.nonzero(inside & (np.abs(tail - final) > SHARE * final))[0]
    return (time[outside[-1]] if outside.size else step) - step


def search_run(info, folder, sequence):
    """Tail current through the trim's last steps to the first window, at the corner itself."""
    stop = sequence["window"] + AFTER
    control = [f"tran 0.5n {stop:g} 0 1n", "let tail = -i(vhold)", "wrdata search.txt tail"]
    spice.run(deck(info, folder, "search", step_sources(sequence, stop), "\n".join(control)), folder, "search",
              minutes=2)
    data = spice.read_wrdata(folder / "search.txt")
    if data["time"][-1] < stop * (1 - 1e-4):
        raise TailError(f"search stops at {data['time'][-1]:.4g} s, before {stop:g} s")
    return data["time"], data["tail"]


def settle_run(info, folder, sequence, tau, case):
    """Tail current from tail_fast's fall over SETTLE filter time constants, against its bypassed value."""
    fall = sequence["fall"]
    stop = fall + SETTLE * tau
    control = [f"tran 1n {stop:g} 0 {tau / 50:g}", "let tail = -i(vhold)", "wrdata settle.txt tail"]
    text = deck(info, folder, "settle", step_sources(sequence, stop), "\n".join(control), case)
    spice.run(text, folder, "settle", minutes=3)

    data = spice.read_wrdata(folder / "settle.txt")
    time, tail = data["time"], data["tail"]
    if time[-1] < stop * (1 - 1e-4):
        raise TailError(f"settle stops at {time[-1]:.4g} s, before {stop:g} s")
    return float(tail[-1]) / current_at(time, tail, fall)


# ---- pushing ------------------------------------------------------------------------

def corner_table(corner):
    """The committed model table of the corner and its path."""
    path = tables.CASES / f"vco_table_{corner}.txt"
    return tables.read_table(path), path


def pushing(table, step):
    """Frequency push per ampere of tail current from a model table.

    The table holds the model bench's fractional push per code at band 8, vctrl 0.9 V.
    """
    frequency = float(table["band"][8][tables.VCTRL.index(0.9)])
    return table["push_per_code"] * frequency / step


# ---- main ---------------------------------------------------------------------------

def main():
    info = spice.corner()
    folder = info["folder"]
    case = HOT_LOW.get(info["name"])

    table, source = corner_table(info["name"])
    trimmed = int(table["tail_trim"])
    sequence = trim_sequence(rtl_cycles(RTL.read_text()), trimmed)
    print(f"trimmed code and pushing from {source.relative_to(spice.ROOT)}", file=sys.stderr)

    currents, reference, corner, noise = line_run(info, folder, trimmed)
    tau = 1 / (2 * math.pi * corner)
    time, tail = search_run(info, folder, sequence)
    start, error = start_error(time, tail, sequence["window"], currents[trimmed])
    settle = bypass_settle(time, tail, sequence["back"], sequence["fall"])
    share = settle_run(info, folder, sequence, tau, case)

    current = currents[CODE]
    per_code = (currents[CODE + 1] - currents[CODE - 1]) / 2
    push = pushing(table, per_code)

    line = math.sqrt(sum(noise[key] ** 2 for key in LINE))
    frequency = abs(push) * line
    figures = {
        "code":              CODE,
        "tail_ma":           1e3 * current,
        "code_step_ma":      1e3 * per_code,
        "reference_ua":      1e6 * reference,
        "corner_hz":         corner,
        "tau_us":            1e6 * tau,
        "settle_share_pct":  100 * (share - 1),
        "settle_temp_c":     case[0] if case else info["temp"],
        "settle_vdd_v":      case[1] if case else info["vdd"],
        "bypass_settle_ns":  1e9 * settle,
        "search_code":       trimmed,
        "fall_ns":           1e9 * (sequence["fall"] - sequence["back"]),
        "search_start_ns":   1e9 * (sequence["window"] - sequence["back"]),
        "search_settled_ma": 1e3 * currents[trimmed],
        "search_start_ma":   1e3 * start,
        "search_start_error_pct": error,
        "line_noise_db":     20 * math.log10(line / current),
    }
    for key in LINE + ("tail",):
        figures[f"noise_{key}_db"] = 20 * math.log10(max(noise[key], 1e-30) / current)
    figures.update({
        "push_mhz_ma":       push / 1e9,
        "line_freq_hz":      frequency,
        "line_pn_dbc":       10 * math.log10(frequency ** 2 / (2 * OFFSET ** 2)),
        "tail_pn_dbc":       10 * math.log10((abs(push) * noise["tail"]) ** 2 / (2 * OFFSET ** 2)),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tables.TableError, TailError) as error:
        print(f"tail bench failed: {error}", file=sys.stderr)
        sys.exit(1)
