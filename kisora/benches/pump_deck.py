# ----------------------------------------------------------------------------
# pump_deck.py  Shared deck for the detector and pump benches
# ----------------------------------------------------------------------------

from kisora import spice
from kisora.pump import printed_voltages
from kisora.vco import TAIL_PRESET

PERIOD      = 8e-9
EDGE        = 30e-12
SOURCE_OHMS = 50
ROUTE       = "10f"
ICP_CODE    = 3
HOLD_OHMS   = 10
LOAD_BAND   = 8
LOAD_VCTRL  = 0.9

OTHER_BIAS = ("ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail")
VCO_LEVELS = ("spice/coil.spice", "spice/vco.spice")


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def clock(rises, vdd, stop, period=PERIOD, edge=EDGE):
    """PWL text of a clock that rises at each time in rises and stays high half a period."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    points.append((stop, 0.0))
    return "PWL(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


# ---- control input of the oscillator ------------------------------------------------
# The pump sees the varactor network of vco_caps on vctrl. Its tank pins are
# held at the tank's own common mode, which an operating point of the whole
# oscillator at the same band and the preset tail code gives.

def tank_common_mode(info, band=LOAD_BAND, vctrl=LOAD_VCTRL, name="tank_op"):
    codes = {**bits("band", band, 4), **bits("tail", TAIL_PRESET, 4), "tail_fast": 0}
    lines = [
        "Vdd     vdd 0 {vdd}",
        "xbias   " + " ".join(OTHER_BIAS) + " ib_cp ib_clk vdd 0 bias",
        "XDib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5",
        "XDib_clk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5",
        "xvco    tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl ib_tail vdd 0 vco",
        f"Vvctrl  vctrl 0 {vctrl:g}",
    ]
    lines += [f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5" for net in OTHER_BIAS if net != "ib_tail"]
    lines += [f"V{pin} {pin} 0 {bit * info['vdd']:g}" for pin, bit in codes.items()]
    control = "op\nprint v(tankp) v(tankn)"
    text = spice.run(deck(info, "Kisora tank common mode", "\n".join(lines), control, VCO_LEVELS),
                     info["folder"], name, minutes=2)
    positive, negative = printed_voltages(text, ("tankp", "tankn"))
    if abs(positive - negative) > 0.05 or not 0.2 < positive < info["vdd"] - 0.2:
        raise spice.SimulationError(f"{name}: the tank rests at {positive:.3f} V and {negative:.3f} V")
    return (positive + negative) / 2


# ---- detector, pump, filter and load -------------------------------------------------

def body(info, ref_rises, div_rises, stop, hold=None, code=ICP_CODE, preset=0, filter_load=True,
         vco_load=None):
    """Bias, detector, pump and filter with clocks from real source impedances.

    With hold, vctrl is held at that voltage by a source through HOLD_OHMS.
    vco_load is (band, tank common mode) of the vco_caps instance on vctrl.
    """
    vdd = info["vdd"]
    pins = {**bits("icp", code, 3), "preset": preset}
    lines = [
        "Vdd     vdd     0 {vdd}",
        "Vpfd    vdd_pfd 0 {vdd}",
        "Vcp     vdd_cp  0 {vdd}",
        "xbias   " + " ".join(OTHER_BIAS) + " ib_cp ib_clk vdd 0 bias",
    ]
    lines += [f"XD{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5" for name in OTHER_BIAS + ("ib_clk",)]
    lines += [
        f"Vref    ref_src 0 {clock(ref_rises, vdd, stop)}",
        f"Rref    ref_src ref {SOURCE_OHMS}",
        f"Cref    ref 0 {ROUTE}",
        f"Vdiv    div_src 0 {clock(div_rises, vdd, stop)}",
        f"Rdiv    div_src div {SOURCE_OHMS}",
        f"Cdiv    div 0 {ROUTE}",
        "xpfd    ref div up upb dn dnb slip vdd_pfd 0 pfd",
        "Cslip   slip 0 5f",
        "xcp     up upb dn dnb icp0 icp1 icp2 preset vctrl ib_cp vdd_cp 0 cp",
    ]
    if filter_load:
        lines.append("xlpf    vctrl preset 0 lpf")
    if vco_load is not None:
        band, common = vco_load
        lines += [f"Vtank   tank 0 {common:.6g}",
                  "xcaps   tank tank load0 load1 load2 load3 vctrl vdd 0 vco_caps"]
        lines += [f"Vload{index} load{index} 0 {bit * vdd:g}" for index, bit in enumerate(bits("b", band, 4).values())]
    lines += [f"V{name} {name} 0 {value * vdd:g}" for name, value in pins.items()]
    if hold is not None:
        lines += [f"Vhold   hold 0 {hold:g}", f"Rhold   hold vctrl {HOLD_OHMS}"]
    return "\n".join(lines)


def deck(info, title, text, control, extra=()):
    return f"""* {title}
{spice.preamble(info, extra)}
{text}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""
