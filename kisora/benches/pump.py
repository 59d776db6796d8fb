# ----------------------------------------------------------------------------
# pump.py  Reference spur and static phase error bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from kisora import spice
from kisora.benches import pump_deck
from kisora.measure import MeasureError
from kisora.pump import lock_offset, spur_dbc, tone, window_mean

PERIOD  = pump_deck.PERIOD
FREF    = 1 / PERIOD
FIRST   = 2e-9
CONTROL = 0.9
KVCO    = 120e6

# ---- charge run: two phase offsets into a held vctrl ------------------------------
PROBE      = 100e-12
PROBE_FROM = 7
CHARGE_CYCLES = 14
WINDOWS    = ((1, 6), (8, 13))

# ---- lock run: 40 cycles into the filter --------------------------------------------
LOCK_CYCLES = 40
RIPPLE_FROM = 8


def edges(cycles, delay=0.0, start=0):
    return [FIRST + cycle * PERIOD + delay for cycle in range(start, cycles)]


# The flops start reset, since a state picked by the operating point could
# dump up to 2 ns of pump current into the filter before the first edge.
RESTED = ".ic v(xpfd.q_ref)=0 v(xpfd.q_div)=0"


def charge_run(info):
    ref = edges(CHARGE_CYCLES)
    div = edges(PROBE_FROM) + edges(CHARGE_CYCLES, PROBE, PROBE_FROM)
    stop = FIRST + CHARGE_CYCLES * PERIOD
    text = pump_deck.body(info, ref, div, stop, hold=CONTROL) + "\n" + RESTED
    control = f"tran 2p {stop:.4e} 0 10p\nlet into = i(vhold)\nwrdata charge.txt into"
    spice.run(pump_deck.deck(info, "Kisora pump charge run", text, control), info["folder"], "charge", minutes=4)
    data = spice.read_wrdata(info["folder"] / "charge.txt")
    charges = []
    for first, last in WINDOWS:
        start = FIRST + first * PERIOD - PERIOD / 2
        stop = FIRST + last * PERIOD - PERIOD / 2
        charges.append(PERIOD * window_mean(data["time"], data["into"], start, stop))
    return lock_offset([0.0, PROBE], charges)


def lock_run(info, offset):
    ref = edges(LOCK_CYCLES)
    div = edges(LOCK_CYCLES, offset)
    stop = FIRST + LOCK_CYCLES * PERIOD
    text = pump_deck.body(info, ref, div, stop)
    text += f"\n{RESTED} v(vctrl)={CONTROL} v(xlpf.zero)={CONTROL}"
    control = f"tran 2p {stop:.4e} 0 10p\nwrdata lock.txt v(vctrl)"
    spice.run(pump_deck.deck(info, "Kisora pump lock run", text, control), info["folder"], "lock", minutes=6)
    data = spice.read_wrdata(info["folder"] / "lock.txt")
    start = FIRST + RIPPLE_FROM * PERIOD - PERIOD / 2
    stop -= PERIOD / 2
    drift = np.interp(stop, data["time"], data["v(vctrl)"]) - np.interp(start, data["time"], data["v(vctrl)"])
    return tone(data["time"], data["v(vctrl)"], FREF, start, stop), drift


def main():
    info = spice.corner()
    try:
        offset, slope = charge_run(info)
        ripple, drift = lock_run(info, offset)
        spur = spur_dbc(KVCO, ripple, FREF)
    except (spice.SimulationError, MeasureError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1
    print(f"spur_dbc = {spur:.6g}")
    print(f"phase_error_ps = {abs(offset) * 1e12:.6g}")
    print(f"offset_ps = {offset * 1e12:.6g}")
    print(f"ripple_uv = {ripple * 1e6:.6g}")
    print(f"drift_mv = {drift * 1e3:.6g}")
    print(f"gain_ua = {slope * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
