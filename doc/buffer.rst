.. ----------------------------------------------------------------------------
.. buffer.rst  Output buffer datasheet
.. ----------------------------------------------------------------------------

======================
Kisora output buffer
======================

1 Design
========

The output buffer (``cml_buf``) takes the tank and drives clk_outp and
clk_outn, which are loaded by 250 fF between the pins. It is two CML stages.
The inputs are AC-coupled through 0.2 pF MIM capacitors, because the tank's
common mode moves with corner, and the gates are biased at 0.66 vdd through
20 kohm res_high_po. The first stage (8 um LVT pair, 0.91 mA, about 1.1 kohm
loads) drives the second (32 um LVT pair, 4.0 mA, about 215 ohm loads). The
LVT pairs need less gate drive, which leaves the tails out of triode at ss and
-40 C, and the second stage's loads are 20 um wide for the current they carry.

The output node is the slow one. Its load and the 250 fF pin load put its pole
near 1.7 GHz, so at 4.05 GHz the output slews and its swing follows the second
tail current more than the load resistance. The first stage gives 1.47 to
1.76 Vppd on ap and an at every corner and crossing, which switches the second
pair fully.

Both tails are mirrored in 2/1 um units from ib_clk, 13.4 uA that the bias
cell mirrors from its pump leg (``doc/bias.rst``). That current is a bandgap
voltage over res_high_po, so it follows 1/R in the same way as the buffer's
loads and does not carry the mobility term of the constant-gm outputs. With the
constant-gm output the buffer's current fell by a third at ss and -40 C. The
tail current is now lowest at slow, where the resistors are highest, and that
corner sets the least swing.

The schematic ``cells/cml_buf.sch`` is the design source, drawn with wires in
signal-flow order and with the reason for each size beside the device.

2 Ports
=======

The ports are listed below in subcircuit order.

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
inp, inn    in         Tank, AC-coupled inside the cell
outp, outn  out        clk_outp and clk_outn, 250 fF between them
ibias       in         13.4 uA from the bias cell (ib_clk) into the diode
vdd, vss    supply
==========  =========  ==================================================

3 Device sizes
==============

The main devices are listed below (L = 0.15 um unless given, res_high_po W
and L in um).

==============  ==============================  ==========================================
Device          Size                            Reason
==============  ==============================  ==========================================
CAP, CAN        MIM 10 x 10 um (0.2 pF)         AC coupling from the tank
RGP, RGN        res_high_po 0.69 x 42           Gate bias, high-pass near 40 MHz
RBT, RBB        res_high_po 0.69 x 127.5 and    vb = 0.66 vdd, about 10 uA
                0.69 x 247.5
CVB             MIM 20 x 20 um                  Holds vb against the gate kickback
MB0             nfet_01v8 2/1 um                Receiving diode, one tail unit
MT1, MT2        nfet_01v8 2/1 um, mult 72, 310  Tails, ratio exact in whole units
M1P, M1N        nfet_01v8_lvt 8 um              First pair, tail headroom at ss, -40 C
R1P, R1N        res_high_po 3 x 9               First loads, 1.45 Vppd or more on ap, an
M2P, M2N        nfet_01v8_lvt 32 um             Second pair, steers the whole tail
R2P, R2N        res_high_po 20 x 12             Output loads
cw_ap, cw_an    5 fF                            First to second stage route
cw_outp, outn   20 fF                           Route to the output pins
==============  ==============================  ==========================================

The receiving diode's gate area (2 um2) is that of the 4/0.5 um diode it
replaces, so its mismatch into the tails is about the same.

4 Verification
==============

4.1 Bench
---------

