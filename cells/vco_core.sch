v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_core.sch  Complementary LC core with tail DAC
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 60 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 120 0 0 {name=p3 lab=tail0}
C {ipin.sym} -600 180 0 0 {name=p4 lab=tail1}
C {ipin.sym} -600 240 0 0 {name=p5 lab=tail2}
C {ipin.sym} -600 300 0 0 {name=p6 lab=tail3}
C {iopin.sym} -600 360 0 0 {name=p7 lab=itail}
C {iopin.sym} -600 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1 L=0.15 W=140 nf=28 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {LVT for tail headroom, width from the sweep} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MN2 L=0.15 W=140 nf=28 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 580 300 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 620 330 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l8 lab=vss}
T {LVT for tail headroom, width from the sweep} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP1 L=0.15 W=364 nf=73 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l10 lab=tankn}
C {lab_pin.sym} 1220 330 0 0 {name=l11 lab=tankp}
C {lab_pin.sym} 1220 300 0 0 {name=l12 lab=vdd}
T {2.6x the NMOS width, from the sweep} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP2 L=0.15 W=364 nf=73 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l14 lab=tankp}
C {lab_pin.sym} 1820 330 0 0 {name=l15 lab=tankn}
C {lab_pin.sym} 1820 300 0 0 {name=l16 lab=vdd}
T {2.6x the NMOS width, from the sweep} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MD L=0.25 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=itail}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=itail}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {reference diode, 50 uA} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MT L=0.25 W=120 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 580 700 0 0 {name=l22 lab=itail}
C {lab_pin.sym} 620 730 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l24 lab=vss}
T {3 always-on units keep the core alive at code 0} 640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MT0 L=0.25 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1180 700 0 0 {name=l26 lab=gate0}
C {lab_pin.sym} 1220 730 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l28 lab=vss}
T {1 unit(s) of 8x the diode, 0.4 mA each} 1240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MT1 L=0.25 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1780 700 0 0 {name=l30 lab=gate1}
C {lab_pin.sym} 1820 730 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l32 lab=vss}
T {2 unit(s) of 8x the diode, 0.4 mA each} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MT2 L=0.25 W=160 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 2380 700 0 0 {name=l34 lab=gate2}
C {lab_pin.sym} 2420 730 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l36 lab=vss}
T {4 unit(s) of 8x the diode, 0.4 mA each} 2440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 700 0 0 {name=MT3 L=0.25 W=320 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 2980 700 0 0 {name=l38 lab=gate3}
C {lab_pin.sym} 3020 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l40 lab=vss}
T {8 unit(s) of 8x the diode, 0.4 mA each} 3040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MG0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l41 lab=gate0}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=tail0}
C {lab_pin.sym} 20 1130 0 0 {name=l43 lab=itail}
C {lab_pin.sym} 20 1100 0 0 {name=l44 lab=vss}
T {pass to the mirror gate} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MZ0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l45 lab=gate0}
C {lab_pin.sym} 580 1100 0 0 {name=l46 lab=tailb0}
C {lab_pin.sym} 620 1130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l48 lab=vss}
T {holds the unit off} 640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l49 lab=gate1}
C {lab_pin.sym} 1180 1100 0 0 {name=l50 lab=tail1}
C {lab_pin.sym} 1220 1130 0 0 {name=l51 lab=itail}
C {lab_pin.sym} 1220 1100 0 0 {name=l52 lab=vss}
T {pass to the mirror gate} 1240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MZ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l53 lab=gate1}
C {lab_pin.sym} 1780 1100 0 0 {name=l54 lab=tailb1}
C {lab_pin.sym} 1820 1130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l56 lab=vss}
T {holds the unit off} 1840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l57 lab=gate2}
C {lab_pin.sym} 2380 1100 0 0 {name=l58 lab=tail2}
C {lab_pin.sym} 2420 1130 0 0 {name=l59 lab=itail}
C {lab_pin.sym} 2420 1100 0 0 {name=l60 lab=vss}
T {pass to the mirror gate} 2440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=MZ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l61 lab=gate2}
C {lab_pin.sym} 2980 1100 0 0 {name=l62 lab=tailb2}
C {lab_pin.sym} 3020 1130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3020 1100 0 0 {name=l64 lab=vss}
T {holds the unit off} 3040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 0 {name=l65 lab=gate3}
C {lab_pin.sym} 3580 1100 0 0 {name=l66 lab=tail3}
C {lab_pin.sym} 3620 1130 0 0 {name=l67 lab=itail}
C {lab_pin.sym} 3620 1100 0 0 {name=l68 lab=vss}
T {pass to the mirror gate} 3640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1100 0 0 {name=MZ3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1070 0 0 {name=l69 lab=gate3}
C {lab_pin.sym} 4180 1100 0 0 {name=l70 lab=tailb3}
C {lab_pin.sym} 4220 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 4220 1100 0 0 {name=l72 lab=vss}
T {holds the unit off} 4240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MI0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l73 lab=tailb0}
C {lab_pin.sym} -20 1500 0 0 {name=l74 lab=tail0}
C {lab_pin.sym} 20 1530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l76 lab=vss}
T {minimum inverter} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MI0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l78 lab=tail0}
C {lab_pin.sym} 620 1530 0 0 {name=l79 lab=tailb0}
C {lab_pin.sym} 620 1500 0 0 {name=l80 lab=vdd}
T {minimum inverter} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l81 lab=tailb1}
C {lab_pin.sym} 1180 1500 0 0 {name=l82 lab=tail1}
C {lab_pin.sym} 1220 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l84 lab=vss}
T {minimum inverter} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l86 lab=tail1}
C {lab_pin.sym} 1820 1530 0 0 {name=l87 lab=tailb1}
C {lab_pin.sym} 1820 1500 0 0 {name=l88 lab=vdd}
T {minimum inverter} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l89 lab=tailb2}
C {lab_pin.sym} 2380 1500 0 0 {name=l90 lab=tail2}
C {lab_pin.sym} 2420 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 1500 0 0 {name=l92 lab=vss}
T {minimum inverter} 2440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 1500 0 0 {name=l94 lab=tail2}
C {lab_pin.sym} 3020 1530 0 0 {name=l95 lab=tailb2}
C {lab_pin.sym} 3020 1500 0 0 {name=l96 lab=vdd}
T {minimum inverter} 3040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1500 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l97 lab=tailb3}
C {lab_pin.sym} 3580 1500 0 0 {name=l98 lab=tail3}
C {lab_pin.sym} 3620 1530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3620 1500 0 0 {name=l100 lab=vss}
T {minimum inverter} 3640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1500 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 4180 1500 0 0 {name=l102 lab=tail3}
C {lab_pin.sym} 4220 1530 0 0 {name=l103 lab=tailb3}
C {lab_pin.sym} 4220 1500 0 0 {name=l104 lab=vdd}
T {minimum inverter} 4240 1430 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=cw_tankp m=1 value=20f}
C {lab_pin.sym} 0 1870 0 0 {name=l105 lab=tankp}
C {lab_pin.sym} 0 1930 0 0 {name=l106 lab=vss}
T {core to coil route} 40 1830 0 0 0.2 0.2 {}
C {capa.sym} 600 1900 0 0 {name=cw_tankn m=1 value=20f}
C {lab_pin.sym} 600 1870 0 0 {name=l107 lab=tankn}
C {lab_pin.sym} 600 1930 0 0 {name=l108 lab=vss}
T {core to coil route} 640 1830 0 0 0.2 0.2 {}
C {capa.sym} 1200 1900 0 0 {name=cw_tail m=1 value=10f}
C {lab_pin.sym} 1200 1870 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 1200 1930 0 0 {name=l110 lab=vss}
T {common source rail} 1240 1830 0 0 0.2 0.2 {}
