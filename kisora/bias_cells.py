# ----------------------------------------------------------------------------
# bias_cells.py  Writes the bias, detector and buffer schematics
# ----------------------------------------------------------------------------

"""Run `python3 -m kisora.bias_cells` after a change and commit the three
schematics with this file. Each device carries the reason for its size."""

import sys

from kisora.spice import ROOT

PITCH_X = 500
PITCH_Y = 400
COLUMNS = 6

SYMBOLS = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", "pfet_01v8"),
    "nlvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet_01v8_lvt"),
    "plvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet_01v8_lvt"),
    "res":  ("sky130_fd_pr/res_high_po.sym", "res_high_po"),
    "pnp":  ("sky130_fd_pr/pnp_05v5.sym", "pnp_05v5_W3p40L3p40"),
    "mim":  ("sky130_fd_pr/cap_mim_m3_1.sym", "cap_mim_m3_1"),
    "wire": ("capa.sym", None),
}

PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "pnp": {"e": (20, -30), "b": (-20, 0), "c": (20, 30)},
}


def pins_of(kind):
    if kind in ("nfet", "nlvt"):
        return PINS["n"]
    if kind in ("pfet", "plvt"):
        return PINS["p"]
    if kind == "pnp":
        return PINS["pnp"]
    return PINS["res"] if kind == "res" else PINS["cap"]


class Sheet:
    def __init__(self, name, title):
        rule = "-" * 60
        self.name = name
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{rule}\n{name}.sch  {title}\n{rule}}} -400 -560 0 0 0.4 0.4 {{}}",
                      "T {Written by python3 -m kisora.bias_cells.} -400 -400 0 0 0.25 0.25 {}"]
        self.count = 0
        self.labels = 0

    def ports(self, ports):
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def add(self, kind, name, nets, reason, **size):
        symbol, model = SYMBOLS[kind]
        offsets = pins_of(kind)
        if set(nets) != set(offsets):
            raise ValueError(f"{self.name}.{name}: pins {sorted(nets)} differ from {sorted(offsets)}")
        x = (self.count % COLUMNS) * PITCH_X
        y = (self.count // COLUMNS) * PITCH_Y
        self.count += 1
        if kind in ("nfet", "pfet", "nlvt", "plvt"):
            attributes = (f"name={name} L={size['L']} W={size['W']} nf={size.get('nf', 1)} "
                          f"mult={size.get('mult', 1)} model={model} spiceprefix=X")
        elif kind == "res":
            attributes = f"name={name} W={size['W']} L={size['L']} model={model} spiceprefix=X mult=1"
        elif kind == "pnp":
            attributes = f"name={name} model={model} m={size.get('m', 1)} spiceprefix=X"
        elif kind == "mim":
            attributes = f"name={name} model={model} W={size['W']} L={size['L']} MF=1 spiceprefix=X"
        else:
            attributes = f"name={name} m=1 value={size['value']}"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        self.lines.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.labels} lab={net}}}")

    def nmos(self, name, d, g, s, reason, kind="nfet", b="vss", **size):
        self.add(kind, name, {"d": d, "g": g, "s": s, "b": b}, reason, **size)

    def pmos(self, name, d, g, s, reason, kind="pfet", b="vdd", **size):
        self.add(kind, name, {"d": d, "g": g, "s": s, "b": b}, reason, **size)

    def resistor(self, name, p, m, reason, b="vss", **size):
        self.add("res", name, {"p": p, "m": m, "b": b}, reason, **size)

    def pnp(self, name, e, reason, **size):
        self.add("pnp", name, {"e": e, "b": "vss", "c": "vss"}, reason, **size)

    def mim(self, name, p, m, reason, **size):
        self.add("mim", name, {"p": p, "m": m}, reason, **size)

    def wire(self, name, p, value, reason):
        self.add("wire", name, {"p": p, "m": "vss"}, reason, value=value)

    def text(self):
        return "\n".join(self.lines) + "\n"


