.. ----------------------------------------------------------------------------
.. divider.rst  Feedback divider datasheet
.. ----------------------------------------------------------------------------

=========================
Kisora feedback divider
=========================

1 Design
========

The divider takes the tank directly and gives fdiv at the VCO frequency over
32 for the PFD, and fdiv2 at the VCO frequency over 64 for the band counter and
the reference watchdog. Two CML master-slave stages (cml_div2) bring 3.5-4.6 GHz
down to 0.875-1.15 GHz, a converter (cml2cmos) makes it rail to rail, and three
TSPC stages (tspc_div2) give fdiv. One more TSPC stage gives fdiv2. The chain is
the SPICE subcircuit ``divider`` in ``spice/divider.spice``.

Both CML stages are the same cell. Their clock inputs are AC-coupled through MIM
capacitors and biased at 0.66 vdd through res_high_po. The tank's common mode
sits near 0.9 V and moves with corner, and at 0.9 V the clock pair would leave
the tail current source in triode. The converter is AC-coupled as well,
because at the 1.5 V level of a CML output its NMOS pair could not pull its
output below about 1.1 V.

Every stage is continuously clocked while the VCO runs, so a dynamic TSPC
node never holds for longer than half an fdiv period (4.6 ns at 3.5 GHz). With
rst high every TSPC node is driven and q is held low (fdiv and fdiv2 low), while
the CML stages keep running. The first rising edge of each stage's clock after rst falls sets its q
high.

2 Ports
=======

The ports of ``divider`` are listed below in subcircuit order.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
tankp      in         Tank, positive side (AC-coupled inside cml_div2)
tankn      in         Tank, negative side
rst        in         High holds fdiv and fdiv2 low
fdiv       out        VCO / 32, to the PFD div input
fdiv2      out        VCO / 64, to band_counter and ref_watchdog
ib_div1    in         50 uA from the bias cell into the first cml_div2's diode
ib_div2    in         50 uA from the bias cell into the second cml_div2's diode
ib_c2c     in         50 uA from the bias cell into the cml2cmos diode
vdd, vss   supply
=========  =========  ===========================================================

3 Cells
=======

3.1 cml_div2
------------

Each of the two latches has a track pair, a hold pair and a clock pair on its
own tail, with res_high_po loads. The kit's nfet_01v8 needs about 0.95 V of gate
drive at these current densities, so the pairs are wide and the tail mirror
runs at a low overdrive. The sizes are listed below (L = 0.15 um unless given).

=====================  ===============================  ==========================================
Device                 Size                             Reason
=====================  ===============================  ==========================================
C1, C2                 MIM 10 x 10 um (200 fF)          Clock coupling, about 13 % loss
R1, R2                 res_high_po 0.35 x 21 um (20 k)  Gate bias, high-pass near 40 MHz
R3, R4                 0.35 x 20 um, 0.35 x 40 um       Clock bias 0.66 vdd, 32 uA
M1                     8 / 0.5 um, 2 fingers            50 uA diode, low tail saturation voltage
MMT, MST               8 / 0.5 um, 2 fingers, mult 16   0.75 mA a latch
MMC1/2, MSC1/2         12 um, 4 fingers                 Full steering at the least tank swing
MMD1/2, MSD1/2         12 um, 4 fingers                 Track gm at 0.4 mA
MMH1/2, MSH1/2         12 um, 4 fingers                 Hold pair, estimated gm R near 2
RM1/2, RS1/2           res_high_po 1.41 x 1.9 um        700 ohm, 0.5 V swing a side
cw_mp, cw_mn           3 fF                             Latch route estimate
cw_outp, cw_outn       5 fF                             Route to the next stage
=====================  ===============================  ==========================================

3.2 cml2cmos
------------

An NMOS pair with a PMOS mirror load turns the AC-coupled CML signal into a
single-ended swing of nearly the full supply. Two inverters follow, and the
ratio of the first sets the duty. The sizes are listed below.

