# ----------------------------------------------------------------------------
# divider_cells.py  Writes the divider chain's xschem cells
# ----------------------------------------------------------------------------

"""Run `python3 -m kisora.divider_cells` after a change and commit the three
schematics with this file. Each device carries the reason for its size."""

from kisora.spice import ROOT

PITCH_X = 400
PITCH_Y = 300
COLUMNS = 6
RULE = "-" * 60

SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "mim":  "sky130_fd_pr/cap_mim_m3_1.sym",
    "res":  "sky130_fd_pr/res_high_po_0p35.sym",
    "res1": "sky130_fd_pr/res_high_po_1p41.sym",
    "wire": "capa.sym",
}

PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "mim":  {"p": (0, -30), "m": (0, 30)},
    "res":  {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "res1": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "wire": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self, name, title, ports):
        self.name = name
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{RULE}\n{name}.sch  {title}\n{RULE}}} -600 -500 0 0 0.3 0.3 {{}}",
                      "T {Written by python3 -m kisora.divider_cells.} -600 -360 0 0 0.2 0.2 {}"]
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -600 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
        self.count = 0
        self.labels = 0

    def add(self, kind, attributes, nets, reason):
        offsets = PINS[kind]
        if set(nets) != set(offsets):
            raise ValueError(f"{self.name}: pins {sorted(nets)} differ from {sorted(offsets)}")
        x = (self.count % COLUMNS) * PITCH_X
        y = (self.count // COLUMNS) * PITCH_Y
        self.count += 1
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.labels} lab={net}}}")
        if reason:
            self.lines.append(f"T {{{reason}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")

    def nmos(self, name, d, g, s, reason, W, L=0.15, nf=1, mult=1):
        self.add("nfet", f"name={name} L={L} W={W} nf={nf} mult={mult} model=nfet_01v8 spiceprefix=X",
                 {"d": d, "g": g, "s": s, "b": "vss"}, reason)

    def pmos(self, name, d, g, s, reason, W, L=0.15, nf=1, mult=1):
        self.add("pfet", f"name={name} L={L} W={W} nf={nf} mult={mult} model=pfet_01v8 spiceprefix=X",
                 {"d": d, "g": g, "s": s, "b": "vdd"}, reason)

    def mim(self, name, top, bottom, reason, W, L):
        self.add("mim", f"name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X",
                 {"p": top, "m": bottom}, reason)

    def resistor(self, name, p, m, reason, L, wide=False):
        kind, model = ("res1", "res_high_po_1p41") if wide else ("res", "res_high_po_0p35")
        self.add(kind, f"name={name} L={L} model={model} spiceprefix=X mult=1",
                 {"p": p, "m": m, "b": "vss"}, reason)

    def wire(self, name, net, reason, value):
        self.add("wire", f"name={name} m=1 value={value}", {"p": net, "m": "vss"}, reason)

    def write(self):
        path = ROOT / "cells" / f"{self.name}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        return path


# ---- cml_div2 ----------------------------------------------------------------

