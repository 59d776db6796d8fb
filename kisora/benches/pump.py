# ----------------------------------------------------------------------------
# pump.py  Reference spur and static phase error bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import measure, spice
from kisora.benches import pump_deck
from kisora.measure import MeasureError
from kisora.pump import guess_band, lock_offset, spur_dbc, tone, tuning_gain, window_mean
from kisora.vco import TAIL_PRESET

PERIOD = pump_deck.PERIOD
FREF   = 1 / PERIOD
RATIO  = 32
TARGET = RATIO * FREF
FIRST  = 2e-9

# ---- oscillator at the corner ---------------------------------------------------
COARSE_BANDS  = (0, 7, 15)
COARSE_VCTRL  = 0.9
COARSE_SPAN   = 3.5e-9
COARSE_SKIP   = 2e-9
TUNING_POINTS = (0.5, 0.95, 1.4)
LANDING       = (0.5, 1.3)
VCO_SPAN      = 6.5e-9
VCO_SKIP      = 3e-9
VCO_STEP      = 5e-12
KICK          = 0.015
OSC_LEVELS    = ("spice/coil.spice", "spice/vco.spice", "spice/divider.spice", "spice/kisora.spice")

# ---- time step of the charge and lock runs ---------------------------------------
# The pump is idle for 7 of each 8 ns, so a fixed step spends most of its
# points where nothing moves. Both runs take a largest step of 100 ps with
# the truncation-error tolerance tightened from ngspice's 7 to 0.5, so the
# steps stay short through the edges and the pump's pulses. Against runs
# with a fixed 5 ps step (samples 1 at tt, 3 at slow and 7 at fast), the
# offset moved by 0.2-0.4 ps and the ripple by 0.1-1.1 %, where the fixed
# 10 ps step of before gave 0.02-0.07 ps and 0.6-1.6 %; a fixed 20 ps step
# lifts the ripple by a fifth. Each sample's two runs took 21-26 s of CPU
# against 47-50 s with the fixed 10 ps step.
STEP_MAX = 100e-12
STEP_TOLERANCE = ".option trtol=0.5"

# ---- charge run: two phase offsets into a held vctrl ------------------------------
# Each window skips the first cycle after a change. The lock run's ripple
# moves by several percent when the offset moves by a fraction of a
# picosecond, so the offset is taken with the fine steps above.
PROBE         = 100e-12
PROBE_FROM    = 4
CHARGE_CYCLES = 8
WINDOWS       = ((1, 4), (5, 8))

# ---- lock run: 16 cycles into the filter and the oscillator's control input ---------
# The ripple is periodic from the eighth cycle on. Eight cycles fit its tone
# within 1.2 % of sixteen (0.1 dB of spur at fast), at two thirds of the CPU
# time.
LOCK_CYCLES = 16
RIPPLE_FROM = 8


def edges(cycles, delay=0.0, start=0):
    return [FIRST + cycle * PERIOD + delay for cycle in range(start, cycles)]


# The flops start reset, since a state picked by the operating point could
# dump up to 2 ns of pump current into the filter before the first edge.
RESTED = ".ic v(xpfd.q_ref)=0 v(xpfd.q_div)=0"


# ---- oscillator gain ------------------------------------------------------------------
# The oscillator runs with its dividers, buffer and detector on the tank, as
# in the IP. The tank starts 30 mV apart, and the frequency is taken after
# VCO_SKIP.

OSC_BODY = """* oscillator with its tank loads, vctrl from a source
Vsupply vdd 0 {{vdd}}
xbias   ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd 0 bias
XDib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xosc    tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl
+       rst fdiv fdiv2 amp_low clk_outp clk_outn
+       ib_tail ib_div1 ib_div2 ib_c2c ib_clk ib_pk
+       vdd vdd vdd vdd 0 kisora_osc
Cload   clk_outp clk_outn 250f
Vvctrl  vctrl 0 {vctrl}
Vrst    rst 0 {{vdd}}
{codes}
.ic v(tankp)={{vdd/2+{kick}}} v(tankn)={{vdd/2-{kick}}}
"""


def oscillator_points(info, name, points, span=VCO_SPAN, skip=VCO_SKIP):
    """Tank frequency at each (band, vctrl) point, from one ngspice run."""
    tail = {**pump_deck.bits("tail", TAIL_PRESET, 4), "tail_fast": 0}
    codes = "\n".join(f"Vcode_{pin} {pin} 0 {bit * info['vdd']:g}"
                      for pin, bit in {**pump_deck.bits("band", points[0][0], 4), **tail}.items())
    body = OSC_BODY.format(vctrl=points[0][1], codes=codes, kick=KICK)
    control = []
    for index, (band, vctrl) in enumerate(points):
        control += [f"alter vcode_{pin} dc = {bit * info['vdd']:g}"
                    for pin, bit in pump_deck.bits("band", band, 4).items()]
        control += [f"alter vvctrl dc = {vctrl:g}",
                    "save tankp tankn",
                    f"tran {VCO_STEP:g} {span:g} 0 {VCO_STEP:g}",
                    "let tank = v(tankp) - v(tankn)",
                    f"wrdata {name}_{index}.txt tank",
                    "destroy all"]
    spice.run(pump_deck.deck(info, f"Kisora oscillator points ({name})", body, "\n".join(control), OSC_LEVELS),
              info["folder"], name, minutes=4)
    found = []
    for index in range(len(points)):
        data = spice.read_wrdata(info["folder"] / f"{name}_{index}.txt")
        found.append(measure.frequency(data["time"], data["tank"], 0.0, start=skip))
    return np.array(found)


