# ----------------------------------------------------------------------------
# divider.py  Divider chain bench driven as from the tank
# ----------------------------------------------------------------------------

import sys

from kisora import divider, spice
from kisora.measure import MeasureError, crossings

FREQUENCIES = {"3p5": 3.5e9, "4p0": 4.0e9, "4p6": 4.6e9}

# ---- stimulus ----------------------------------------------------------------
AMPLITUDE  = 0.4      # V peak a side, the tank's least swing
SOURCE_OHM = 200      # per side, stands for the tank
RESET_END  = 1e-9
STEPS      = 50       # time steps a VCO cycle

DECK = """* divider chain at {freq:.3g} Hz
{preamble}
.param freq={freq}
vdd vdd 0 {{vdd}}
vaux vaux 0 {{vdd}}

* tank stand-in
vsp src_p 0 sin({{vdd/2}} {amplitude} {{freq}})
vsn src_n 0 sin({{vdd/2}} {minus} {{freq}})
rsp src_p meter_p {ohm}
vip meter_p tankp 0
rsn src_n tankn {ohm}

* reset, released through a driver's impedance
vrst rst_src 0 pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_fall} 0)
rrst rst_src rst 100

* bias cell at the corner, on its own supply with the next stages
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vaux 0 bias
xdpk   ib_pk   ib_pk   0 0 sky130_fd_pr__nfet_01v8 L=1 W=5
xdtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5
xdcp   ib_cp   ib_cp   0 0 sky130_fd_pr__nfet_01v8 L=1 W=5
xdclk  ib_clk  ib_clk  0 0 sky130_fd_pr__nfet_01v8 L=1 W=5

xdiv tankp tankn rst fdiv fdiv2 ib_div1 ib_div2 ib_c2c vdd 0 divider

* next stages: the PFD on fdiv, the band counter and the watchdog on fdiv2,
* with the top level's route estimates
vidle idle 0 0
xpfd idle fdiv pfd_up pfd_upb pfd_dn pfd_dnb pfd_slip vaux 0 pfd
xcount fdiv2 idle idle {counts} vaux 0 band_counter
xwatch fdiv2 idle idle idle watch_lost vaux 0 ref_watchdog
cw_fdiv fdiv 0 8f
cw_fdiv2 fdiv2 0 8f

* A noiseless run keeps a balanced CML latch balanced, so one node of each
* stage starts off centre.
.ic v(xdiv.xcml1.mp)=1.7 v(xdiv.xcml1.mn)=1.3 v(xdiv.xcml2.mp)=1.7 v(xdiv.xcml2.mn)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src_p src_n tankp tankn vip#branch fdiv fdiv2 xdiv.div4 vdd#branch
tran {step} {stop} 0 {step}
wrdata {name}.txt v(src_p) v(src_n) v(tankp) v(tankn) i(vip) v(fdiv) v(fdiv2) v(xdiv.div4) i(vdd)
.endc
.end
"""


def deck(info, name, freq, amplitude=AMPLITUDE):
    # one fdiv2 period to settle after reset, then four whole ones and a little
    stop = RESET_END + (5 * 64 + 10) / freq
    return DECK.format(freq=freq, preamble=spice.preamble(info, ["spice/divider.spice"]),
                       amplitude=amplitude, minus=-amplitude, ohm=SOURCE_OHM,
                       reset_end=RESET_END, reset_fall=RESET_END + 30e-12,
                       counts=" ".join(f"count_{k}" for k in range(9)),
                       step=1 / (STEPS * freq), stop=stop, name=name)


# ---- measurement -------------------------------------------------------------

def measure(wave, freq, label, vdd):
    time = wave["time"]
    clock = wave["v(src_p)"] - wave["v(src_n)"]
    start = RESET_END + 64 / freq
    figures = {}

    counts = divider.cycles_per_period(time, clock, wave["v(fdiv)"], 0.0, vdd / 2, start)
    figures[f"div_error_{label}"] = divider.count_error(counts, 32, least=6)
    counts = divider.cycles_per_period(time, clock, wave["v(fdiv2)"], 0.0, vdd / 2, start)
    figures[f"div2_error_{label}"] = divider.count_error(counts, 64, least=2)

    edges = crossings(time, wave["v(fdiv2)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    current = -divider.mean_between(time, wave["i(vdd)"], edges[0], edges[-1])
    figures[f"idd_ma_{label}"] = current * 1e3
    figures[f"power_mw_{label}"] = current * vdd * 1e3

    # duty at 1.15 GHz and the port swing at the top of the range
    if label == "4p6":
        figures["c2c_duty_pct"] = 100 * divider.duty(time, wave["v(xdiv.div4)"], vdd / 2, start)
        port = divider.fundamental(time, wave["v(tankp)"] - wave["v(tankn)"], freq, start, 64)
        figures["port_vpk"] = abs(port)

    # tank loading, one side
    if label == "4p0":
        capacitance, resistance = divider.input_capacitance(time, wave["v(tankp)"], wave["i(vip)"],
                                                            freq, start, 64)
        figures["cin_ff"] = capacitance * 1e15
        figures["rin_kohm"] = resistance * 1e-3
    return figures


def chain(info, frequencies=FREQUENCIES, amplitude=AMPLITUDE):
    """Figures of every frequency that ran, and whether any failed."""
    folder = info["folder"] / "divider"
    figures = {}
    failed = False
    for label, freq in frequencies.items():
        name = f"chain_{label}"
        try:
            spice.run(deck(info, name, freq, amplitude), folder, name, minutes=10)
            wave = spice.read_wrdata(folder / f"{name}.txt")
            figures.update(measure(wave, freq, label, info["vdd"]))
        except (spice.SimulationError, MeasureError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
    return figures, failed


def main():
    figures, failed = chain(spice.corner())
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