=====================  ===============================  ==========================================
Device                 Size                             Reason
=====================  ===============================  ==========================================
C1, C2                 MIM 5 x 5 um (50 fF)             Coupling from the 1.5 V CML level
R1, R2                 res_high_po 0.35 x 21 um (20 k)  Gate bias
R3, R4                 0.35 x 20 um, 0.35 x 40 um       Gate bias 0.66 vdd keeps the tail saturated
M1, M2                 2 / 0.5 um, M2 mult 4            200 uA tail for fast slewing
M3, M4                 3 um                             Input pair
M5, M6                 2 um (PMOS)                      Mirror load
M7, M8                 1.2 um / 2.4 um                  First inverter, ratio set for 50 % duty
M9, M10                1.5 um / 3 um                    Drives the first TSPC clock
cw_out                 3 fF                             Route estimate
=====================  ===============================  ==========================================

3.3 tspc_div2
-------------

The stage is a rising-edge TSPC flip-flop with its inverted output fed back as
data, and an output inverter for q. Reset is applied to the second stage: a
PMOS in series with the precharge device is turned off by rst and an NMOS pulls
the precharged node low, which holds the output node high and q low without a
clock. The sizes are listed below (all L = 0.15 um).

=====================  ===============  ==============================================
Device                 Width            Function
=====================  ===============  ==============================================
M1, M2 / M3            1.5 / 1 um       First stage
M4, M5                 2 um             Reset switch and precharge
M6, M7                 1.5 um           Evaluate stack
M8                     1 um             Reset pull-down
M9 / M10, M11          2 / 1.5 um       Output stage
M12 / M13              1 / 2 um         q inverter
M14 / M15              0.5 / 1 um       qb inverter
cw_q                   2 fF             Route to the next stage
=====================  ===============  ==============================================

4 Verification
==============

4.1 Benches
-----------