def oscillator_gain(info):
    """Lock band, control voltage and gain of the oscillator at TARGET."""
    # The coarse points only pick the first band to try. Their short span moves
    # the band guess by less than 0.01 of a code at tt.
    coarse = oscillator_points(info, "coarse", [(band, COARSE_VCTRL) for band in COARSE_BANDS],
                               COARSE_SPAN, COARSE_SKIP)
    band = guess_band(COARSE_BANDS, coarse, TARGET)
    tried = {}
    for _ in range(3):
        freq = oscillator_points(info, f"band{band}", [(band, level) for level in TUNING_POINTS])
        tried[band] = freq
        if TARGET > freq.max():
            step = -1
        elif TARGET < freq.min():
            step = 1
        else:
            vlock, kvco = tuning_gain(TUNING_POINTS, freq, TARGET)
            if LANDING[0] <= vlock <= LANDING[1]:
                return band, vlock, kvco
            step = -1 if vlock > LANDING[1] else 1
        if not 0 <= band + step <= 15 or band + step in tried:
            break
        band += step
    raise MeasureError(f"no band of {sorted(tried)} lands {TARGET / 1e9:.3f} GHz inside "
                       f"{LANDING[0]}-{LANDING[1]} V")


# ---- pump runs ----------------------------------------------------------------------

def charge_run(info, vctrl, load):
    ref = edges(CHARGE_CYCLES)
    div = edges(PROBE_FROM) + edges(CHARGE_CYCLES, PROBE, PROBE_FROM)
    stop = FIRST + CHARGE_CYCLES * PERIOD
    text = pump_deck.body(info, ref, div, stop, hold=vctrl, vco_load=load) + f"\n{RESTED}\n{STEP_TOLERANCE}"
    control = f"save vhold#branch\ntran 2p {stop:.4e} 0 {STEP_MAX:g}\nlet into = i(vhold)\nwrdata charge.txt into"
    spice.run(pump_deck.deck(info, "Kisora pump charge run", text, control), info["folder"], "charge", minutes=4)
    data = spice.read_wrdata(info["folder"] / "charge.txt")
    charges = []
    for first, last in WINDOWS:
        start = FIRST + first * PERIOD - PERIOD / 2
        stop = FIRST + last * PERIOD - PERIOD / 2
        charges.append(PERIOD * window_mean(data["time"], data["into"], start, stop))
    return lock_offset([0.0, PROBE], charges)


def lock_run(info, vctrl, load, offset):
    ref = edges(LOCK_CYCLES)
    div = edges(LOCK_CYCLES, offset)
    stop = FIRST + LOCK_CYCLES * PERIOD
    text = pump_deck.body(info, ref, div, stop, vco_load=load)
    text += f"\n{RESTED} v(vctrl)={vctrl:.6g} v(xlpf.zero)={vctrl:.6g}\n{STEP_TOLERANCE}"
    control = f"save vctrl\ntran 2p {stop:.4e} 0 {STEP_MAX:g}\nwrdata lock.txt v(vctrl)"
    spice.run(pump_deck.deck(info, "Kisora pump lock run", text, control), info["folder"], "lock", minutes=6)
    data = spice.read_wrdata(info["folder"] / "lock.txt")
    start = FIRST + RIPPLE_FROM * PERIOD - PERIOD / 2
    stop -= PERIOD / 2
    drift = np.interp(stop, data["time"], data["v(vctrl)"]) - np.interp(start, data["time"], data["v(vctrl)"])
    return tone(data["time"], data["v(vctrl)"], FREF, start, stop), drift


def main():
    info = spice.corner()
    try:
        band, vlock, kvco = oscillator_gain(info)
        load = (band, pump_deck.tank_common_mode(info, band, vlock))
        offset, slope = charge_run(info, vlock, load)
        ripple, drift = lock_run(info, vlock, load, offset)
        spur = spur_dbc(kvco, ripple, FREF)
    except (spice.SimulationError, MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    print(f"spur_dbc = {spur:.6g}")
    print(f"phase_error_ps = {abs(offset) * 1e12:.6g}")
    print(f"offset_ps = {offset * 1e12:.6g}")
    print(f"ripple_uv = {ripple * 1e6:.6g}")
    print(f"drift_mv = {drift * 1e3:.6g}")
    print(f"gain_ua = {slope * 1e6:.6g}")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.6g}")
    print(f"kvco_mhz_v = {kvco / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