# ============================================================================
# bias
# ============================================================================

CORE_RS_L      = 36       # um, res_high_po W 1.41, 10 uA core branches at tt
R1_W           = 1.41     # um, shared with the loop filter R1
R1_L           = 107.2    # um, 25 kohm at tt
DIVIDER_TOP    = 1596     # um, res_high_po W 0.69
DIVIDER_BOT    = 848      # um, vref = 0.347 vdd
BANDGAP_PTAT_L = 116      # um, res_high_po W 1.41, about 27 kohm
BANDGAP_CTAT_L = 990      # um, about 230 kohm
START_L        = 1200     # um, res_high_po W 0.35, about 1.2 Mohm
MIRRORED       = ["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_pk"]


def bias():
    sheet = Sheet("bias", "Constant-gm core, tail and pump references")
    sheet.ports([("opin", net) for net in MIRRORED + ["ib_tail", "ib_cp"]]
                + [("iopin", "vdd"), ("iopin", "vss")])

    # constant-gm core
    sheet.nmos("MN1", "nb", "nb", "vss", "core diode, L = 2 for matching", W=4, L=2)
    sheet.nmos("MN2", "pb", "nb", "ns", "4 x MN1, K = 4", W=4, L=2, mult=4)
    sheet.resistor("RS", "ns", "vss", "sets the core current, 10 uA at tt", W=1.41, L=CORE_RS_L)
    sheet.pmos("MP1", "nb", "pb", "vdd", "core mirror, W/L 8/2 keeps the overdrive low", W=8, L=2)
    sheet.pmos("MP2", "pb", "pb", "vdd", "core diode", W=8, L=2)

    # start-up
    sheet.resistor("RSU", "vdd", "su", "1.5 uA pull-up; a weak PMOS here let the core rest at 1 uA at ss and -40 C",
                   W=0.35, L=START_L)
    sheet.nmos("MS2", "su", "nb", "vss", "LVT, clears su below the working nb at ss and -40 C", kind="nlvt", W=2, L=0.5)
    sheet.nmos("MS3", "pb", "su", "vss", "pulls pb down; a kick from pb into nb clamped the two and stalled the core",
               W=0.42, L=1)

    # constant-gm outputs
    for net in MIRRORED:
        sheet.pmos(f"MO_{net[3:]}", net, "pb", "vdd", "5 x core unit, 50 uA", W=8, L=2, mult=5)

    # tail leg, a share of vdd across an R1 replica
    sheet.resistor("RA", "vdd", "vref", "divider top", W=0.69, L=DIVIDER_TOP)
    sheet.resistor("RB", "vref", "vss", "divider bottom, vref = 0.347 vdd, 1.5 uA", W=0.69, L=DIVIDER_BOT)
    sheet.pmos("MT", "tail", "pb", "vdd", "amplifier tail, 2.5 uA", W=2, L=2)
    sheet.pmos("MI1", "oa", "vr", "tail", "LVT pair, regular PMOS runs out of headroom at ss and -40 C", kind="plvt",
               W=4, L=1)
    sheet.pmos("MI2", "og", "vref", "tail", "LVT pair", kind="plvt", W=4, L=1)
    sheet.nmos("ML1", "oa", "oa", "vss", "mirror load", W=2, L=2)
    sheet.nmos("ML2", "og", "oa", "vss", "mirror load", W=2, L=2)
    sheet.pmos("MPP", "vr", "og", "vdd", "pass device, 12.5 uA at a Vsd close to the output's", W=10, L=2)
    sheet.resistor("RVR1", "vr", "vmid", "same W and L as the loop filter R1", W=R1_W, L=R1_L)
    sheet.resistor("RVR2", "vmid", "vss", "second R1 replica in series", W=R1_W, L=R1_L)
    sheet.mim("CC", "og", "vdd", "dominant pole of the tail leg", W=10, L=10)
    sheet.pmos("MO_tail", "ib_tail", "og", "vdd", "4 x pass device, 50 uA", W=10, L=2, mult=4)

    # pump leg, a bandgap current whose product with R1 holds over supply and temperature
    sheet.pmos("MGA", "ea", "bg", "vdd", "branch A, 5 uA", W=10, L=2)
    sheet.pmos("MGB", "eb", "bg", "vdd", "branch B, 5 uA", W=10, L=2)
    sheet.pnp("QA", "ea", "unit emitter", m=1)
    sheet.pnp("QB", "qe", "8 x QA, dVBE = Vt ln 8", m=8)
    sheet.resistor("RP", "eb", "qe", "PTAT share, dVBE / RP, R1 width", W=R1_W, L=BANDGAP_PTAT_L)
    sheet.resistor("RCA", "ea", "vss", "CTAT share, VBE / RC, R1 width", W=R1_W, L=BANDGAP_CTAT_L)
    sheet.resistor("RCB", "eb", "vss", "CTAT share, VBE / RC, R1 width", W=R1_W, L=BANDGAP_CTAT_L)
    sheet.pmos("MGT", "gtail", "pb", "vdd", "amplifier tail, 2.5 uA", W=2, L=2)
    sheet.pmos("MGI1", "goa", "eb", "gtail", "LVT pair, VBE plus a regular Vsg exceeds 1.71 V at -40 C", kind="plvt",
               W=4, L=1)
    sheet.pmos("MGI2", "bg", "ea", "gtail", "LVT pair", kind="plvt", W=4, L=1)
    sheet.nmos("MGL1", "goa", "goa", "vss", "mirror load", W=2, L=2)
    sheet.nmos("MGL2", "bg", "goa", "vss", "mirror load", W=2, L=2)
    sheet.mim("CG", "bg", "vdd", "dominant pole of the pump leg", W=10, L=10)
    sheet.pmos("MO_cp", "ib_cp", "bg", "vdd", "10 x branch, 50 uA", W=10, L=2, mult=10)

    # pump leg start-up, pulls bg down until QA conducts
    sheet.pmos("MGU1", "gm1", "vss", "vdd", "weak pull-up, two L = 10 halves as in the core", W=0.42, L=10)
    sheet.pmos("MGU2", "gsu", "vss", "gm1", "second half of the pull-up", W=0.42, L=10)
    sheet.nmos("MGN", "gsu", "ea", "vss", "LVT, on at the 0.5 V VBE of 125 C", kind="nlvt", W=4, L=0.5)
    sheet.nmos("MGK", "bg", "gsu", "vss", "kick, weak so the amplifier overrides it", W=0.42, L=4)

    # routes to the receiving cells
    for net in MIRRORED + ["ib_tail", "ib_cp"]:
        sheet.wire(f"cw_{net}", net, "20f", "route to the receiving cell")
    return sheet


