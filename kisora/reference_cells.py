# ----------------------------------------------------------------------------
# reference_cells.py  Writes the reference-path xschem cells
# ----------------------------------------------------------------------------

"""Run after any change and commit the schematics with this file.

Every node is static: the reference can stop, and a dynamic node leaks away
within a microsecond at 125 C.
"""

from pathlib import Path

from kisora.spice import ROOT

PITCH_X = 600
PITCH_Y = 300
COLUMNS = 12

# ---- device sizes (W, L in um) ------------------------------------------------
N_MIN = 0.42
P_MIN = 0.84
L_MIN = 0.15
L_DELAY = 1.0

REASON = {
    "inv":    "minimum, P twice N",
    "nand":   "series N doubled",
    "nor":    "series P at three times N",
    "tg":     "minimum transmission gate",
    "latch":  "minimum, holds the latch node",
    "drive":  "drives the next block and its wire",
    "delay":  "long channel sets the delay",
    "clock":  "minimum, local clock phase",
}


# ---- schematic writer ---------------------------------------------------------

class Schematic:
    def __init__(self, name, title, note=""):
        self.name = name
        self.title = title
        self.note = note
        self.ports = []
        self.items = []
        self.count = 0
        self.labels = 0

    def port(self, kind, net):
        self.ports.append((kind, net))

    def _place(self):
        column = self.count % COLUMNS
        row = self.count // COLUMNS
        self.count += 1
        return column * PITCH_X, 400 + row * PITCH_Y

    def _label(self, x, y, net):
        self.labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}"

    def mos(self, kind, drain, gate, source, width, length, reason, bulk=None):
        x, y = self._place()
        name = f"M{self.count}"
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        bulk = bulk or ("vss" if kind == "n" else "vdd")
        lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} "
                 f"nf=1 mult=1 model={model} spiceprefix=X}}"]
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        lines.append(self._label(x + 20, y - 30, top))
        lines.append(self._label(x - 20, y, gate))
        lines.append(self._label(x + 20, y + 30, bottom))
        lines.append(self._label(x + 20, y, bulk))
        lines.append(f"T {{{REASON.get(reason, reason)}}} {x + 40} {y - 40} 0 0 0.2 0.2 {{}}")
        self.items += lines

    def wire(self, name, net, value, reason):
        x, y = self._place()
        self.items += [f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}",
                       self._label(x, y - 30, net), self._label(x, y + 30, "vss"),
                       f"T {{{reason}}} {x + 40} {y - 40} 0 0 0.2 0.2 {{}}"]

    def text(self):
        rule = "-" * 60
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{rule}\n{self.name}.sch  {self.title}\n{rule}}} 0 -300 0 0 0.4 0.4 {{}}"]
        if self.note:
            lines.append(f"T {{{self.note}}} 0 -120 0 0 0.25 0.25 {{}}")
        symbol = {"in": "ipin", "out": "opin", "io": "iopin"}
        for index, (kind, net) in enumerate(self.ports):
            lines.append(f"C {{{symbol[kind]}.sym}} -400 {index * 60} 0 0 {{name=p{index + 1} lab={net}}}")
        return "\n".join(lines + self.items) + "\n"


# ---- gates --------------------------------------------------------------------

def inv(sch, a, y, n=N_MIN, p=P_MIN, length=L_MIN, reason="inv"):
    sch.mos("n", y, a, "vss", n, length, reason)
    sch.mos("p", y, a, "vdd", p, length, reason)


def nand2(sch, a, b, y, prefix):
    mid = f"{prefix}_x"
    sch.mos("n", y, a, mid, 2 * N_MIN, L_MIN, "nand")
    sch.mos("n", mid, b, "vss", 2 * N_MIN, L_MIN, "nand")
    sch.mos("p", y, a, "vdd", P_MIN, L_MIN, "inv")
    sch.mos("p", y, b, "vdd", P_MIN, L_MIN, "inv")


def nor2(sch, a, b, y, prefix):
    mid = f"{prefix}_x"
    sch.mos("n", y, a, "vss", N_MIN, L_MIN, "inv")
    sch.mos("n", y, b, "vss", N_MIN, L_MIN, "inv")
    sch.mos("p", mid, a, "vdd", 1.26, L_MIN, "nor")
    sch.mos("p", y, b, mid, 1.26, L_MIN, "nor")


