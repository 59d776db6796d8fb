# ----------------------------------------------------------------------------
# divider_tspc.py  TSPC divide-by-2 toggle and speed bench
# ----------------------------------------------------------------------------

import sys

from kisora import divider, spice
from kisora.measure import MeasureError

REQUIRED   = 1.3e9
SWEEP      = [2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]
EDGE       = 30e-12
RESET_END  = 1e-9
CYCLES     = 24
STEPS      = 50

DECK = """* tspc_div2 clocked at {freq:.3g} Hz
{preamble}
.param freq={freq} edge={edge}
vdd vdd 0 {{vdd}}

* clock and reset through a driver's impedance
vclk clk_src 0 pulse(0 {{vdd}} {{0.5/freq}} {{edge}} {{edge}} {{0.5/freq-edge}} {{1/freq}})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_fall} 0)
rrst rst_src rst 100

* device under test, loaded by the next stage
x1 clk rst q qb vdd 0 tspc_div2
x2 q rst q2 qb2 vdd 0 tspc_div2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {name}.txt v(clk_src) v(q)
.endc
.end
"""


def simulate(info, folder, freq):
    name = f"tspc_{freq / 1e9:.1f}".replace(".", "p")
    text = DECK.format(freq=freq, edge=EDGE, preamble=spice.preamble(info), reset_end=RESET_END,
                       reset_fall=RESET_END + EDGE, step=1 / (STEPS * freq),
                       stop=RESET_END + CYCLES / freq, name=name)
    spice.run(text, folder, name, minutes=2)
    return spice.read_wrdata(folder / f"{name}.txt")


def toggle_error(wave, vdd, freq):
    counts = divider.cycles_per_period(wave["time"], wave["v(clk_src)"], wave["v(q)"], vdd / 2, vdd / 2,
                                       RESET_END + 2 / freq)
    return divider.count_error(counts, 2, least=6)


def main():
    info = spice.corner()
    folder = info["folder"] / "tspc"

    # required frequency and reset
    try:
        wave = simulate(info, folder, REQUIRED)
        error = toggle_error(wave, info["vdd"], REQUIRED)
        level = divider.highest_between(wave["time"], wave["v(q)"], RESET_END / 2, RESET_END)
    except (spice.SimulationError, MeasureError) as failure:
        print(f"tspc at {REQUIRED:g} Hz: {failure}", file=sys.stderr)
        return 1
    print(f"tspc_error_1p3 = {error}")
    print(f"tspc_reset_q_v = {level:.4g}")

    # Highest frequency of the sweep up to which every step divides. A stage that
    # stops toggling ends the sweep, while a failed simulation fails the bench.
    highest = 0.0
    if error == 0:
        highest = REQUIRED
        for freq in SWEEP:
            try:
                error = toggle_error(simulate(info, folder, freq), info["vdd"], freq)
            except MeasureError:
                break
            except spice.SimulationError as failure:
                print(f"tspc at {freq:g} Hz: {failure}", file=sys.stderr)
                return 1
            if error:
                break
            highest = freq
    print(f"tspc_fmax_ghz = {highest / 1e9:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