The ``divider`` bench drives the whole chain from a differential sine of
0.4 V peak a side (0.8 V differential peak, the tank's least amplitude),
centred on vdd/2, through 200 ohm a side. It runs at 3.5, 4.0 and 4.6 GHz with
50 time steps a VCO cycle. The bias cell runs at the bench's corner on a
second supply and feeds ib_div1, ib_div2 and ib_c2c, and its other four outputs
go into 5/1 um diode NMOS. The next stages are the real cells on the second
supply: fdiv drives the div input of a pfd, and fdiv2 drives the clock of a
band_counter and the fdiv2 input of a ref_watchdog, each net with the top
level's 8 fF route estimate. The pfd's reference and the other inputs of the
three cells are held low. rst is released at 1 ns through 100 ohm, and the
first fdiv2 period after the release is discarded. The tank cycles between each
later rising edge of fdiv (or fdiv2) and the next are counted, and the figure is
the largest departure from 32 (or 64). The divided edges are first moved
together to midway between tank edges, so a chain delay close to whole tank
periods cannot flip a count. The converter's duty at
1.15 GHz is read inside the chain in the 4.6 GHz run, loaded by the first TSPC
stage. Supply current is averaged over whole fdiv2 periods. It is the chain's
own, because the bias cell and the next stages draw from the second supply.

The ``tspc`` bench clocks one tspc_div2, loaded by a second one, from a 30 ps
edge through 100 ohm. It checks the division at 1.3 GHz, reads q during the
reset, and steps the clock through 2, 3, 4, 5, 6, 7 and 8 GHz until the stage
fails. The highest passing step is printed as tspc_fmax_ghz. The stage takes
no bias current, so this bench has no bias cell. Inside the chain it is
driven by the biased converter in the ``divider`` bench.

Note that a noiseless simulation leaves a balanced CML latch balanced, so the
benches start one latch node of each cml_div2 off centre with .ic. A deck that
starts the chain without a locked operating point must do the same.

4.2 Results
-----------

The results below are on the schematic, from
``signoff sim signoff/kisora.toml divider --corner CORNER`` and
``signoff sim signoff/kisora.toml tspc --corner CORNER`` at each corner.

cml_div2 and cml2cmos were later redrawn with wires in signal-flow order. Their
new netlists were compared with those from before the redrawing by netgen LVS
and device by device, and they hold the same devices, sizes and connections.
The divider bench was then run at tt on the redrawn cells (``signoff sim
signoff/kisora.toml divider --corner tt`` at commit 217967f, 2026-12-23), and
every figure it prints equals that of the CI run of commit 7b1a4fe to its last
digit.

==============================  =======  =======  =======  ===============
Figure                          tt       slow     fast     Project row
==============================  =======  =======  =======  ===============
div_error, 3.5/4.0/4.6 GHz      0/0/0    0/0/0    0/0/0    max 0
div2_error, 3.5/4.0/4.6 GHz     0/0/0    0/0/0    0/0/0    max 0
c2c_duty_pct                    50.29    49.54    50.80    45 to 55
idd_ma, 4.0 GHz                 3.344    3.303    3.503
power_mw, 4.0 GHz               6.02     5.65     6.62     max 6.8 at tt
cin_ff, one side, 4.0 GHz       26.6     27.8     25.7
rin_kohm, one side              24.8     23.2     23.0
port_vpk, 4.6 GHz               0.783    0.782    0.784
tspc_error_1p3                  0        0        0        max 0
tspc_reset_q_v                  0.0008   0.0009   0.0009   max 0.1
tspc_fmax_ghz                   6        5        7
==============================  =======  =======  =======  ===============

port_vpk is the differential peak reached at the divider's inputs. The supply
current moves by less than 1 % between 3.5 and 4.6 GHz. Against ideal 50 uA
sources the power moves from 6.04, 5.53 and 6.48 mW to the figures above,
because the constant-gm outputs give 49.7, 51.3 and 51.1 uA at tt, slow and
fast. The divider bench takes 254, 295 and 295 CPU seconds at tt, slow and
fast, and the tspc bench about 5 seconds. About half of the divider bench's
time is spent in the band counter that loads fdiv2.

4.3 Tank loading
----------------

Each tank node sees 26-28 fF in parallel with 23-25 kohm over the corners,
taken from the fundamental of the input current at 4.0 GHz while the chain
divides. Across the tank at tt this is about 13 fF in parallel with 49 kohm.

4.4 Power
---------

The split below comes from a separate run at tt and 4.0 GHz with one supply for
each stage. That run is not kept as a bench, and its total agrees with the
bench's 3.36 mA.

===================  ==========  ==========
Stage                Current     Power
===================  ==========  ==========
First cml_div2       1.54 mA     2.77 mW
Second cml_div2      1.52 mA     2.74 mW
cml2cmos             0.23 mA     0.41 mW
Four tspc_div2       0.07 mA     0.13 mW
===================  ==========  ==========

The two CML stages take 5.5 mW of their 6.3 mW budget.

4.5 Crossings and margins
-------------------------

``python3 -m kisora.benches.divider_crossings`` runs the divider bench and the
1.3 GHz TSPC check at the corner crossings, and the chain at the slow corner
with a smaller swing and at higher frequencies. The bias cell and the next
stages are those of the divider bench, so the constant-gm outputs run at
about 33 uA at ss and -40 C and 79 uA at ff and 125 C. The script writes the
kit's ngspice settings (its spinit) as .spiceinit in every run folder,
because without them some pfd devices fail the BSIM4 parameter check at ff
and -40 C. It was run once outside CI (about 25 CPU minutes), with the
results below.

=============================================  ===========  =========  ========  ==========
Case                                           Count error  Duty (%)   TSPC      Power (mW)
=============================================  ===========  =========  ========  ==========
ss, 1.71 V, -40 C, res/cap high                0            49.94      0         3.83
ff, 1.71 V, 125 C, res/cap low                 0            48.99      0         8.41
ss, 1.71 V, 125 C, res/cap low                 0            47.97      0         7.88
ff, 1.89 V, -40 C, res/cap high                0            52.76      0         4.39
slow, 0.15 V a side, 3.5 and 4.6 GHz           0            49.41
slow, 0.4 V a side, 6.0 and 8.0 GHz            0
=============================================  ===========  =========  ========  ==========

``make crossings`` now runs the divider and tspc benches at the same four
cases, with the corner header that signoff writes, and gave the same count
errors, duty and power (Kisora corner crossings, section 4). The script
takes its cases and header from that runner and is kept for the margins.

The count error is the largest over fdiv and fdiv2 and over the frequencies
of the case, and the power is taken at 4.0 GHz. The chain therefore divides
with 2.7 times less swing than the tank's least amplitude and up to at least
8 GHz on the schematic, and it still divides with its CML tails at two thirds
of their typical current. This margin is kept because an extracted divider
runs at 0.45 to 0.8 of its schematic speed. The power at ff and 125 C exceeds
the typical budget because the constant-gm current rises by 60 %.

5 Open items
============

No layout is drawn, so every figure is from the schematic with the estimated
wire loads (cw_*) named above. The tank stand-in sits at vdd/2 at every corner,
because the VCO's common mode per corner is not yet measured. The AC coupling
makes the chain insensitive to it to first order.