def tg(sch, a, b, on, off):
    """Transmission gate between a and b, conducting while on is high and off is low."""
    sch.mos("n", a, on, b, N_MIN, L_MIN, "tg")
    sch.mos("p", a, off, b, P_MIN, L_MIN, "tg")


def dff(sch, prefix, d, clock, r, rb, falling=False):
    """Static master-slave flip-flop with reset (r high forces q low).

    Returns the nets (q, qn); qn is the slave's feedback inverter output.
    The master resets through a NAND and the slave through a NOR, so a reset
    released with the clock high still leaves q low.
    """
    ckb = f"{prefix}_ckb"
    inv(sch, clock, ckb, reason="clock")
    ck = clock
    if falling:
        ck, ckb = ckb, ck
    m1, m2, mf = f"{prefix}_m1", f"{prefix}_m2", f"{prefix}_mf"
    s1, q, qn = f"{prefix}_s1", f"{prefix}_q", f"{prefix}_qn"

    # master, open while the clock is low
    tg(sch, d, m1, ckb, ck)
    nand2(sch, m1, rb, m2, f"{prefix}_mn")
    inv(sch, m2, mf, reason="latch")
    tg(sch, mf, m1, ck, ckb)

    # slave, open while the clock is high
    tg(sch, m2, s1, ck, ckb)
    nor2(sch, s1, r, q, f"{prefix}_sn")
    inv(sch, q, qn, reason="latch")
    tg(sch, qn, s1, ckb, ck)
    return q, qn


def supplies(sch):
    sch.port("io", "vdd")
    sch.port("io", "vss")


# ---- static_div2 --------------------------------------------------------------

def static_div2():
    sch = Schematic("static_div2", "Static divide-by-2 for clk_logic")
    for net in ("clk", "rst"):
        sch.port("in", net)
    sch.port("out", "q")
    sch.port("out", "qb")
    supplies(sch)

    inv(sch, "rst", "rstb")
    state, feedback = dff(sch, "t", "t_qn", "clk", "rst", "rstb")

    # output drivers
    inv(sch, state, "nq")
    inv(sch, "nq", "q", n=1.0, p=2.0, reason="drive")
    inv(sch, "q", "qb", n=1.0, p=2.0, reason="drive")
    return sch


# ---- band_counter -------------------------------------------------------------

def band_counter():
    sch = Schematic("band_counter", "Gated 9-bit ripple counter on fdiv2")
    for net in ("clk", "en", "clr"):
        sch.port("in", net)
    for bit in range(9):
        sch.port("out", f"count{bit}")
    supplies(sch)

    # clear buffer
    inv(sch, "clr", "clrb_i")
    inv(sch, "clrb_i", "rst", n=1.0, p=2.0, reason="drive")
    inv(sch, "rst", "rstb", n=1.0, p=2.0, reason="drive")
    sch.wire("cw_rst", "rst", "8f", "clear line along nine bits")
    sch.wire("cw_rstb", "rstb", "8f", "clear line along nine bits")

    # gated first bit: holds while en is low, so the clock never needs gating
    inv(sch, "en", "enb")
    tg(sch, "b0_qn", "b0_d", "en", "enb")
    tg(sch, "b0_q", "b0_d", "enb", "en")

    clock = "clk"
    for bit in range(9):
        data = "b0_d" if bit == 0 else f"b{bit}_qn"
        q, _ = dff(sch, f"b{bit}", data, clock, "rst", "rstb")
        clock = f"b{bit}_nq"
        inv(sch, q, clock)
        inv(sch, clock, f"count{bit}")
    return sch


# ---- ref_watchdog ------------------------------------------------------------

