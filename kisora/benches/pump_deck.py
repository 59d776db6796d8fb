# ----------------------------------------------------------------------------
# pump_deck.py  Shared deck for the detector and pump benches
# ----------------------------------------------------------------------------

from kisora import spice

PERIOD      = 8e-9
EDGE        = 30e-12
SOURCE_OHMS = 50
ROUTE       = "10f"
ICP_CODE    = 3
HOLD_OHMS   = 10

OTHER_BIAS = ("ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk", "ib_tail")


def clock(rises, vdd, stop, period=PERIOD, edge=EDGE):
    """PWL text of a clock that rises at each time in rises and stays high half a period."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    points.append((stop, 0.0))
    return "PWL(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def body(info, ref_rises, div_rises, stop, hold=None, code=ICP_CODE, preset=0, filter_load=True):
    """Bias, detector, pump and filter with clocks from real source impedances.

    With hold, vctrl is held at that voltage by a source through HOLD_OHMS.
    """
    vdd = info["vdd"]
    bits = {"icp0": code & 1, "icp1": (code >> 1) & 1, "preset": preset}
    lines = [
        "Vdd     vdd     0 {vdd}",
        "Vpfd    vdd_pfd 0 {vdd}",
        "Vcp     vdd_cp  0 {vdd}",
        "xbias   " + " ".join(OTHER_BIAS) + " ib_cp vdd 0 bias",
    ]
    lines += [f"XD{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5" for name in OTHER_BIAS]
    lines += [
        f"Vref    ref_src 0 {clock(ref_rises, vdd, stop)}",
        f"Rref    ref_src ref {SOURCE_OHMS}",
        f"Cref    ref 0 {ROUTE}",
        f"Vdiv    div_src 0 {clock(div_rises, vdd, stop)}",
        f"Rdiv    div_src div {SOURCE_OHMS}",
        f"Cdiv    div 0 {ROUTE}",
        "xpfd    ref div up upb dn dnb slip vdd_pfd 0 pfd",
        "Cslip   slip 0 5f",
        "xcp     up upb dn dnb icp0 icp1 preset vctrl ib_cp vdd_cp 0 cp",
    ]
    if filter_load:
        lines.append("xlpf    vctrl 0 lpf")
    lines += [f"V{name} {name} 0 {value * vdd:g}" for name, value in bits.items()]
    if hold is not None:
        lines += [f"Vhold   hold 0 {hold:g}", f"Rhold   hold vctrl {HOLD_OHMS}"]
    return "\n".join(lines)


def deck(info, title, text, control):
    return f"""* {title}
{spice.preamble(info)}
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
