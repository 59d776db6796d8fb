# Kisora

Kisora is a 4 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 at
1.8 V. It clocks the sampler of a high-speed data converter, multiplying a
122.88 MHz or 125 MHz reference by 32 to 3.93216 GHz or 4.000 GHz. A
complementary LC VCO with a 4-bit MIM bank and AC-coupled varactors is locked
by a tri-state PFD, a charge pump with a 3-bit current code and a class-AB
buffer on its idle nodes, and a passive second-order filter sized around the
VCO's control-input load. CML and TSPC dividers close the loop, and a CML
buffer drives the converter's clock pin (250 fF between the pins). After reset
the calibration logic (`rtl/pll_ctrl.sv`) trims the VCO tail current, searches
the bank for the band nearest the target, sets the pump code for that band and
closes the loop.

```
ref_a ─┐                                                      ┌──────────── fdiv
       ├─[refmux]─┬──────────────────────────────► [pfd] ─► [cp] ─► vctrl ─[lpf]
ref_b ─┘          └─[static_div2]─► clk_logic             │
[bias] ─► constant-gm and V/R currents                    ▼
              [vco_core]══[coil]══[vco_caps] ◄── band[3:0], vctrl
                 ▲ tail[3:0]  ║
                              ╠══► [cml_buf] ══► clk_outp/clk_outn
                              ╠══► [peakdet] ──► amp_low
                              ╚══► [cml_div2]═[cml_div2]═[cml2cmos]─[tspc_div2]x3─► fdiv
                                                                   └[tspc_div2]─► fdiv2
fdiv2 ─► [band_counter] ─► count[8:0]      fdiv2, clk_logic ─► [ref_watchdog] ─► ref_lost
[pll_ctrl] on clk_logic: sequencer, tail trim, band search, lock detector, registers
```

## Results

The table below holds every locked row of the specification. `doc/datasheet.rst`
has the loop's figures at each corner and the power by block.

<!-- results -->
Figures from the sign-off run of commit f5f5e99 on 2026-12-24 (signoff run signoff/kisora.toml on 8 cores, with vco_caps SIGNOFF PASS; kisora ended in SIGNOFF FAIL only because bandwidth_low_icp_low was not yet on the pending list and two rows that it met, range_high_hot and phase_margin_icp_high, still were). The bank and varactors (vco_caps) are simulated from their extracted layout, with each transistor's fingers joined, and every other cell from its schematic. Where a row failed to run at one corner, signoff keeps no figure for it, so the figures the bench printed at the other corners are taken from its command log. A dash is a corner where the specification does not set the row. A cell marked not measured is a row whose bench is not built or printed no figure there; signoff/pending gives the reason.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| range_low | <= 3.90 GHz | 3.596 | 3.482 | 3.671 |
| range_high | >= 4.05 GHz | 4.348 | 4.307 | 4.349 |
| band_overlap | >= 20 % | 46.16 | 36.34 | 52.18 |
| startup_gain | >= 3 | - | 5.048 | - |
| vco_phase_noise | <= -110 dBc/Hz | -114 | -115.6 | -113.9 |
| jitter | <= 1.5 ps | 0.476 | - | - |
| jitter_stretch (stretch) | <= 1.1 ps | 0.476 | - | - |
| phase_margin | >= 55 deg | 59.55 | 57.2 | 61.61 |
| bandwidth_low | >= 2 MHz | 2.131 | 2.095 | 2.221 |
| bandwidth_high | <= 4 MHz | 3.804 | 3.586 | 3.804 |
| lock_time | <= 30 us | 25.13 | 24.61 | 25.39 |
| ref_spur | <= -42 dBc | -63.4 (worst of 10) | -61.75 (worst of 10) | -69.42 (worst of 10) |
| static_phase_error (stretch) | <= 60 ps | 44.16 (worst of 10) | 53.38 (worst of 10) | 38.66 (worst of 10) |
| power | <= 36 mW | 32.54 | - | - |
| lock_typical_settled | <= 10 ps | 2.224 | - | - |
| lock_typical_count | <= 0 | 0 | - | - |
| lock_typical_correction | 0.5 to 2.0 | 0.9646 | - | - |
| lock_settled | <= 10 ps | 2.224 | 2.422 | 0.9838 |
| lock_count | <= 0 | 0 | 0 | 0 |
| lock_correction | 0.5 to 2.0 | 0.9646 | 0.9353 | 0.9193 |
| model_agreement | <= 20 % | 4.664 | 5.709 | 3.998 |
| logic_bench | <= 0 | 0 | - | - |
| logic_reset | <= 0 | 0 | - | - |
| flow_violations | <= 0 | 0 | - | - |
| flow_setup_slack | >= 0 ns | 1.382 | - | - |
| flow_hold_slack | >= 0 ns | 0.1029 | - | - |
<!-- end of results -->

## Using it

Two commands set the project up on a fresh machine with the tools below. The
first runs the main job, the closed loop at the typical corner; the second runs
the tests.

```
make loop
make test
```

`make loop` runs the loop bench under `signoff sim` at tt (31 minutes of wall
time in the CI run of commit 9822a88 on 2026-12-25, held to two cores
beside the other benches). The bench's progress lines are shown, indented, while it runs,
and signoff's figures and rows for the bench are printed at the end. Its
exit status is that of signoff, so it is zero only when every row of the
loop bench is met at tt.

`make netlists` writes the leaf cells' netlists from their xschem schematics
into `build/sch/`, and `make layout` draws the bank and varactors (vco_caps)
in Magic from `layout/vco_caps.tcl` into `build/layout/`; every bench that
holds the VCO simulates that drawn cell as Magic extracts it, with each
transistor's fingers joined into one multi-finger device by `kisora/fingers.py`. `make logic` runs the calibration logic's self-checking
bench in Icarus. `make tables` runs the model bench at tt, slow and fast and
rewrites the VCO and loop tables in `tests/cases/` and the pump code table in
`rtl/pump_codes.svh`. `signoff run signoff/kisora.toml` runs every bench at
every corner, and `signoff run signoff/vco_caps.toml` runs DRC, LVS and
extraction of the drawn vco_caps with its caps bench. `make flow-plot` takes
the calibration logic through the stock OpenROAD flow, as the flow bench does,
and draws `doc/plots/pll_ctrl_layout.png`. `make crossings` runs each block's
shortest bench at the four crossings of process, supply and temperature
outside CI and writes the tables of `doc/crossings.rst` (`BLOCKS=` or
`BENCHES=` picks a subset). CI (`.ci/run`) installs what it uses, builds, runs the tests and the
whole sign-off, and prints `signoff/pending`.

## Tools

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13, OpenROAD-flow-scripts
under `$FLOW_HOME` with its OpenROAD, Yosys and KLayout, Python 3 with the
packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT` and `signoff`,
the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which
`signoff/pending` holds and CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written upper levels (coil, VCO, divider, top) |
| `layout/` | Magic script that draws vco_caps, and its plot script |
| `rtl/` | calibration logic in SystemVerilog |
| `flow/` | settings, constraints and scripts of the logic's OpenROAD flow |
| `tb/` | real-number models and the logic's self-checking bench |
| `kisora/` | bench scripts, measurements, loop model, the inductance sweep |
| `tests/` | unit tests, VCO and loop tables (`tests/cases/`), planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | datasheet notes, design review, failures, plots |