def ref_watchdog():
    sch = Schematic("ref_watchdog", "Lost-reference watchdog on fdiv2")
    for net in ("fdiv2", "clk_logic", "clr"):
        sch.port("in", net)
    sch.port("out", "ref_lost")
    supplies(sch)

    # edge pulse from both clk_logic edges
    inv(sch, "clk_logic", "c_b")
    chain = ["clk_logic", "d1", "d2", "d3", "d4"]
    for a, y in zip(chain, chain[1:]):
        inv(sch, a, y, length=L_DELAY, reason="delay")
    tg(sch, "c_b", "edge", "d4", "d3")
    tg(sch, "clk_logic", "edge", "d3", "d4")
    inv(sch, "edge", "wipe_b")
    inv(sch, "wipe_b", "wipe", n=1.0, p=2.0, reason="drive")

    # three-bit counter, cleared by every pulse
    clock = "fdiv2"
    for bit in range(3):
        q, _ = dff(sch, f"w{bit}", f"w{bit}_qn", clock, "wipe", "wipe_b")
        clock = f"w{bit}_nq"
        inv(sch, q, clock)

    # sticky latch, set at a count of four, clr wins
    nor2(sch, "clr", "held_b", "held", "lk1")
    nor2(sch, "w2_q", "held", "held_b", "lk2")
    inv(sch, "held", "lost_b")
    inv(sch, "lost_b", "ref_lost", n=1.0, p=2.0, reason="drive")
    return sch


# ---- refmux -------------------------------------------------------------------

def refmux():
    sch = Schematic("refmux", "Glitch-free reference multiplexer")
    for net in ("ref_a", "ref_b", "sel", "ref_lost"):
        sch.port("in", net)
    sch.port("out", "ref")
    supplies(sch)

    # effective select, sel XOR ref_lost
    inv(sch, "sel", "sel_b")
    inv(sch, "ref_lost", "lost_b")
    tg(sch, "sel_b", "pick_i", "ref_lost", "lost_b")
    tg(sch, "sel", "pick_i", "lost_b", "ref_lost")
    inv(sch, "pick_i", "pick_b")
    inv(sch, "pick_b", "pick")

    # requests
    nor2(sch, "pick", "en_b", "want_a", "ra")
    nor2(sch, "pick_b", "en_a", "want_b", "rb")

    # each side: sync on its rising edge, enable on its falling edge
    for side in ("a", "b"):
        kill, kill_b = f"kill_{side}", f"kill_{side}_b"
        sync, _ = dff(sch, f"s{side}", f"want_{side}", f"ref_{side}", kill, kill_b)
        enable, _ = dff(sch, f"e{side}", sync, f"ref_{side}", kill, kill_b, falling=True)
        inv(sch, enable, f"en_{side}_n")
        inv(sch, f"en_{side}_n", f"en_{side}")

    # Starved side: the picked input counts its own rising edges while the other side
    # still holds its enable, and at four clears that side. A live input lets go within
    # 1.5 of its periods, so only a dead one is cleared.
    for side, other, picked in (("a", "b", "pick_b"), ("b", "a", "pick")):
        nand2(sch, picked, f"en_{other}", f"wait_{side}_b", f"wt{side}")
        inv(sch, f"wait_{side}_b", f"wait_{side}")
        clock = f"ref_{side}"
        for bit in range(3):
            q, _ = dff(sch, f"t{side}{bit}", f"t{side}{bit}_qn", clock, f"wait_{side}_b", f"wait_{side}")
            clock = f"t{side}{bit}_nq"
            if bit < 2:
                inv(sch, q, clock)
        inv(sch, q, f"kill_{other}_b")
        inv(sch, f"kill_{other}_b", f"kill_{other}")

    # and-or output
    nand2(sch, "ref_a", "en_a", "gate_a", "ga")
    nand2(sch, "ref_b", "en_b", "gate_b", "gb")
    nand2(sch, "gate_a", "gate_b", "mux", "go")
    inv(sch, "mux", "mux_b", n=0.84, p=1.68, reason="drive")
    inv(sch, "mux_b", "ref", n=2.0, p=4.0, reason="drive")
    sch.wire("cw_ref", "ref", "10f", "ref to the PFD and static_div2")
    return sch


CELLS = {"static_div2": static_div2, "band_counter": band_counter,
         "ref_watchdog": ref_watchdog, "refmux": refmux}


def main():
    for name, build in CELLS.items():
        sch = build()
        sch.note = "Written by python3 -m kisora.reference_cells; edit the generator, not this file."
        (ROOT / "cells" / f"{name}.sch").write_text(sch.text())


if __name__ == "__main__":
    main()
