* ----------------------------------------------------------------------------
* divider.spice  Feedback divider, VCO by 32 and by 64
* ----------------------------------------------------------------------------

.subckt divider tankp tankn rst fdiv fdiv2 ib_div1 ib_div2 ib_c2c vdd vss

* ---- CML stages --------------------------------------------------------------
* A noiseless deck can leave a cml_div2 balanced forever. Decks that start
* without a locked operating point set one latch node of each stage with .ic
* (for example v(x.xcml1.mp)=1.75 v(x.xcml1.mn)=1.45).
xcml1 tankp tankn div2p div2n ib_div1 vdd vss cml_div2
xcml2 div2p div2n div4p div4n ib_div2 vdd vss cml_div2
xc2c  div4p div4n div4 ib_c2c vdd vss cml2cmos

* ---- TSPC stages -------------------------------------------------------------
xt1   div4  rst div8  div8b  vdd vss tspc_div2
xt2   div8  rst div16 div16b vdd vss tspc_div2
xt3   div16 rst fdiv  div32b vdd vss tspc_div2
xt4   fdiv  rst fdiv2 div64b vdd vss tspc_div2

.ends divider
