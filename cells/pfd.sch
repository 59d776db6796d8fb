v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch  Tri-state PFD with reset delay and slip flop
------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=div}
C {opin.sym} -600 -320 0 0 {name=p3 lab=up}
C {opin.sym} -600 -280 0 0 {name=p4 lab=upb}
C {opin.sym} -600 -240 0 0 {name=p5 lab=dn}
C {opin.sym} -600 -200 0 0 {name=p6 lab=dnb}
C {opin.sym} -600 -160 0 0 {name=p7 lab=slip}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {Reference flop} -600 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MA1_ref L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l1 lab=arm_ref}
C {lab_pin.sym} -180 130 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=rst}
C {lab_pin.sym} -180 100 0 0 {name=l4 lab=vss}
T {reset pull-down, single device} -160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MA2_ref L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=arm_ref}
C {lab_pin.sym} 220 130 0 0 {name=l6 lab=sa_ref}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
T {two-high stack, doubled width} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MA3_ref L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=sa_ref}
C {lab_pin.sym} 620 130 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=armb_ref}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {stack, matches MA2} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MA4_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 130 0 0 {name=l14 lab=pa_ref}
C {lab_pin.sym} 980 100 0 0 {name=l15 lab=rst}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=vdd}
T {series with the pair below} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MA5_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l17 lab=pa_ref}
C {lab_pin.sym} 1420 130 0 0 {name=l18 lab=arm_ref}
C {lab_pin.sym} 1380 100 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {two-high stack, 2x NMOS width} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MA6_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l21 lab=pa_ref}
C {lab_pin.sym} 1820 130 0 0 {name=l22 lab=arm_ref}
C {lab_pin.sym} 1780 100 0 0 {name=l23 lab=armb_ref}
C {lab_pin.sym} 1820 100 0 0 {name=l24 lab=vdd}
T {as MA5} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MB1_ref L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l25 lab=armb_ref}
C {lab_pin.sym} 2220 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l27 lab=arm_ref}
C {lab_pin.sym} 2220 100 0 0 {name=l28 lab=vss}
T {keeper inverter, minimum} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MB2_ref L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2620 130 0 0 {name=l30 lab=armb_ref}
C {lab_pin.sym} 2580 100 0 0 {name=l31 lab=arm_ref}
C {lab_pin.sym} 2620 100 0 0 {name=l32 lab=vdd}
T {twice the NMOS width} 2640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MS1_ref L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l33 lab=setb_ref}
C {lab_pin.sym} -180 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l35 lab=q_ref}
C {lab_pin.sym} -180 400 0 0 {name=l36 lab=vss}
T {holds the set state} -160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MS2_ref L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=setb_ref}
C {lab_pin.sym} 220 430 0 0 {name=l38 lab=ss_ref}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vss}
T {clock-to-output path, wider for speed} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MS3_ref L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=ss_ref}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=arm_ref}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vss}
T {stack, matches MS2} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MS4_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l46 lab=ps_ref}
C {lab_pin.sym} 980 400 0 0 {name=l47 lab=q_ref}
C {lab_pin.sym} 1020 400 0 0 {name=l48 lab=vdd}
T {two-high stack, 2x width} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MS5_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l49 lab=ps_ref}
C {lab_pin.sym} 1420 430 0 0 {name=l50 lab=setb_ref}
C {lab_pin.sym} 1380 400 0 0 {name=l51 lab=ref}
C {lab_pin.sym} 1420 400 0 0 {name=l52 lab=vdd}
T {as MS4} 1440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MS6_ref L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l53 lab=ps_ref}
C {lab_pin.sym} 1820 430 0 0 {name=l54 lab=setb_ref}
C {lab_pin.sym} 1780 400 0 0 {name=l55 lab=arm_ref}
C {lab_pin.sym} 1820 400 0 0 {name=l56 lab=vdd}
T {as MS4} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MQ1_ref L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l57 lab=q_ref}
C {lab_pin.sym} 2220 430 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 2220 400 0 0 {name=l60 lab=vss}
T {reset to output, fast fall} 2240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MQ2_ref L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l61 lab=q_ref}
C {lab_pin.sym} 2620 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=l63 lab=setb_ref}
C {lab_pin.sym} 2620 400 0 0 {name=l64 lab=vss}
T {minimum, only holds q low} 2640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=MQ3_ref L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -180 730 0 0 {name=l66 lab=pq_ref}
C {lab_pin.sym} -220 700 0 0 {name=l67 lab=rst}
C {lab_pin.sym} -180 700 0 0 {name=l68 lab=vdd}
T {two-high stack} -160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MQ4_ref L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l69 lab=pq_ref}
C {lab_pin.sym} 220 730 0 0 {name=l70 lab=q_ref}
C {lab_pin.sym} 180 700 0 0 {name=l71 lab=setb_ref}
C {lab_pin.sym} 220 700 0 0 {name=l72 lab=vdd}
T {stack with MQ3} 240 740 0 0 0.2 0.2 {}
T {Divider flop} -600 1100 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=MA1_div L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1170 0 0 {name=l73 lab=arm_div}
C {lab_pin.sym} -180 1230 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -220 1200 0 0 {name=l75 lab=rst}
C {lab_pin.sym} -180 1200 0 0 {name=l76 lab=vss}
T {reset pull-down, single device} -160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MA2_div L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l77 lab=arm_div}
C {lab_pin.sym} 220 1230 0 0 {name=l78 lab=sa_div}
C {lab_pin.sym} 180 1200 0 0 {name=l79 lab=div}
C {lab_pin.sym} 220 1200 0 0 {name=l80 lab=vss}
T {two-high stack, doubled width} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MA3_div L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=sa_div}
C {lab_pin.sym} 620 1230 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l83 lab=armb_div}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=vss}
T {stack, matches MA2} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MA4_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l86 lab=pa_div}
C {lab_pin.sym} 980 1200 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 1020 1200 0 0 {name=l88 lab=vdd}
T {series with the pair below} 1040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MA5_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l89 lab=pa_div}
C {lab_pin.sym} 1420 1230 0 0 {name=l90 lab=arm_div}
C {lab_pin.sym} 1380 1200 0 0 {name=l91 lab=div}
C {lab_pin.sym} 1420 1200 0 0 {name=l92 lab=vdd}
T {two-high stack, 2x NMOS width} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MA6_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l93 lab=pa_div}
C {lab_pin.sym} 1820 1230 0 0 {name=l94 lab=arm_div}
C {lab_pin.sym} 1780 1200 0 0 {name=l95 lab=armb_div}
C {lab_pin.sym} 1820 1200 0 0 {name=l96 lab=vdd}
T {as MA5} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MB1_div L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l97 lab=armb_div}
C {lab_pin.sym} 2220 1230 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2180 1200 0 0 {name=l99 lab=arm_div}
C {lab_pin.sym} 2220 1200 0 0 {name=l100 lab=vss}
T {keeper inverter, minimum} 2240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=MB2_div L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2620 1230 0 0 {name=l102 lab=armb_div}
C {lab_pin.sym} 2580 1200 0 0 {name=l103 lab=arm_div}
C {lab_pin.sym} 2620 1200 0 0 {name=l104 lab=vdd}
T {twice the NMOS width} 2640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1500 0 0 {name=MS1_div L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1470 0 0 {name=l105 lab=setb_div}
C {lab_pin.sym} -180 1530 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -220 1500 0 0 {name=l107 lab=q_div}
C {lab_pin.sym} -180 1500 0 0 {name=l108 lab=vss}
T {holds the set state} -160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MS2_div L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l109 lab=setb_div}
C {lab_pin.sym} 220 1530 0 0 {name=l110 lab=ss_div}
C {lab_pin.sym} 180 1500 0 0 {name=l111 lab=div}
C {lab_pin.sym} 220 1500 0 0 {name=l112 lab=vss}
T {clock-to-output path, wider for speed} 240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MS3_div L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l113 lab=ss_div}
C {lab_pin.sym} 620 1530 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 580 1500 0 0 {name=l115 lab=arm_div}
C {lab_pin.sym} 620 1500 0 0 {name=l116 lab=vss}
T {stack, matches MS2} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MS4_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 1530 0 0 {name=l118 lab=ps_div}
C {lab_pin.sym} 980 1500 0 0 {name=l119 lab=q_div}
C {lab_pin.sym} 1020 1500 0 0 {name=l120 lab=vdd}
T {two-high stack, 2x width} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MS5_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l121 lab=ps_div}
C {lab_pin.sym} 1420 1530 0 0 {name=l122 lab=setb_div}
C {lab_pin.sym} 1380 1500 0 0 {name=l123 lab=div}
C {lab_pin.sym} 1420 1500 0 0 {name=l124 lab=vdd}
T {as MS4} 1440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MS6_div L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l125 lab=ps_div}
C {lab_pin.sym} 1820 1530 0 0 {name=l126 lab=setb_div}
C {lab_pin.sym} 1780 1500 0 0 {name=l127 lab=arm_div}
C {lab_pin.sym} 1820 1500 0 0 {name=l128 lab=vdd}
T {as MS4} 1840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MQ1_div L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l129 lab=q_div}
C {lab_pin.sym} 2220 1530 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2180 1500 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 2220 1500 0 0 {name=l132 lab=vss}
T {reset to output, fast fall} 2240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=MQ2_div L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l133 lab=q_div}
C {lab_pin.sym} 2620 1530 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2580 1500 0 0 {name=l135 lab=setb_div}
C {lab_pin.sym} 2620 1500 0 0 {name=l136 lab=vss}
T {minimum, only holds q low} 2640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1800 0 0 {name=MQ3_div L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -180 1830 0 0 {name=l138 lab=pq_div}
C {lab_pin.sym} -220 1800 0 0 {name=l139 lab=rst}
C {lab_pin.sym} -180 1800 0 0 {name=l140 lab=vdd}
T {two-high stack} -160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MQ4_div L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l141 lab=pq_div}
C {lab_pin.sym} 220 1830 0 0 {name=l142 lab=q_div}
C {lab_pin.sym} 180 1800 0 0 {name=l143 lab=setb_div}
C {lab_pin.sym} 220 1800 0 0 {name=l144 lab=vdd}
T {stack with MQ3} 240 1840 0 0 0.2 0.2 {}
T {Reset AND and delay} -600 2200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 2300 0 0 {name=MR1 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2270 0 0 {name=l145 lab=both_b}
C {lab_pin.sym} -180 2330 0 0 {name=l146 lab=sr}
C {lab_pin.sym} -220 2300 0 0 {name=l147 lab=q_ref}
C {lab_pin.sym} -180 2300 0 0 {name=l148 lab=vss}
T {NAND of both flops, wide and 0.2 um long for a low corner spread} -160 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MR2 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l149 lab=sr}
C {lab_pin.sym} 220 2330 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 180 2300 0 0 {name=l151 lab=q_div}
C {lab_pin.sym} 220 2300 0 0 {name=l152 lab=vss}
T {stack, matches MR1} 240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2300 0 0 {name=MR3 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 620 2330 0 0 {name=l154 lab=both_b}
C {lab_pin.sym} 580 2300 0 0 {name=l155 lab=q_ref}
C {lab_pin.sym} 620 2300 0 0 {name=l156 lab=vdd}
T {half the stacked NMOS width} 640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2300 0 0 {name=MR4 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1020 2330 0 0 {name=l158 lab=both_b}
C {lab_pin.sym} 980 2300 0 0 {name=l159 lab=q_div}
C {lab_pin.sym} 1020 2300 0 0 {name=l160 lab=vdd}
T {as MR3} 1040 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2300 0 0 {name=MD1 L=0.205 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l161 lab=delay1}
C {lab_pin.sym} 1420 2330 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1380 2300 0 0 {name=l163 lab=both_b}
C {lab_pin.sym} 1420 2300 0 0 {name=l164 lab=vss}
T {length sets the reset pulse, 4 um wide for the least corner spread} 1440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2300 0 0 {name=MD2 L=0.205 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1820 2330 0 0 {name=l166 lab=delay1}
C {lab_pin.sym} 1780 2300 0 0 {name=l167 lab=both_b}
C {lab_pin.sym} 1820 2300 0 0 {name=l168 lab=vdd}
T {equal to the NMOS, PMOS-limited edge spreads least} 1840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2300 0 0 {name=MD3 L=0.205 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l169 lab=delay2}
C {lab_pin.sym} 2220 2330 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2180 2300 0 0 {name=l171 lab=delay1}
C {lab_pin.sym} 2220 2300 0 0 {name=l172 lab=vss}
T {as the first delay stage} 2240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2300 0 0 {name=MD4 L=0.205 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2270 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2620 2330 0 0 {name=l174 lab=delay2}
C {lab_pin.sym} 2580 2300 0 0 {name=l175 lab=delay1}
C {lab_pin.sym} 2620 2300 0 0 {name=l176 lab=vdd}
T {equal to the NMOS, PMOS-limited edge spreads least} 2640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 2600 0 0 {name=MR5 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2570 0 0 {name=l177 lab=rst}
C {lab_pin.sym} -180 2630 0 0 {name=l178 lab=vss}
C {lab_pin.sym} -220 2600 0 0 {name=l179 lab=delay2}
C {lab_pin.sym} -180 2600 0 0 {name=l180 lab=vss}
T {reset driver, six gates and the wire} -160 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=MR6 L=0.2 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 220 2630 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 180 2600 0 0 {name=l183 lab=delay2}
C {lab_pin.sym} 220 2600 0 0 {name=l184 lab=vdd}
T {rising edge starts the reset} 240 2640 0 0 0.2 0.2 {}
C {capa.sym} 600 2600 0 0 {name=cw_rst m=1 value=3f}
C {lab_pin.sym} 600 2570 0 0 {name=l185 lab=rst}
C {lab_pin.sym} 600 2630 0 0 {name=l186 lab=vss}
T {reset net spans both flops} 640 2640 0 0 0.2 0.2 {}
T {Output drivers} -600 3000 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 3100 0 0 {name=MO1_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3070 0 0 {name=l187 lab=qb_ref}
C {lab_pin.sym} -180 3130 0 0 {name=l188 lab=vss}
C {lab_pin.sym} -220 3100 0 0 {name=l189 lab=q_ref}
C {lab_pin.sym} -180 3100 0 0 {name=l190 lab=vss}
T {twice the first build, still a light load on the flop node} -160 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3100 0 0 {name=MO2_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3070 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 220 3130 0 0 {name=l192 lab=qb_ref}
C {lab_pin.sym} 180 3100 0 0 {name=l193 lab=q_ref}
C {lab_pin.sym} 220 3100 0 0 {name=l194 lab=vdd}
T {twice the NMOS width} 240 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3100 0 0 {name=MO3_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l195 lab=qp_ref}
C {lab_pin.sym} 620 3130 0 0 {name=l196 lab=qb_ref}
C {lab_pin.sym} 580 3100 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 620 3100 0 0 {name=l198 lab=vss}
T {pass gate held on, matches one inverter delay} 640 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3100 0 0 {name=MO4_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 0 {name=l199 lab=qb_ref}
C {lab_pin.sym} 1020 3130 0 0 {name=l200 lab=qp_ref}
C {lab_pin.sym} 980 3100 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1020 3100 0 0 {name=l202 lab=vdd}
T {twice the NMOS width} 1040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3100 0 0 {name=MO5_ref L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 0 {name=l203 lab=up}
C {lab_pin.sym} 1420 3130 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1380 3100 0 0 {name=l205 lab=qp_ref}
C {lab_pin.sym} 1420 3100 0 0 {name=l206 lab=vss}
T {drives 64 um of steering gate in the pump, three times the first build's driver} 1440 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3100 0 0 {name=MO6_ref L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1820 3130 0 0 {name=l208 lab=up}
C {lab_pin.sym} 1780 3100 0 0 {name=l209 lab=qp_ref}
C {lab_pin.sym} 1820 3100 0 0 {name=l210 lab=vdd}
T {twice the NMOS width} 1840 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3100 0 0 {name=MO7_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3070 0 0 {name=l211 lab=qc_ref}
C {lab_pin.sym} 2220 3130 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 2180 3100 0 0 {name=l213 lab=qb_ref}
C {lab_pin.sym} 2220 3100 0 0 {name=l214 lab=vss}
T {complement path, one more inversion} 2240 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3100 0 0 {name=MO8_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 3070 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2620 3130 0 0 {name=l216 lab=qc_ref}
C {lab_pin.sym} 2580 3100 0 0 {name=l217 lab=qb_ref}
C {lab_pin.sym} 2620 3100 0 0 {name=l218 lab=vdd}
T {twice the NMOS width} 2640 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 3400 0 0 {name=MO9_ref L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3370 0 0 {name=l219 lab=upb}
C {lab_pin.sym} -180 3430 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -220 3400 0 0 {name=l221 lab=qc_ref}
C {lab_pin.sym} -180 3400 0 0 {name=l222 lab=vss}
T {same size as the true driver} -160 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=MO10_ref L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 220 3430 0 0 {name=l224 lab=upb}
C {lab_pin.sym} 180 3400 0 0 {name=l225 lab=qc_ref}
C {lab_pin.sym} 220 3400 0 0 {name=l226 lab=vdd}
T {twice the NMOS width} 240 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3400 0 0 {name=MO1_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l227 lab=qb_div}
C {lab_pin.sym} 620 3430 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 580 3400 0 0 {name=l229 lab=q_div}
C {lab_pin.sym} 620 3400 0 0 {name=l230 lab=vss}
T {twice the first build, still a light load on the flop node} 640 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MO2_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1020 3430 0 0 {name=l232 lab=qb_div}
C {lab_pin.sym} 980 3400 0 0 {name=l233 lab=q_div}
C {lab_pin.sym} 1020 3400 0 0 {name=l234 lab=vdd}
T {twice the NMOS width} 1040 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3400 0 0 {name=MO3_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3370 0 0 {name=l235 lab=qp_div}
C {lab_pin.sym} 1420 3430 0 0 {name=l236 lab=qb_div}
C {lab_pin.sym} 1380 3400 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1420 3400 0 0 {name=l238 lab=vss}
T {pass gate held on, matches one inverter delay} 1440 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3400 0 0 {name=MO4_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 0 {name=l239 lab=qb_div}
C {lab_pin.sym} 1820 3430 0 0 {name=l240 lab=qp_div}
C {lab_pin.sym} 1780 3400 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1820 3400 0 0 {name=l242 lab=vdd}
T {twice the NMOS width} 1840 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3400 0 0 {name=MO5_div L=0.15 W=6.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3370 0 0 {name=l243 lab=dn}
C {lab_pin.sym} 2220 3430 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 2180 3400 0 0 {name=l245 lab=qp_div}
C {lab_pin.sym} 2220 3400 0 0 {name=l246 lab=vss}
T {as the up driver, 6.6 um so that the dn reset width matches up's at fast} 2240 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3400 0 0 {name=MO6_div L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 3370 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2620 3430 0 0 {name=l248 lab=dn}
C {lab_pin.sym} 2580 3400 0 0 {name=l249 lab=qp_div}
C {lab_pin.sym} 2620 3400 0 0 {name=l250 lab=vdd}
T {twice the NMOS width} 2640 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 3700 0 0 {name=MO7_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3670 0 0 {name=l251 lab=qc_div}
C {lab_pin.sym} -180 3730 0 0 {name=l252 lab=vss}
C {lab_pin.sym} -220 3700 0 0 {name=l253 lab=qb_div}
C {lab_pin.sym} -180 3700 0 0 {name=l254 lab=vss}
T {complement path, one more inversion} -160 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3700 0 0 {name=MO8_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 220 3730 0 0 {name=l256 lab=qc_div}
C {lab_pin.sym} 180 3700 0 0 {name=l257 lab=qb_div}
C {lab_pin.sym} 220 3700 0 0 {name=l258 lab=vdd}
T {twice the NMOS width} 240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3700 0 0 {name=MO9_div L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3670 0 0 {name=l259 lab=dnb}
C {lab_pin.sym} 620 3730 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 580 3700 0 0 {name=l261 lab=qc_div}
C {lab_pin.sym} 620 3700 0 0 {name=l262 lab=vss}
T {same size as the true driver} 640 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3700 0 0 {name=MO10_div L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3670 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1020 3730 0 0 {name=l264 lab=dnb}
C {lab_pin.sym} 980 3700 0 0 {name=l265 lab=qc_div}
C {lab_pin.sym} 1020 3700 0 0 {name=l266 lab=vdd}
T {twice the NMOS width} 1040 3740 0 0 0.2 0.2 {}
C {capa.sym} 1400 3700 0 0 {name=cw_up m=1 value=5f}
C {lab_pin.sym} 1400 3670 0 0 {name=l267 lab=up}
C {lab_pin.sym} 1400 3730 0 0 {name=l268 lab=vss}
T {route to the pump, about 50 um} 1440 3740 0 0 0.2 0.2 {}
C {capa.sym} 1800 3700 0 0 {name=cw_upb m=1 value=5f}
C {lab_pin.sym} 1800 3670 0 0 {name=l269 lab=upb}
C {lab_pin.sym} 1800 3730 0 0 {name=l270 lab=vss}
T {as cw_up} 1840 3740 0 0 0.2 0.2 {}
C {capa.sym} 2200 3700 0 0 {name=cw_dn m=1 value=5f}
C {lab_pin.sym} 2200 3670 0 0 {name=l271 lab=dn}
C {lab_pin.sym} 2200 3730 0 0 {name=l272 lab=vss}
T {as cw_up} 2240 3740 0 0 0.2 0.2 {}
C {capa.sym} 2600 3700 0 0 {name=cw_dnb m=1 value=5f}
C {lab_pin.sym} 2600 3670 0 0 {name=l273 lab=dnb}
C {lab_pin.sym} 2600 3730 0 0 {name=l274 lab=vss}
T {as cw_up} 2640 3740 0 0 0.2 0.2 {}
T {Slip flop} -600 4100 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 4200 0 0 {name=ML1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 4170 0 0 {name=l275 lab=idle}
C {lab_pin.sym} -180 4230 0 0 {name=l276 lab=vss}
C {lab_pin.sym} -220 4200 0 0 {name=l277 lab=q_ref}
C {lab_pin.sym} -180 4200 0 0 {name=l278 lab=vss}
T {idle = neither output high} -160 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4200 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4170 0 0 {name=l279 lab=idle}
C {lab_pin.sym} 220 4230 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 180 4200 0 0 {name=l281 lab=q_div}
C {lab_pin.sym} 220 4200 0 0 {name=l282 lab=vss}
T {minimum, slip is not timing critical} 240 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4200 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 620 4230 0 0 {name=l284 lab=sl}
C {lab_pin.sym} 580 4200 0 0 {name=l285 lab=q_ref}
C {lab_pin.sym} 620 4200 0 0 {name=l286 lab=vdd}
T {two-high stack} 640 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4200 0 0 {name=ML4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4170 0 0 {name=l287 lab=sl}
C {lab_pin.sym} 1020 4230 0 0 {name=l288 lab=idle}
C {lab_pin.sym} 980 4200 0 0 {name=l289 lab=q_div}
C {lab_pin.sym} 1020 4200 0 0 {name=l290 lab=vdd}
T {as ML3} 1040 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4200 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4170 0 0 {name=l291 lab=refb}
C {lab_pin.sym} 1420 4230 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 1380 4200 0 0 {name=l293 lab=ref}
C {lab_pin.sym} 1420 4200 0 0 {name=l294 lab=vss}
T {local clock for the slip flop} 1440 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4200 0 0 {name=ML6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1820 4230 0 0 {name=l296 lab=refb}
C {lab_pin.sym} 1780 4200 0 0 {name=l297 lab=ref}
C {lab_pin.sym} 1820 4200 0 0 {name=l298 lab=vdd}
T {twice the NMOS width} 1840 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4200 0 0 {name=ML7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4170 0 0 {name=l299 lab=master}
C {lab_pin.sym} 2220 4230 0 0 {name=l300 lab=idle}
C {lab_pin.sym} 2180 4200 0 0 {name=l301 lab=ref}
C {lab_pin.sym} 2220 4200 0 0 {name=l302 lab=vss}
T {master pass gate} 2240 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 4200 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 4170 0 0 {name=l303 lab=idle}
C {lab_pin.sym} 2620 4230 0 0 {name=l304 lab=master}
C {lab_pin.sym} 2580 4200 0 0 {name=l305 lab=refb}
C {lab_pin.sym} 2620 4200 0 0 {name=l306 lab=vdd}
T {minimum pass gate} 2640 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 4500 0 0 {name=ML9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 4470 0 0 {name=l307 lab=masterb}
C {lab_pin.sym} -180 4530 0 0 {name=l308 lab=vss}
C {lab_pin.sym} -220 4500 0 0 {name=l309 lab=master}
C {lab_pin.sym} -180 4500 0 0 {name=l310 lab=vss}
T {minimum} -160 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4500 0 0 {name=ML10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4470 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 220 4530 0 0 {name=l312 lab=masterb}
C {lab_pin.sym} 180 4500 0 0 {name=l313 lab=master}
C {lab_pin.sym} 220 4500 0 0 {name=l314 lab=vdd}
T {twice the NMOS width} 240 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4500 0 0 {name=ML11 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4470 0 0 {name=l315 lab=masterf}
C {lab_pin.sym} 620 4530 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 580 4500 0 0 {name=l317 lab=masterb}
C {lab_pin.sym} 620 4500 0 0 {name=l318 lab=vss}
T {weak feedback} 640 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4500 0 0 {name=ML12 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4470 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1020 4530 0 0 {name=l320 lab=masterf}
C {lab_pin.sym} 980 4500 0 0 {name=l321 lab=masterb}
C {lab_pin.sym} 1020 4500 0 0 {name=l322 lab=vdd}
T {weak feedback} 1040 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4500 0 0 {name=ML13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4470 0 0 {name=l323 lab=master}
C {lab_pin.sym} 1420 4530 0 0 {name=l324 lab=masterf}
C {lab_pin.sym} 1380 4500 0 0 {name=l325 lab=refb}
C {lab_pin.sym} 1420 4500 0 0 {name=l326 lab=vss}
T {feedback pass gate, minimum} 1440 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4500 0 0 {name=ML14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4470 0 0 {name=l327 lab=masterf}
C {lab_pin.sym} 1820 4530 0 0 {name=l328 lab=master}
C {lab_pin.sym} 1780 4500 0 0 {name=l329 lab=ref}
C {lab_pin.sym} 1820 4500 0 0 {name=l330 lab=vdd}
T {as ML13} 1840 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4500 0 0 {name=ML15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4470 0 0 {name=l331 lab=slave}
C {lab_pin.sym} 2220 4530 0 0 {name=l332 lab=masterb}
C {lab_pin.sym} 2180 4500 0 0 {name=l333 lab=refb}
C {lab_pin.sym} 2220 4500 0 0 {name=l334 lab=vss}
T {slave pass gate} 2240 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 4500 0 0 {name=ML16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 4470 0 0 {name=l335 lab=masterb}
C {lab_pin.sym} 2620 4530 0 0 {name=l336 lab=slave}
C {lab_pin.sym} 2580 4500 0 0 {name=l337 lab=ref}
C {lab_pin.sym} 2620 4500 0 0 {name=l338 lab=vdd}
T {minimum pass gate} 2640 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 4800 0 0 {name=ML17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 4770 0 0 {name=l339 lab=slaveb}
C {lab_pin.sym} -180 4830 0 0 {name=l340 lab=vss}
C {lab_pin.sym} -220 4800 0 0 {name=l341 lab=slave}
C {lab_pin.sym} -180 4800 0 0 {name=l342 lab=vss}
T {minimum} -160 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4800 0 0 {name=ML18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4770 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 220 4830 0 0 {name=l344 lab=slaveb}
C {lab_pin.sym} 180 4800 0 0 {name=l345 lab=slave}
C {lab_pin.sym} 220 4800 0 0 {name=l346 lab=vdd}
T {twice the NMOS width} 240 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4800 0 0 {name=ML19 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4770 0 0 {name=l347 lab=slavef}
C {lab_pin.sym} 620 4830 0 0 {name=l348 lab=vss}
C {lab_pin.sym} 580 4800 0 0 {name=l349 lab=slaveb}
C {lab_pin.sym} 620 4800 0 0 {name=l350 lab=vss}
T {weak feedback} 640 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4800 0 0 {name=ML20 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4770 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 1020 4830 0 0 {name=l352 lab=slavef}
C {lab_pin.sym} 980 4800 0 0 {name=l353 lab=slaveb}
C {lab_pin.sym} 1020 4800 0 0 {name=l354 lab=vdd}
T {weak feedback} 1040 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4800 0 0 {name=ML21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4770 0 0 {name=l355 lab=slave}
C {lab_pin.sym} 1420 4830 0 0 {name=l356 lab=slavef}
C {lab_pin.sym} 1380 4800 0 0 {name=l357 lab=ref}
C {lab_pin.sym} 1420 4800 0 0 {name=l358 lab=vss}
T {feedback pass gate, minimum} 1440 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4800 0 0 {name=ML22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4770 0 0 {name=l359 lab=slavef}
C {lab_pin.sym} 1820 4830 0 0 {name=l360 lab=slave}
C {lab_pin.sym} 1780 4800 0 0 {name=l361 lab=refb}
C {lab_pin.sym} 1820 4800 0 0 {name=l362 lab=vdd}
T {as ML21} 1840 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4800 0 0 {name=ML23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4770 0 0 {name=l363 lab=slip}
C {lab_pin.sym} 2220 4830 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 2180 4800 0 0 {name=l365 lab=slaveb}
C {lab_pin.sym} 2220 4800 0 0 {name=l366 lab=vss}
T {slip is high when up or dn was high at the falling edge of ref} 2240 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 4800 0 0 {name=ML24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 4770 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 2620 4830 0 0 {name=l368 lab=slip}
C {lab_pin.sym} 2580 4800 0 0 {name=l369 lab=slaveb}
C {lab_pin.sym} 2620 4800 0 0 {name=l370 lab=vdd}
T {twice the NMOS width} 2640 4840 0 0 0.2 0.2 {}