# ============================================================================
# peakdet
# ============================================================================

DETECT = {
    "top_l":         58,     # um, res_high_po W 0.69, vdd to g1
    "mid_l":         522,    # um, g1 to g2, sets the share of the amplitude
    "bottom_l":      114,    # um, g2 to vss
}


def peakdet():
    size = DETECT
    sheet = Sheet("peakdet", "Tank amplitude detector and comparator")
    sheet.ports([("iopin", "tankp"), ("iopin", "tankn"), ("opin", "amp_low"), ("iopin", "ibias"),
                 ("iopin", "vdd"), ("iopin", "vss")])

    # current references
    sheet.nmos("MB0", "ibias", "ibias", "vss", "receiving diode, 50 uA", W=10, L=1)
    sheet.nmos("MSU", "u", "ibias", "vss", "1/10 of MB0, 5 uA", W=1, L=1)
    sheet.nmos("MSUR", "ur", "ibias", "vss", "replica sink, 5 uA", W=1, L=1)
    sheet.nmos("MSP", "pm", "ibias", "vss", "5 uA for the PMOS sources", W=1, L=1)
    sheet.pmos("MPD", "pm", "pm", "vdd", "PMOS source diode", W=2, L=1)
    sheet.pmos("MPL", "l", "pm", "vdd", "trough detector source, 5 uA", W=2, L=1)
    sheet.pmos("MPLR", "lr", "pm", "vdd", "replica source, 5 uA", W=2, L=1)

    # peak and trough followers
    sheet.nmos("MU1", "vdd", "tankp", "u", "wide enough to refill the hold near the crest; deep n-well, body at the source",
               b="u", W=8, L=0.15)
    sheet.nmos("MU2", "vdd", "tankn", "u", "deep n-well, body at the source", b="u", W=8, L=0.15)
    sheet.mim("CU", "u", "vss", "hold, 1.4 mV droop a half cycle", W=15, L=15)
    sheet.pmos("ML1", "vss", "tankp", "l", "own well at the source, no body effect", b="l", W=16, L=0.15)
    sheet.pmos("ML2", "vss", "tankn", "l", "own well at the source, no body effect", b="l", W=16, L=0.15)
    sheet.mim("CL", "l", "vss", "hold, 1.4 mV droop a half cycle", W=15, L=15)

    # threshold replicas
    sheet.nmos("MUR", "vdd", "g1", "ur", "half width: its higher density offsets the rectifier drop, which grows with temperature",
               b="ur", W=4, L=0.15)
    sheet.pmos("MLR", "vss", "g2", "lr", "half width, as MUR", b="lr", W=8, L=0.15)
    sheet.mim("CUR", "ur", "vss", "matches CU", W=15, L=15)
    sheet.mim("CLR", "lr", "vss", "matches CL", W=15, L=15)

    # threshold divider, g1 - g2 is a fixed share of vdd
    sheet.resistor("RT1", "vdd", "g1", "puts g1 near the peak at the trip", W=0.69, L=size["top_l"])
    sheet.resistor("RT2", "g1", "g2", "sets the trip share", W=0.69, L=size["mid_l"])
    sheet.resistor("RT3", "g2", "vss", "puts g2 near the trough at the trip", W=0.69, L=size["bottom_l"])
    sheet.mim("CG1", "g1", "vss", "filters the divider", W=10, L=10)
    sheet.mim("CG2", "g2", "vss", "filters the divider", W=10, L=10)

    # difference comparator, trips where u - l = ur - lr
    sheet.nmos("MA1", "x", "u", "ta", "pair A", W=4, L=0.5)
    sheet.nmos("MA2", "y", "ur", "ta", "pair A", W=4, L=0.5)
    sheet.nmos("MTA", "ta", "ibias", "vss", "5 uA tail, speed is not needed", W=1, L=1)
    sheet.nmos("MB1", "x", "lr", "tb", "pair B", W=4, L=0.5)
    sheet.nmos("MB2", "y", "l", "tb", "pair B", W=4, L=0.5)
    sheet.nmos("MTB", "tb", "ibias", "vss", "5 uA tail", W=1, L=1)
    sheet.pmos("MPX", "x", "x", "vdd", "mirror load", W=4, L=0.5)
    sheet.pmos("MPY", "y", "x", "vdd", "mirror load", W=4, L=0.5)
    sheet.pmos("MP2", "z", "y", "vdd", "second stage", W=4, L=0.5)
    sheet.nmos("MN2", "z", "ibias", "vss", "second stage sink, 5 uA", W=1, L=1)

    # output
    sheet.pmos("MPI1", "zb", "z", "vdd", "minimum inverter", W=0.84, L=0.15)
    sheet.nmos("MNI1", "zb", "z", "vss", "minimum inverter", W=0.42, L=0.15)
    sheet.pmos("MPI2", "amp_low", "zb", "vdd", "drives the route to the logic", W=1.68, L=0.15)
    sheet.nmos("MNI2", "amp_low", "zb", "vss", "drives the route to the logic", W=0.84, L=0.15)

    # routes
    sheet.wire("cw_tankp", "tankp", "5f", "tap from the tank")
    sheet.wire("cw_tankn", "tankn", "5f", "tap from the tank")
    sheet.wire("cw_amp_low", "amp_low", "10f", "route to the logic")
    return sheet


