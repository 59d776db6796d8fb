# ----------------------------------------------------------------------------
# bias.py  Bias currents, Icp x R1 and start-up bench
# ----------------------------------------------------------------------------

import sys

from kisora import spice
from kisora.bias import instance_size, settled
from kisora.measure import MeasureError

OUTPUTS = ["ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_cp", "ib_clk"]
POINT   = ["r1", "rt", "vr", "idd"]

# ---- resistor replicas, sized from the netlist ---------------------------------------
R1       = ("lpf", "XR1")
TAIL     = ("bias", "XRVR1")
TAIL_LEG = 2               # RVR1 and RVR2 in series

# ---- supply ramps (s) -------------------------------------------------------------
RAMPS     = {"fast": 1e-9, "slow": 10e-6}
SETTLE    = 3e-6
TOLERANCE = 0.03


def body(info):
    text = info["netlist"].read_text()
    r1_width, r1_length = instance_size(text, *R1)
    tail_width, tail_length = instance_size(text, *TAIL)
    lines = [f"Xbias {' '.join(OUTPUTS)} vdd 0 bias"]
    for name in OUTPUTS:
        lines.append(f"V{name} {name} {name}_load 0")
        lines.append(f"XM{name} {name}_load {name}_load 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5")
    lines.append("Vr1 r1_top 0 1")
    lines.append(f"XR1 r1_top 0 0 sky130_fd_pr__res_high_po W={r1_width} L={r1_length}")
    lines.append("Vrt rt_top 0 1")
    lines.append(f"XRT rt_top 0 0 sky130_fd_pr__res_high_po W={tail_width} L={tail_length}")
    return "\n".join(lines)


def operating_point(info):
    deck = f"""* bias operating point
{spice.preamble(info)}
Vdd vdd 0 {{vdd}}
{body(info)}
.control
set num_threads=1
op
{chr(10).join(f"let {name} = i(V{name})" for name in OUTPUTS)}
let r1 = -1 / i(Vr1)
let rt = -1 / i(Vrt)
let vr = v(xbias.vr)
let idd = -i(Vdd)
{chr(10).join(f'echo "{name} = $&{name}"' for name in OUTPUTS + POINT)}
quit
.endc
.end
"""
    log = spice.run(deck, info["folder"], "bias_op", minutes=2)
    found = spice.measures(log)
    missing = [name for name in OUTPUTS + POINT if name not in found]
    if missing:
        raise spice.SimulationError(f"bias_op: no value for {', '.join(missing)}")
    return found


def ramp(info, name, rise):
    stop = rise + SETTLE
    step = min(rise, 1e-9) if rise < 1e-8 else 2e-9
    deck = f"""* bias start-up, {name} supply ramp
{spice.preamble(info)}
Vdd vdd 0 PWL(0 0 10n 0 {10e-9 + rise:.6g} {{vdd}})
{body(info)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.3g} {stop + 10e-9:.6g}
{chr(10).join(f"let {item} = i(V{item})" for item in OUTPUTS)}
wrdata bias_{name}.txt {" ".join(OUTPUTS)}
quit
.endc
.end
"""
    spice.run(deck, info["folder"], f"bias_{name}", minutes=5)
    return spice.read_wrdata(info["folder"] / f"bias_{name}.txt"), 10e-9 + rise


def main():
    info = spice.corner()
    point = operating_point(info)

    for name in OUTPUTS:
        if point[name] <= 0:
            raise MeasureError(f"{name} carries no current at the operating point")
    figures = {f"{name}_ua": point[name] * 1e6 for name in OUTPUTS}
    figures["ivr_ua"] = point["vr"] / (TAIL_LEG * point["rt"]) * 1e6
    figures["r1_kohm"] = point["r1"] / 1e3
    figures["icp_r1_v"] = point["ib_cp"] * point["r1"]

    for name, rise in RAMPS.items():
        data, top = ramp(info, name, rise)
        good = all(settled(data["time"], data[item], point[item], top + SETTLE * 0.5, TOLERANCE)
                   for item in OUTPUTS)
        figures[f"startup_{name}"] = 1 if good else 0

    delivered = sum(point[name] for name in OUTPUTS)
    figures["idd_ua"] = point["idd"] * 1e6
    figures["power_mw"] = info["vdd"] * point["idd"] * 1e3
    figures["power_own_mw"] = info["vdd"] * (point["idd"] - delivered) * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
