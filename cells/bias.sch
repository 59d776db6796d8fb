v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  Constant-gm core, tail and pump references
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib_div1}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_div2}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_c2c}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_buf}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_pk}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_tail}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_cp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {core diode, L = 2 for matching} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {4 x MN1, K = 4} 560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RS W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
T {sets the core current, 10 uA at tt} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core mirror, W/L 8/2 keeps the overdrive low} 1560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 30 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core diode} 2060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 2020 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RSU W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
T {1.5 uA pull-up; a weak PMOS here let the core rest at 1 uA at ss and -40 C} 2560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 2500 30 0 0 {name=l21 lab=su}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, clears su below the working nb at ss and -40 C} 60 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=su}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls pb down; a kick from pb into nb clamped the two and stalled the core} 560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 480 400 0 0 {name=l28 lab=su}
C {lab_pin.sym} 520 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MO_div1 L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit, 50 uA} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 430 0 0 {name=l31 lab=ib_div1}
C {lab_pin.sym} 980 400 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MO_div2 L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit, 50 uA} 1560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 430 0 0 {name=l35 lab=ib_div2}
C {lab_pin.sym} 1480 400 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1520 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MO_c2c L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit, 50 uA} 2060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 430 0 0 {name=l39 lab=ib_c2c}
C {lab_pin.sym} 1980 400 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MO_buf L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit, 50 uA} 2560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 430 0 0 {name=l43 lab=ib_buf}
C {lab_pin.sym} 2480 400 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 2520 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MO_pk L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit, 50 uA} 60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=ib_pk}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=RA W=0.69 L=1596 model=res_high_po spiceprefix=X mult=1}
T {divider top} 560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 500 830 0 0 {name=l52 lab=vref}
C {lab_pin.sym} 480 800 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=RB W=0.69 L=848 model=res_high_po spiceprefix=X mult=1}
T {divider bottom, vref = 0.347 vdd, 1.5 uA} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 770 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 1000 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier tail, 2.5 uA} 1560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 830 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 1480 800 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1520 770 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MI1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair, regular PMOS runs out of headroom at ss and -40 C} 2060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 830 0 0 {name=l61 lab=oa}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=vr}
C {lab_pin.sym} 2020 770 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 2020 800 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 800 0 0 {name=MI2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair} 2560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 830 0 0 {name=l65 lab=og}
C {lab_pin.sym} 2480 800 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 2520 770 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 2520 800 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l69 lab=oa}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=oa}
C {lab_pin.sym} 20 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load} 560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 0 {name=l73 lab=og}
C {lab_pin.sym} 480 1200 0 0 {name=l74 lab=oa}
C {lab_pin.sym} 520 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPP L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass device, 12.5 uA at a Vsd close to the output's} 1060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1230 0 0 {name=l77 lab=vr}
C {lab_pin.sym} 980 1200 0 0 {name=l78 lab=og}
C {lab_pin.sym} 1020 1170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RVR1 W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
T {38.6 kohm, vref over 77 kohm sets 8 uA at tt} 1560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 0 {name=l81 lab=vr}
C {lab_pin.sym} 1500 1230 0 0 {name=l82 lab=vmid}
C {lab_pin.sym} 1480 1200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RVR2 W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
T {second half of the tail leg resistor} 2060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l84 lab=vmid}
C {lab_pin.sym} 2000 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {dominant pole of the tail leg} 2560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1170 0 0 {name=l87 lab=og}
C {lab_pin.sym} 2500 1230 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MO_tail L=2 W=10 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 x pass device, 16 uA, the V/R share of ib_tail} 60 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 0 {name=l89 lab=ib_tail}
C {lab_pin.sym} -20 1600 0 0 {name=l90 lab=og}
C {lab_pin.sym} 20 1570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MGA L=4 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {branch A, 6.7 uA, L = 4 halves the mirror error of 10/2} 560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1630 0 0 {name=l93 lab=ea}
C {lab_pin.sym} 480 1600 0 0 {name=l94 lab=bg}
C {lab_pin.sym} 520 1570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MGB L=4 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {branch B, 6.7 uA, unit of MO_cp} 1060 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1630 0 0 {name=l97 lab=eb}
C {lab_pin.sym} 980 1600 0 0 {name=l98 lab=bg}
C {lab_pin.sym} 1020 1570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 1500 1600 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 1560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1570 0 0 {name=l101 lab=ea}
C {lab_pin.sym} 1480 1600 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1520 1630 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2000 1600 0 0 {name=QB model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
T {8 x QA, dVBE = Vt ln 8} 2060 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l104 lab=qe}
C {lab_pin.sym} 1980 1600 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2020 1630 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1600 0 0 {name=RP1 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {PTAT share, dVBE / RP, RP = five lpf R1 units} 2560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1570 0 0 {name=l107 lab=eb}
C {lab_pin.sym} 2500 1630 0 0 {name=l108 lab=rp1}
C {lab_pin.sym} 2480 1600 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RCA W=1.41 L=906.4 model=res_high_po spiceprefix=X mult=1}
T {CTAT share, R1 width. 10 % above RCB so that ea > eb
while the pnps are off, leaving the working point as the only balance.} 60 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1970 0 0 {name=l110 lab=ea}
C {lab_pin.sym} 0 2030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2000 0 0 {name=RCB W=1.41 L=824 model=res_high_po spiceprefix=X mult=1}
T {CTAT share, R1 width, set with RP for the flattest Icp x R1.
RCA, RCB and RP all at 0.75 of the 5.10 kohm build, so the ratios hold.} 560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1970 0 0 {name=l113 lab=eb}
C {lab_pin.sym} 500 2030 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 480 2000 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MGT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier tail, 2.5 uA} 1060 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2030 0 0 {name=l116 lab=gtail}
C {lab_pin.sym} 980 2000 0 0 {name=l117 lab=pb}
C {lab_pin.sym} 1020 1970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=MGI1 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT, VBE plus a regular Vsg exceeds 1.71 V at -40 C.
20/8 because each mV of offset moves Icp by 0.8 %.} 1560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2030 0 0 {name=l120 lab=goa}
C {lab_pin.sym} 1480 2000 0 0 {name=l121 lab=eb}
C {lab_pin.sym} 1520 1970 0 0 {name=l122 lab=gtail}
C {lab_pin.sym} 1520 2000 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=MGI2 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair, 20/8} 2060 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2030 0 0 {name=l124 lab=bg}
C {lab_pin.sym} 1980 2000 0 0 {name=l125 lab=ea}
C {lab_pin.sym} 2020 1970 0 0 {name=l126 lab=gtail}
C {lab_pin.sym} 2020 2000 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2000 0 0 {name=MGL1 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load, 8/8 so its mismatch stays under the pair's} 2560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 1970 0 0 {name=l128 lab=goa}
C {lab_pin.sym} 2480 2000 0 0 {name=l129 lab=goa}
C {lab_pin.sym} 2520 2030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2520 2000 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MGL2 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load, 8/8} 60 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l132 lab=bg}
C {lab_pin.sym} -20 2400 0 0 {name=l133 lab=goa}
C {lab_pin.sym} 20 2430 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2400 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {dominant pole of the pump leg} 560 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2370 0 0 {name=l136 lab=bg}
C {lab_pin.sym} 500 2430 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MO_cp L=4 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
T {10 x MGB, 67 uA} 1060 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2430 0 0 {name=l138 lab=ib_cp}
C {lab_pin.sym} 980 2400 0 0 {name=l139 lab=bg}
C {lab_pin.sym} 1020 2370 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1020 2400 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MGU1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, two L = 10 halves as in the core} 1560 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2430 0 0 {name=l142 lab=gm1}
C {lab_pin.sym} 1480 2400 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 2370 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MGU2 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second half of the pull-up} 2060 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2430 0 0 {name=l146 lab=gsu}
C {lab_pin.sym} 1980 2400 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 2370 0 0 {name=l148 lab=gm1}
C {lab_pin.sym} 2020 2400 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2400 0 0 {name=MGN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, on at the 0.5 V VBE of 125 C} 2560 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 2370 0 0 {name=l150 lab=gsu}
C {lab_pin.sym} 2480 2400 0 0 {name=l151 lab=ea}
C {lab_pin.sym} 2520 2430 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2520 2400 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MGK L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {kick, weak so the amplifier overrides it} 60 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 0 {name=l154 lab=bg}
C {lab_pin.sym} -20 2800 0 0 {name=l155 lab=gsu}
C {lab_pin.sym} 20 2830 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l157 lab=vss}
C {capa.sym} 500 2800 0 0 {name=cw_ib_div1 m=1 value=20f}
T {route to the receiving cell} 560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2770 0 0 {name=l158 lab=ib_div1}
C {lab_pin.sym} 500 2830 0 0 {name=l159 lab=vss}
C {capa.sym} 1000 2800 0 0 {name=cw_ib_div2 m=1 value=20f}
T {route to the receiving cell} 1060 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2770 0 0 {name=l160 lab=ib_div2}
C {lab_pin.sym} 1000 2830 0 0 {name=l161 lab=vss}
C {capa.sym} 1500 2800 0 0 {name=cw_ib_c2c m=1 value=20f}
T {route to the receiving cell} 1560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2770 0 0 {name=l162 lab=ib_c2c}
C {lab_pin.sym} 1500 2830 0 0 {name=l163 lab=vss}
C {capa.sym} 2000 2800 0 0 {name=cw_ib_buf m=1 value=20f}
T {route to the receiving cell} 2060 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2770 0 0 {name=l164 lab=ib_buf}
C {lab_pin.sym} 2000 2830 0 0 {name=l165 lab=vss}
C {capa.sym} 2500 2800 0 0 {name=cw_ib_pk m=1 value=20f}
T {route to the receiving cell} 2560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 2770 0 0 {name=l166 lab=ib_pk}
C {lab_pin.sym} 2500 2830 0 0 {name=l167 lab=vss}
C {capa.sym} 0 3200 0 0 {name=cw_ib_tail m=1 value=20f}
T {route to the receiving cell} 60 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3170 0 0 {name=l168 lab=ib_tail}
C {lab_pin.sym} 0 3230 0 0 {name=l169 lab=vss}
C {capa.sym} 500 3200 0 0 {name=cw_ib_cp m=1 value=20f}
T {route to the receiving cell} 560 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 3170 0 0 {name=l170 lab=ib_cp}
C {lab_pin.sym} 500 3230 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=RP2 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 60 3640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3570 0 0 {name=l172 lab=rp1}
C {lab_pin.sym} 0 3630 0 0 {name=l173 lab=rp2}
C {lab_pin.sym} -20 3600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 3600 0 0 {name=RP3 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 560 3640 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 3570 0 0 {name=l175 lab=rp2}
C {lab_pin.sym} 500 3630 0 0 {name=l176 lab=rp3}
C {lab_pin.sym} 480 3600 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 3600 0 0 {name=RP4 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 1060 3640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 3570 0 0 {name=l178 lab=rp3}
C {lab_pin.sym} 1000 3630 0 0 {name=l179 lab=rp4}
C {lab_pin.sym} 980 3600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 3600 0 0 {name=RP5 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 1560 3640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 3570 0 0 {name=l181 lab=rp4}
C {lab_pin.sym} 1500 3630 0 0 {name=l182 lab=qe}
C {lab_pin.sym} 1480 3600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3600 0 0 {name=MO_tailg L=2 W=7 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 x 7/2 on the core mirror, 35 uA of ib_tail. V/R alone fell 21 % at slow, where the tank needs about its tt current} 2060 3640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3630 0 0 {name=l184 lab=ib_tail}
C {lab_pin.sym} 1980 3600 0 0 {name=l185 lab=pb}
C {lab_pin.sym} 2020 3570 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 2020 3600 0 0 {name=l187 lab=vdd}