# ============================================================================
# cml_buf
# ============================================================================

BUFFER = {
    "first_units":   24,     # x 50 uA, first stage tail
    "second_units":  86,     # x 50 uA, second stage tail
    "first_load_l":  10,     # um, res_high_po W 4
    "second_load_l": 12,      # um, res_high_po W 20
    "first_w":       8,      # um, first pair
    "second_w":      28,     # um, second pair
}


def cml_buf():
    size = BUFFER
    sheet = Sheet("cml_buf", "Two-stage CML output buffer")
    sheet.ports([("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("iopin", "ibias"),
                 ("iopin", "vdd"), ("iopin", "vss")])

    # input coupling
    sheet.mim("CAP", "inp", "gp", "AC coupling, the tank common mode moves with corner", W=10, L=10)
    sheet.mim("CAN", "inn", "gn", "AC coupling", W=10, L=10)
    sheet.resistor("RGP", "gp", "vb", "gate bias, high-pass near 40 MHz", W=0.69, L=42)
    sheet.resistor("RGN", "gn", "vb", "gate bias", W=0.69, L=42)
    sheet.resistor("RBT", "vdd", "vb", "vb = 0.6 vdd", W=0.69, L=150)
    sheet.resistor("RBB", "vb", "vss", "10 uA in the divider", W=0.69, L=225)
    sheet.mim("CVB", "vb", "vss", "holds vb against the gate kickback", W=20, L=20)

    # tail mirror
    sheet.nmos("MB0", "ibias", "ibias", "vss", "receiving diode, 50 uA, wide for a low tail saturation voltage", W=4, L=0.5)
    sheet.nmos("MT1", "t1", "ibias", "vss", "first stage tail", W=4, L=0.5, mult=size["first_units"])
    sheet.nmos("MT2", "t2", "ibias", "vss", "second stage tail", W=4, L=0.5, mult=size["second_units"])

    # first stage
    sheet.nmos("M1P", "an", "gp", "t1", "switches fully at the least tank swing", W=size["first_w"], L=0.15)
    sheet.nmos("M1N", "ap", "gn", "t1", "first pair", W=size["first_w"], L=0.15)
    sheet.resistor("R1P", "vdd", "ap", "first load, pole above 6 GHz", W=4, L=size["first_load_l"])
    sheet.resistor("R1N", "vdd", "an", "first load", W=4, L=size["first_load_l"])

    # second stage
    sheet.nmos("M2P", "outn", "ap", "t2", "second pair, LVT for tail headroom at slow", kind="nlvt", W=size["second_w"], L=0.15)
    sheet.nmos("M2N", "outp", "an", "t2", "second pair", kind="nlvt", W=size["second_w"], L=0.15)
    sheet.resistor("R2P", "vdd", "outp", "output load, W 20 for the 2.3 mA it carries", W=20,
                   L=size["second_load_l"])
    sheet.resistor("R2N", "vdd", "outn", "output load", W=20, L=size["second_load_l"])

    # routes
    sheet.wire("cw_ap", "ap", "5f", "first to second stage")
    sheet.wire("cw_an", "an", "5f", "first to second stage")
    sheet.wire("cw_outp", "outp", "20f", "route to the converter pin")
    sheet.wire("cw_outn", "outn", "20f", "route to the converter pin")
    return sheet


CELLS = {"bias": bias, "peakdet": peakdet, "cml_buf": cml_buf}


def main(names):
    for name in names or CELLS:
        path = ROOT / "cells" / f"{name}.sch"
        path.write_text(CELLS[name]().text())
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
