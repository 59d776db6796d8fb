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
common mode moves with corner, and the gates are biased at 0.6 vdd through
20 kohm res_high_po. The first stage (8 um pairs, 1.2 mA, about 920 ohm
loads) drives the second (28 um LVT pairs, 4.3 mA, about 215 ohm loads). LVT
in the second pair keeps its tail mirror out of triode at the slow corner,
and the second stage's loads are 20 um wide for the current they carry.

Both tails are mirrored from the 50 uA that the bias cell's constant-gm core
sends into ib_buf, so the buffer's current follows that output over corners
and crossings. The schematic ``cells/cml_buf.sch`` is the design source, with
the reason for each size beside the device.

2 Ports
=======

The ports are listed below in subcircuit order.

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
inp, inn    in         Tank, AC-coupled inside the cell
outp, outn  out        clk_outp and clk_outn, 250 fF between them
ibias       in         50 uA from the bias cell (ib_buf) into the diode
vdd, vss    supply
==========  =========  ==================================================

3 Device sizes
==============

The main devices are listed below (L = 0.15 um unless given, res_high_po W
and L in um).

==============  ==============================  ========================================
Device          Size                            Reason
==============  ==============================  ========================================
CAP, CAN        MIM 10 x 10 um (0.2 pF)         AC coupling from the tank
RGP, RGN        res_high_po 0.69 x 42           Gate bias, high-pass near 40 MHz
RBT, RBB        res_high_po 0.69 x 150, x 225   vb = 0.6 vdd, about 10 uA
CVB             MIM 20 x 20 um                  Holds vb against the gate kickback
MB0             nfet_01v8 4/0.5 um              Receiving diode, low tail saturation voltage
MT1, MT2        4/0.5 um, mult 24 and 86        Tails of 1.2 mA and 4.3 mA
M1P, M1N        nfet_01v8 8 um                  First pair, switches at the least tank swing
R1P, R1N        res_high_po 4 x 10              First loads, pole above 6 GHz
M2P, M2N        nfet_01v8_lvt 28 um             Second pair, tail headroom at slow
R2P, R2N        res_high_po 20 x 12             Output loads
cw_ap, cw_an    5 fF                            First to second stage route
cw_outp, outn   20 fF                           Route to the output pins
==============  ==============================  ========================================

The buffer's input is about 13 fF and 58 uS on each tank node at 4 GHz
(small-signal, tt).

4 Verification
==============

4.1 Bench
---------

The ``cmlbuf`` bench drives the inputs with a 4.05 GHz differential sine of
1.1 V peak (the tank's least amplitude allowed by the vco_amplitude row),
centred on 1.0 V, through 50 ohm per side, with 250 fF between outp and
outn. The bias cell runs at the bench's corner on a supply of its own, and
its ib_buf output feeds ibias. Each of the other six outputs goes into a
5/1 um diode NMOS. The transient runs 8 ns with 50 steps a cycle, and the
last 3 ns are measured.

* swing_vppd is the least peak-to-peak value of outp - outn over the whole
  cycles of the window, a cycle running between rising zero crossings.
* power_mw is the mean current of the buffer's own supply times vdd, so
  the bias cell and the 50 uA reference are left out.

4.2 Results
-----------

The figures below were printed by ``signoff sim signoff/kisora.toml cmlbuf
--corner CORNER``. The bench takes about 2 CPU seconds at each corner.

==============  ========  ========  ========  ==================
Figure          tt        slow      fast      Row
==============  ========  ========  ========  ==================
swing_vppd      0.820     0.765     0.853     >= 0.6
power_mw        9.51      8.65      10.56     <= 10 at tt
==============  ========  ========  ========  ==================

Both rows are met. With an ideal 50 uA reference in place of the bias cell
the swing was 0.823, 0.752 and 0.835 Vppd, because the constant-gm output
gives 49.7, 51.3 and 51.1 uA at tt, slow and fast.

5 Open items
============

The buffer's bias comes from the constant-gm leg, whose outputs move to about
33 uA at ss and -40 C and 79 uA at ff and 125 C, and the buffer's current and
swing follow them. The swing at these crossings has not been measured with the
bias cell. A bias from the V/R leg or a replica swing loop is not built yet.
No layout is drawn, so every figure is from
the schematic with the estimated wire loads above.
