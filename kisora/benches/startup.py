# ----------------------------------------------------------------------------
# startup.py  VCO small-signal start-up loop gain bench
# ----------------------------------------------------------------------------

import sys

from kisora import spice, vco

WINDOW = (0.4, 1.4)
BAND   = 15
SWEEP  = (2.5e9, 5.5e9, 601)


def deck(info, vctrl):
    bits = "\n".join(
        [f"Vb{k} b{k} 0 {{vdd}}" if (BAND >> k) & 1 else f"Vb{k} b{k} 0 0" for k in range(4)]
        + [f"Vt{k} t{k} 0 {{vdd}}" if (vco.TAIL_PRESET >> k) & 1 else f"Vt{k} t{k} 0 0" for k in range(4)])
    start, stop, points = SWEEP
    return f"""* VCO start-up loop gain, vctrl {vctrl} V
{spice.preamble(info, ["spice/coil.spice"])}
Vdd   vdd  0 {{vdd}}
Vcore vddc 0 {{vdd}}
{bits}

* tail reference from the bias cell, through an ammeter
Vref  ib_tail itail 0
Vctrl vctrl 0 dc {vctrl} ac 0

* core split from the tank by ammeters
Xcoil tankp tankn coil
Vsp   tankp corep 0
Vsn   tankn coren 0
Xcore corep coren t0 t1 t2 t3 vdd itail vddc 0 vco_core
Xcaps tankp tankn b0 b1 b2 b3 vctrl vdd 0 vco_caps

{vco.stage_lines("tankp", "tankn")}

* differential test current, 0.5 A into tankp and out of tankn
Ip 0 tankp dc 0 ac 0.5
In tankn 0 dc 0 ac 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_ma = -i(vcore) * 1e3
let ref_ua = i(vref) * 1e6
echo "tail_ma = $&tail_ma"
echo "ref_ua = $&ref_ua"
ac lin {points} {start:g} {stop:g}
let vd = v(tankp) - v(tankn)
let yc = (i(vsp) - i(vsn)) / 2 / vd
let yall = 0.5 / vd
let ycr = real(yc)
let yci = imag(yc)
let ytr = real(yall - yc)
let yti = imag(yall - yc)
wrdata startup_ac.txt ycr yci ytr yti

* load that the varactor bias network puts on the loop filter
alter ip acmag=0
alter in acmag=0
alter vctrl acmag=1
ac lin 1 1e6 1e6
let vctrl_pf = -imag(i(vctrl)) / (2 * pi * 1e6) * 1e12
echo "vctrl_pf = $&vctrl_pf"
quit
.endc
.end
"""


def measure(info, vctrl):
    name = f"startup_{vctrl:g}".replace(".", "p")
    folder = info["folder"] / name
    log = spice.run(deck(info, vctrl), folder, name, minutes=3)
    found = spice.measures(log)
    missing = [key for key in ("tail_ma", "ref_ua", "vctrl_pf") if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no value for {', '.join(missing)}")
    tail, reference = found["tail_ma"], found["ref_ua"]
    if reference < 5:
        raise spice.SimulationError(f"{name}: the bias cell gives {reference:.3g} uA; it did not start")
    data = spice.read_wrdata(folder / "startup_ac.txt")
    y_core = data["ycr"] + 1j * data["yci"]
    y_tank = data["ytr"] + 1j * data["yti"]
    gain, f0 = vco.loop_gain(data["frequency"], y_core, y_tank)
    return gain, f0, tail, reference, found["vctrl_pf"]


def main():
    info = spice.corner()
    results = [measure(info, vctrl) for vctrl in WINDOW]
    worst = min(range(len(results)), key=lambda index: results[index][0])
    gain, f0, tail, reference, _ = results[worst]
    print(f"loop_gain = {gain:.4g}")
    print(f"loop_gain_vctrl = {WINDOW[worst]:g}")
    print(f"loop_gain_freq_ghz = {f0 / 1e9:.4g}")
    print(f"preset_code = {vco.TAIL_PRESET}")
    print(f"preset_tail_ma = {tail:.4g}")
    print(f"tail_ref_ua = {reference:.4g}")
    print(f"vctrl_cap_pf = {max(result[4] for result in results):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, vco.TankError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