def cml_div2():
    sheet = Sheet("cml_div2", "CML master-slave divide-by-2",
                  [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
                   ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss")])

    # clock coupling and bias
    sheet.mim("C1", "inp", "ckp", "AC coupling, 200 fF, the tank common mode moves with corner", W=10, L=10)
    sheet.mim("C2", "inn", "ckn", "AC coupling", W=10, L=10)
    sheet.resistor("R1", "vck", "ckp", "20k gate bias, high-pass near 40 MHz", L=21)
    sheet.resistor("R2", "vck", "ckn", "gate bias", L=21)
    sheet.resistor("R3", "vdd", "vck", "clock bias at 0.66 vdd keeps the tail saturated at crossover", L=20)
    sheet.resistor("R4", "vck", "vss", "divider draws 32 uA", L=40)
    sheet.nmos("M1", "ibias", "ibias", "vss", "50 uA diode, wide for a low tail saturation voltage",
               W=8, L=0.5, nf=2)

    # master tracks on ckp, slave on ckn
    latches = (("M", "ckp", "ckn", "outn", "outp", "mp", "mn", "3f"),
               ("S", "ckn", "ckp", "mp", "mn", "outp", "outn", "5f"))
    for tag, track, hold, dp, dn, xp, xn, load in latches:
        tail, st, sh = f"tail_{tag.lower()}", f"st_{tag.lower()}", f"sh_{tag.lower()}"
        sheet.nmos(f"M{tag}T", tail, "ibias", "vss", "tail x16, 0.75 mA a latch", W=8, L=0.5, nf=2, mult=16)
        sheet.nmos(f"M{tag}C1", st, track, tail, "clock switch, steers fully at the least tank swing", W=12, nf=4)
        sheet.nmos(f"M{tag}C2", sh, hold, tail, "clock switch", W=12, nf=4)
        sheet.nmos(f"M{tag}D1", xn, dp, st, "track pair, wide for gm at 0.4 mA", W=12, nf=4)
        sheet.nmos(f"M{tag}D2", xp, dn, st, "track pair", W=12, nf=4)
        sheet.nmos(f"M{tag}H1", xn, xp, sh, "hold pair, estimated gm R near 2", W=12, nf=4)
        sheet.nmos(f"M{tag}H2", xp, xn, sh, "hold pair", W=12, nf=4)
        sheet.resistor(f"R{tag}1", "vdd", xp, "load 700 ohm, 0.5 V swing a side", L=1.9, wide=True)
        sheet.resistor(f"R{tag}2", "vdd", xn, "load", L=1.9, wide=True)
        sheet.wire(f"cw_{xp}", xp, "latch output route", load)
        sheet.wire(f"cw_{xn}", xn, "latch output route", load)
    return sheet.write()


# ---- cml2cmos ----------------------------------------------------------------

def cml2cmos():
    sheet = Sheet("cml2cmos", "CML to rail-to-rail converter",
                  [("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "ibias"),
                   ("iopin", "vdd"), ("iopin", "vss")])

    # input coupling and bias
    sheet.mim("C1", "inp", "gp", "AC coupling, moves the input down from 1.5 V", W=5, L=5)
    sheet.mim("C2", "inn", "gn", "AC coupling", W=5, L=5)
    sheet.resistor("R1", "vg", "gp", "gate bias", L=21)
    sheet.resistor("R2", "vg", "gn", "gate bias", L=21)
    sheet.resistor("R3", "vdd", "vg", "gate bias at 0.66 vdd keeps the tail saturated", L=20)
    sheet.resistor("R4", "vg", "vss", "bias divider", L=40)

    # amplifier
    sheet.nmos("M1", "ibias", "ibias", "vss", "50 uA diode", W=2, L=0.5)
    sheet.nmos("M2", "tail", "ibias", "vss", "tail x4, 200 uA for fast slewing", W=2, L=0.5, mult=4)
    sheet.nmos("M3", "x1", "gp", "tail", "input pair, steers fully at the CML swing", W=3)
    sheet.nmos("M4", "x2", "gn", "tail", "input pair", W=3)
    sheet.pmos("M5", "x1", "x1", "vdd", "mirror diode, x2 swings nearly rail to rail", W=2)
    sheet.pmos("M6", "x2", "x1", "vdd", "mirror output", W=2)

    # inverters
    sheet.nmos("M7", "y", "x2", "vss", "first inverter, ratio trimmed for 50 % duty over corners", W=1.2)
    sheet.pmos("M8", "y", "x2", "vdd", "first inverter", W=2.4)
    sheet.nmos("M9", "out", "y", "vss", "driver for the TSPC clock", W=1.5)
    sheet.pmos("M10", "out", "y", "vdd", "driver", W=3)
    sheet.wire("cw_out", "out", "route to the first TSPC", "3f")
    return sheet.write()


# ---- tspc_div2 ---------------------------------------------------------------

def tspc_div2():
    sheet = Sheet("tspc_div2", "TSPC divide-by-2 with reset",
                  [("ipin", "clk"), ("ipin", "rst"), ("opin", "q"), ("opin", "qb"),
                   ("iopin", "vdd"), ("iopin", "vss")])

    # first stage
    sheet.pmos("M1", "n1", "c", "vdd", "first stage, data is the fed-back output", W=1.5)
    sheet.pmos("M2", "a", "clk", "n1", "first stage", W=1.5)
    sheet.nmos("M3", "a", "c", "vss", "first stage", W=1)

    # second stage with reset
    sheet.pmos("M4", "n2", "rst", "vdd", "reset blocks precharge", W=2)
    sheet.pmos("M5", "b", "clk", "n2", "precharge, two in series", W=2)
    sheet.nmos("M6", "b", "a", "n3", "evaluate stack", W=1.5)
    sheet.nmos("M7", "n3", "clk", "vss", "evaluate stack", W=1.5)
    sheet.nmos("M8", "b", "rst", "vss", "reset holds b low, so c high and q low", W=1)

    # output stage and inverters
    sheet.pmos("M9", "c", "b", "vdd", "output stage", W=2)
    sheet.nmos("M10", "c", "clk", "n4", "output stack", W=1.5)
    sheet.nmos("M11", "n4", "b", "vss", "output stack", W=1.5)
    sheet.nmos("M12", "q", "c", "vss", "output inverter", W=1)
    sheet.pmos("M13", "q", "c", "vdd", "output inverter", W=2)
    sheet.nmos("M14", "qb", "q", "vss", "small, qb is lightly loaded", W=0.5)
    sheet.pmos("M15", "qb", "q", "vdd", "small", W=1)
    sheet.wire("cw_q", "q", "route to the next stage", "2f")
    return sheet.write()


def main():
    for build in (cml_div2, cml2cmos, tspc_div2):
        print(build().relative_to(ROOT))


if __name__ == "__main__":
    main()
