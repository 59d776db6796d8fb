v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
peakdet.sch  Tank amplitude detector and comparator
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tankn}
C {opin.sym} -400 80 0 0 {name=p3 lab=amp_low}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {receiving diode, 50 uA} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSU L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/10 of MB0, 5 uA} 560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=u}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSUR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica sink, 5 uA} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=ur}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSP L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA for the PMOS sources} 1560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=pm}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPD L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS source diode} 2060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=pm}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pm}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPL L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {trough detector source, 5 uA} 2560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=l}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=pm}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPLR L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {replica source, 5 uA} 60 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=lr}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=pm}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MU1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate on the coupled node gp; wide enough to refill the hold near the crest; deep n-well, body at the source} 560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=u}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=u}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MU2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {deep n-well, body at the source} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=u}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=u}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF hold: settles in 4 ns from the kick, 5 mV droop a half cycle} 1560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 370 0 0 {name=l37 lab=u}
C {lab_pin.sym} 1500 430 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=ML1 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {own well at the source, no body effect} 2060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=l}
C {lab_pin.sym} 2020 400 0 0 {name=l42 lab=l}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=ML2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {own well at the source, no body effect} 2560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2480 400 0 0 {name=l44 lab=gn}
C {lab_pin.sym} 2520 370 0 0 {name=l45 lab=l}
C {lab_pin.sym} 2520 400 0 0 {name=l46 lab=l}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CL model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF hold, as CU} 60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l47 lab=l}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MUR L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {3/16 of MU1: its extra drop offsets the rectifier drop, less than at 1/8, so the trip share rises 1.3 % more from tt to slow and follows the voltage limit there} 560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l50 lab=g1}
C {lab_pin.sym} 520 830 0 0 {name=l51 lab=ur}
C {lab_pin.sym} 520 800 0 0 {name=l52 lab=ur}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MLR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/16 of ML1, as MUR} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l54 lab=g2}
C {lab_pin.sym} 1020 770 0 0 {name=l55 lab=lr}
C {lab_pin.sym} 1020 800 0 0 {name=l56 lab=lr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CUR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matches CU} 1560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 770 0 0 {name=l57 lab=ur}
C {lab_pin.sym} 1500 830 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CLR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matches CL} 2060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 770 0 0 {name=l59 lab=lr}
C {lab_pin.sym} 2000 830 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 800 0 0 {name=RT1 W=0.69 L=14.1 model=res_high_po spiceprefix=X mult=1}
T {with RT3, g1 - g2 = 0.935 vdd: trip at 85.6 % of the voltage-limited amplitude} 2560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2500 830 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 2480 800 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RT2A W=0.69 L=333 model=res_high_po spiceprefix=X mult=1}
T {upper half; the midpoint vc is the replica centre} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l64 lab=g1}
C {lab_pin.sym} 0 1230 0 0 {name=l65 lab=vc}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 1200 0 0 {name=RT3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
T {longer than RT1 for headroom on pair B} 560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1170 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 500 1230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CG1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filters the divider} 1060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1170 0 0 {name=l70 lab=g1}
C {lab_pin.sym} 1000 1230 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CG2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filters the divider} 1560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 0 {name=l72 lab=g2}
C {lab_pin.sym} 1500 1230 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair A} 2060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1980 1200 0 0 {name=l75 lab=u}
C {lab_pin.sym} 2020 1230 0 0 {name=l76 lab=ta}
C {lab_pin.sym} 2020 1200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair A} 2560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 1170 0 0 {name=l78 lab=y}
C {lab_pin.sym} 2480 1200 0 0 {name=l79 lab=ur}
C {lab_pin.sym} 2520 1230 0 0 {name=l80 lab=ta}
C {lab_pin.sym} 2520 1200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MTA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA tail, speed is not needed} 60 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l82 lab=ta}
C {lab_pin.sym} -20 1600 0 0 {name=l83 lab=ibias}
C {lab_pin.sym} 20 1630 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MB1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair B} 560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1570 0 0 {name=l86 lab=x}
C {lab_pin.sym} 480 1600 0 0 {name=l87 lab=lr}
C {lab_pin.sym} 520 1630 0 0 {name=l88 lab=tb}
C {lab_pin.sym} 520 1600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair B} 1060 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l90 lab=y}
C {lab_pin.sym} 980 1600 0 0 {name=l91 lab=l}
C {lab_pin.sym} 1020 1630 0 0 {name=l92 lab=tb}
C {lab_pin.sym} 1020 1600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MTB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA tail} 1560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1570 0 0 {name=l94 lab=tb}
C {lab_pin.sym} 1480 1600 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 1520 1630 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPX L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror load} 2060 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1630 0 0 {name=l98 lab=x}
C {lab_pin.sym} 1980 1600 0 0 {name=l99 lab=x}
C {lab_pin.sym} 2020 1570 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=MPY L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror load} 2560 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 1630 0 0 {name=l102 lab=y}
C {lab_pin.sym} 2480 1600 0 0 {name=l103 lab=x}
C {lab_pin.sym} 2520 1570 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2520 1600 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second stage} 60 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2030 0 0 {name=l106 lab=z}
C {lab_pin.sym} -20 2000 0 0 {name=l107 lab=y}
C {lab_pin.sym} 20 1970 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {second stage sink, 5 uA} 560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1970 0 0 {name=l110 lab=z}
C {lab_pin.sym} 480 2000 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 520 2030 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1060 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2030 0 0 {name=l114 lab=zb}
C {lab_pin.sym} 980 2000 0 0 {name=l115 lab=z}
C {lab_pin.sym} 1020 1970 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1970 0 0 {name=l118 lab=zb}
C {lab_pin.sym} 1480 2000 0 0 {name=l119 lab=z}
C {lab_pin.sym} 1520 2030 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MPI2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the route to the logic} 2060 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2030 0 0 {name=l122 lab=amp_low}
C {lab_pin.sym} 1980 2000 0 0 {name=l123 lab=zb}
C {lab_pin.sym} 2020 1970 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2000 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the route to the logic} 2560 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 1970 0 0 {name=l126 lab=amp_low}
C {lab_pin.sym} 2480 2000 0 0 {name=l127 lab=zb}
C {lab_pin.sym} 2520 2030 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2520 2000 0 0 {name=l129 lab=vss}
C {capa.sym} 0 2400 0 0 {name=cw_tankp m=1 value=5f}
T {tap from the tank} 60 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 0 {name=l130 lab=tankp}
C {lab_pin.sym} 0 2430 0 0 {name=l131 lab=vss}
C {capa.sym} 500 2400 0 0 {name=cw_tankn m=1 value=5f}
T {tap from the tank} 560 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2370 0 0 {name=l132 lab=tankn}
C {lab_pin.sym} 500 2430 0 0 {name=l133 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=cw_amp_low m=1 value=10f}
T {route to the logic} 1060 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2370 0 0 {name=l134 lab=amp_low}
C {lab_pin.sym} 1000 2430 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RT2B W=0.69 L=333 model=res_high_po spiceprefix=X mult=1}
T {lower half, matches RT2A} 60 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2770 0 0 {name=l136 lab=vc}
C {lab_pin.sym} 0 2830 0 0 {name=l137 lab=g2}
C {lab_pin.sym} -20 2800 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2800 0 0 {name=CCP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF: AC coupling, so the tank common mode leaves the trip alone; 3 % loss against the follower gates} 560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2770 0 0 {name=l139 lab=tankp}
C {lab_pin.sym} 500 2830 0 0 {name=l140 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2800 0 0 {name=CCN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {matches CCP} 1060 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2770 0 0 {name=l141 lab=tankn}
C {lab_pin.sym} 1000 2830 0 0 {name=l142 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1500 2800 0 0 {name=RBP W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {about 110 kohm: centres gp on vc, 9 uS on the tank, 60 ns with CCP} 1560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2770 0 0 {name=l143 lab=vc}
C {lab_pin.sym} 1500 2830 0 0 {name=l144 lab=gp}
C {lab_pin.sym} 1480 2800 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2800 0 0 {name=RBN W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {matches RBP} 2060 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2770 0 0 {name=l146 lab=vc}
C {lab_pin.sym} 2000 2830 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 1980 2800 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2800 0 0 {name=CVC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds the replica centre} 2560 2840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 2770 0 0 {name=l149 lab=vc}
C {lab_pin.sym} 2500 2830 0 0 {name=l150 lab=vss}
