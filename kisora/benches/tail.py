# ----------------------------------------------------------------------------
# tail.py  Tail mirror filter settling and line noise bench
# ----------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

from kisora import spice, tables

# ---- conditions --------------------------------------------------------------------
CODE       = 12            # trimmed code at every corner
TAIL_NODE  = 0.30          # V, mean of the oscillating core's tail node at code 12, band 8, tt
OFFSET     = 1e6           # Hz
SETTLE     = 5             # time constants after tail_fast falls
STEP_AT    = 1e-6          # code step from CODE - 1 to CODE, bypass closed
FALL_AT    = 4e-6          # tail_fast falls
EDGE       = 1e-9
SHARE      = 0.01          # band of the bypassed settling time

# The fast corner's settling case runs hot and at the low supply, where the
# junctions on the filtered node leak most.
HOT_LOW = {"fast": (125, 1.71)}

OTHER_BIAS = ("ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_cp")

# ---- noise sources -----------------------------------------------------------------
# Device names of the flattened deck, first match wins.
SOURCES = [
    ("bias",   r"\.xbias\."),
    ("diode",  r"\.xcore\.xmd\."),
    ("dac",    r"\.xcore\.x(mr|mu\d?|ms\d|mpd|mpm)\."),
    ("filter", r"\.xcore\.x(rf|mb|cf)\."),
    ("tail",   r"\.xcore\.xmt\."),
]
LINE = ("bias", "diode", "dac", "filter")


class TailError(RuntimeError):
    pass


# ---- deck ----------------------------------------------------------------------------

def header(info, case):
    """The corner's header, with temperature and supply replaced for the hot, low case."""
    text = info["header"].read_text()
    if case is None:
        return text
    temp, vdd = case
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise TailError("the corner header does not hold one .temp and one vdd parameter")
    return text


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
Xbias {' '.join(OTHER_BIAS[:5])} ib_tail ib_cp vdd 0 bias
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


def step_sources(stop):
    """Code CODE - 1 stepping to CODE at STEP_AT, tail_fast high until FALL_AT."""
    lines = []
    for k in range(4):
        before, after = ((CODE - 1) >> k) & 1, (CODE >> k) & 1
        lines.append(f"Vt{k} t{k} 0 pwl(0 {{vdd*{before}}} {STEP_AT:g} {{vdd*{before}}} "
                     f"{STEP_AT + EDGE:g} {{vdd*{after}}} {stop:g} {{vdd*{after}}})")
    lines.append(f"Vfast fast 0 pwl(0 {{vdd}} {FALL_AT:g} {{vdd}} {FALL_AT + EDGE:g} 0 {stop:g} 0)")
    return "\n".join(lines)


# ---- operating point, corner and noise --------------------------------------------

def line_run(info, folder):
    """Tail current at three codes, the filter's corner and the noise by source."""
    control = []
    for code in (CODE - 1, CODE + 1, CODE):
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
    needed = [f"tail_{code}" for code in (CODE - 1, CODE, CODE + 1)] + ["reference"]
    missing = [key for key in needed if key not in found]
    if missing:
        raise TailError(f"line: no value for {', '.join(missing)}")
    if found["reference"] < 5e-6:
        raise TailError(f"line: the bias cell gives {found['reference'] * 1e6:.3g} uA; it did not start")
    currents = {code: found[f"tail_{code}"] for code in (CODE - 1, CODE, CODE + 1)}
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

def settle_run(info, folder, tau, case):
    """Tail current through a code step with the bypass closed, then after tail_fast falls.

    The step is read from a short run with fine time steps, and the fall from
    a second run over SETTLE time constants.
    """
    stop = FALL_AT + SETTLE * tau
    control = [
        f"tran 1n {FALL_AT - 1e-6:g} 0 2n", "let tail = -i(vhold)", "wrdata step.txt tail", "destroy all",
        f"tran 1n {stop:g} 0 {tau / 50:g}", "let tail = -i(vhold)", "wrdata settle.txt tail",
    ]
    text = deck(info, folder, "settle", step_sources(stop), "\n".join(control), case)
    spice.run(text, folder, "settle", minutes=3)

    step = spice.read_wrdata(folder / "step.txt")
    time, tail = step["time"], step["tail"]
    after = float(tail[-1])
    outside = np.nonzero((time > STEP_AT) & (np.abs(tail - after) > SHARE * after))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise TailError("the tail current has not settled after the code step")
    settle = (time[outside[-1]] if outside.size else STEP_AT) - STEP_AT

    data = spice.read_wrdata(folder / "settle.txt")
    time, tail = data["time"], data["tail"]
    if time[-1] < stop * (1 - 1e-4):
        raise TailError(f"settle stops at {time[-1]:.4g} s, before {stop:g} s")
    bypassed = float(np.interp(FALL_AT, time, tail))
    return {"share": float(tail[-1]) / bypassed, "settle": settle}


# ---- pushing ------------------------------------------------------------------------

def pushing(corner, step):
    """Frequency push per ampere of tail current from the committed model table of the corner.

    The table holds the model bench's fractional push per code at band 8, vctrl 0.9 V.
    """
    path = tables.CASES / f"vco_table_{corner}.txt"
    table = tables.read_table(path)
    frequency = float(table["band"][8][tables.VCTRL.index(0.9)])
    return table["push_per_code"] * frequency / step, path


# ---- main ---------------------------------------------------------------------------

def main():
    info = spice.corner()
    folder = info["folder"]
    case = HOT_LOW.get(info["name"])

    currents, reference, corner, noise = line_run(info, folder)
    tau = 1 / (2 * math.pi * corner)
    settled = settle_run(info, folder, tau, case)

    current = currents[CODE]
    per_code = (currents[CODE + 1] - currents[CODE - 1]) / 2
    push, source = pushing(info["name"], per_code)
    print(f"pushing from {source.relative_to(spice.ROOT)}", file=sys.stderr)

    line = math.sqrt(sum(noise[key] ** 2 for key in LINE))
    frequency = abs(push) * line
    figures = {
        "code":              CODE,
        "tail_ma":           1e3 * current,
        "code_step_ma":      1e3 * per_code,
        "reference_ua":      1e6 * reference,
        "corner_hz":         corner,
        "tau_us":            1e6 * tau,
        "settle_share_pct":  100 * (settled["share"] - 1),
        "settle_temp_c":     case[0] if case else info["temp"],
        "settle_vdd_v":      case[1] if case else info["vdd"],
        "bypass_settle_ns":  1e9 * settled["settle"],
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
