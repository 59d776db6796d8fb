# ----------------------------------------------------------------------------
# cmlbuf.py  Output buffer swing and power bench
# ----------------------------------------------------------------------------

import sys

from kisora import spice
from kisora.bias import swing
from kisora.measure import MeasureError

# ---- stimulus and load -------------------------------------------------------------
FREQUENCY  = 4.05e9
AMPLITUDE  = 1.1           # V, differential peak, the tank's least amplitude
COMMON     = 1.0           # V
SOURCE_OHM = 50
LOAD       = 250e-15       # F, converter clock pin, between outp and outn
STOP       = 8e-9
WINDOW     = 3e-9          # last whole cycles measured
UNUSED     = ("ib_div1", "ib_div2", "ib_c2c", "ib_pk", "ib_tail", "ib_cp")
CELLS      = ("cml_buf", "bias")


def measure(info):
    step = 1 / (FREQUENCY * 50)
    deck = f"""* output buffer at {FREQUENCY / 1e9:g} GHz into {LOAD * 1e15:g} fF
{spice.preamble(info)}
Vdd vdd 0 {{vdd}}
Vaux vaux 0 {{vdd}}

* bias cell at the corner on its own supply, with diodes on the outputs the buffer does not take
Xbias {" ".join(UNUSED)} ib_clk vaux 0 bias
Vref ib_clk ibias 0
{chr(10).join(f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5" for net in UNUSED)}

Bp drivep 0 V = {COMMON} + {AMPLITUDE / 2} * sin(2 * pi * {FREQUENCY:g} * time)
Bn driven 0 V = {COMMON} - {AMPLITUDE / 2} * sin(2 * pi * {FREQUENCY:g} * time)
Rp drivep inp {SOURCE_OHM}
Rn driven inn {SOURCE_OHM}
Xbuf inp inn outp outn ibias vdd 0 cml_buf
Cload outp outn {LOAD:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {STOP:g}
let supply = -i(Vdd)
let reference = i(Vref)
wrdata cmlbuf.txt outp outn supply reference
quit
.endc
.end
"""
    spice.run(deck, info["folder"], "cmlbuf", minutes=3)
    data = spice.read_wrdata(info["folder"] / "cmlbuf.txt")
    time = data["time"]
    start = STOP - WINDOW
    window = time >= start

    figures = {"swing_vppd": swing(time, data["outp"], data["outn"], start=start)}
    figures["power_mw"] = info["vdd"] * data["supply"][window].mean() * 1e3
    figures["reference_ua"] = data["reference"][window].mean() * 1e6
    if figures["reference_ua"] <= 0:
        raise MeasureError("the bias cell sends no current into ibias")
    return figures


def main():
    for name, value in measure(spice.corner()).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print(f"cmlbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