The ``cmlbuf`` bench drives the inputs with a 4.05 GHz differential sine of
1.1 V peak (the tank's least amplitude allowed by the vco_amplitude row),
centred on 1.0 V, through 50 ohm per side, with 250 fF between outp and
outn. The bias cell runs at the bench's corner on a supply of its own, and
its ib_clk output feeds ibias through an ammeter. Each of the other six
outputs goes into a 5/1 um diode NMOS. The transient runs 8 ns with 50 steps
a cycle, and the last 3 ns are measured. The figures are listed below.

==============  ==========================================================
Figure          Definition
==============  ==========================================================
swing_vppd      Least peak-to-peak value of outp - outn over the whole
                cycles of the window, a cycle running between rising zero
                crossings
power_mw        Mean current of the buffer's own supply times vdd, so the
                bias cell and the 13.4 uA reference are left out
reference_ua    Mean current from ib_clk into ibias
==============  ==========================================================

The same bench runs at the four corner crossings with
``make crossings BLOCKS=cmlbuf``, outside sign-off (``doc/crossings.rst``).

4.2 Results
-----------

The figures below were printed by ``signoff sim signoff/kisora.toml cmlbuf
--corner CORNER`` at commit 4702fd2 on 2026-12-23. The bench takes about
1 CPU second at each corner.

==============  ========  ========  ========  ==================
Figure          tt        slow      fast      Row
==============  ========  ========  ========  ==================
swing_vppd      0.836     0.664     0.996     >= 0.6
power_mw        9.26      7.18      11.77     <= 10 at tt
reference_ua    13.41     11.21     15.96
==============  ========  ========  ========  ==================

Both rows are met. The previous revision, fed from the constant-gm output,
gave 0.820, 0.765 and 0.853 Vppd at 9.51 mW. The same command was repeated
at tt at commit 0040512, after the bias cell's unused constant-gm output
(ib_buf) was removed, and printed 0.836 Vppd, 9.26 mW and 13.41 uA. The
slow and fast corners were not repeated.

The rows run no mismatch samples, so the bench's deck was also run from a
scratch script with the kit's mismatch models and seeds 1 to 10 at commit
4702fd2. The swing at slow spread from 0.654 to 0.697 Vppd and the power at tt
from 9.11 to 9.80 mW, most of it from the receiving diode. The tail counts
were chosen from these runs, since 75 and 324 units gave up to 10.21 mW at tt.

4.3 Crossings
-------------

The crossings were first run at commit 4702fd2 on 2026-12-23 with a
crossing mode of the bench that ``make crossings`` has since replaced. The
results are listed below. ``make crossings BENCHES=cmlbuf,bias,cpump`` on
the final cells (2026-12-23, ``doc/crossings.rst``) gave the same swings to
three digits.

===================================================  ==========  ========  ============
Case                                                 swing_vppd  power_mw  reference_ua
===================================================  ==========  ========  ============
ss, -40 C, 1.71 V, res and cap high (slow_cold)      0.771       7.89      12.06
ff, 125 C, 1.71 V, res and cap low (fast_hot_low)    0.845       9.45      14.68
ss, 125 C, 1.71 V, res and cap low (slow_passive)    0.818       9.32      14.88
ff, -40 C, 1.89 V, res and cap high (fast_passive)   0.796       8.96      11.99
===================================================  ==========  ========  ============

The swing holds 0.6 Vppd in every case, with the least margin at the slow
corner (0.664 Vppd). The same deck, run from a scratch script on the netlists
of commit 7b1a4fe before this change, gave 0.568 Vppd at ss and -40 C and
0.592 Vppd at ff and -40 C with res and cap high, where the constant-gm output
falls to about 33 uA.

4.4 Stage bandwidth and input load
----------------------------------

An AC run of the buffer with the bias cell at tt, made outside the benches,
gives the small-signal figures listed below.

==========================================  ================  ================
Quantity                                    Commit 7b1a4fe    Commit 4702fd2
==========================================  ================  ================
First stage, ap - an over the input         1.98, 4.6 GHz     2.41, 3.6 GHz
Second stage, outp - outn over ap - an      2.08, 1.7 GHz     2.29, 1.7 GHz
Input, each tank node, differential drive   13.1 fF, 90 uS    12.5 fF, 94 uS
==========================================  ================  ================

The first stage is slower than before because its loads are 20 % larger. A
larger drive on the second pair raised the swing at slow more than a faster
first stage did in scratch runs of earlier sizings. In the same runs,
cross-coupled MIM neutralising capacitors of 2 and 3 um on the second pair
lowered the swing at every corner by 0.02 to 0.07 Vppd, because the MIM's own
capacitance lands on the output node, so none is used. The buffer's input
load on the tank moved by less than 1 fF. The startup bench at slow, which
carries the buffer on the tank, gave a loop gain of 4.903 at commit 7a1ec88
against 4.906 in the CI run of commit d45ca9c. The model and loop benches were
run at tt only (``signoff sim signoff/kisora.toml model --corner tt`` and
``loop --corner tt`` at commit 47cb876), and every row they print at tt was met
(phase margin 57.87 degrees, model agreement 6.44 %). In that loop run the
buffer drew 5.04 mA in lock against 5.28 mA in the CI run of commit d45ca9c,
and the whole IP 31.79 mW against 32.29 mW. The vco bench was not rerun.

5 Open items
============

The cmlbuf rows run no mismatch samples, and the mismatch runs above were
made outside the benches. No
layout is drawn, so every figure is from the schematic with the estimated wire
loads above.
