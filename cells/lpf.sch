v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf.sch  Second-order passive loop filter
------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
T {Zero resistor} -600 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R1 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=vss}
T {3.82 kohm at tt, one body of the R1 unit
that bias repeats for ib_cp, so Icp x R1 tracks.
Three quarters of the first 5.10 kohm, so the pump
current rises by 4/3 and C1 can double for the same crossover.} -160 140 0 0 0.2 0.2 {}
T {Shunt capacitor} -600 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 400 0 0 {name=C2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l4 lab=vctrl}
C {lab_pin.sym} -200 430 0 0 {name=l5 lab=vss}
T {About 0.3 pF. It slows the step of vctrl at the start of a long pump pulse,
so the pump loses less charge to its own switch nodes and to its compliance.
The VCO's control input, 2.6-3.3 pF behind about 0.5 kohm, is still most of C2.
It takes the least margin at slow from 56.8 to 55.4 degrees, so it cannot grow.} -160 440 0 0 0.2 0.2 {}
T {Integrating capacitor} 200 -100 0 0 0.5 0.5 {}
T {C1 = 56 units of 1.770 pF, 99.1 pF at tt. A unit is 29.6 um square
because the kit's MIM generator stops at 30 um a side.
C1 / C2 near 33 with the VCO's load raises the peak of the phase,
and R1 C1 = 379 ns puts the zero at 420 kHz.} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l10 lab=zero}
C {lab_pin.sym} 200 130 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 100 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l12 lab=zero}
C {lab_pin.sym} 360 130 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 100 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l14 lab=zero}
C {lab_pin.sym} 520 130 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l16 lab=zero}
C {lab_pin.sym} 680 130 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l18 lab=zero}
C {lab_pin.sym} 840 130 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l20 lab=zero}
C {lab_pin.sym} 1000 130 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 100 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l22 lab=zero}
C {lab_pin.sym} 1160 130 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 100 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l24 lab=zero}
C {lab_pin.sym} 1320 130 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 100 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l26 lab=zero}
C {lab_pin.sym} 1480 130 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 100 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 0 {name=l28 lab=zero}
C {lab_pin.sym} 1640 130 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l30 lab=zero}
C {lab_pin.sym} 1800 130 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 100 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 70 0 0 {name=l32 lab=zero}
C {lab_pin.sym} 1960 130 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 100 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l34 lab=zero}
C {lab_pin.sym} 2120 130 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l36 lab=zero}
C {lab_pin.sym} 200 330 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 300 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 270 0 0 {name=l38 lab=zero}
C {lab_pin.sym} 360 330 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l40 lab=zero}
C {lab_pin.sym} 520 330 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 300 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l42 lab=zero}
C {lab_pin.sym} 680 330 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l44 lab=zero}
C {lab_pin.sym} 840 330 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l46 lab=zero}
C {lab_pin.sym} 1000 330 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 300 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l48 lab=zero}
C {lab_pin.sym} 1160 330 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 300 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l50 lab=zero}
C {lab_pin.sym} 1320 330 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 300 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l52 lab=zero}
C {lab_pin.sym} 1480 330 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 300 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 0 {name=l54 lab=zero}
C {lab_pin.sym} 1640 330 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l56 lab=zero}
C {lab_pin.sym} 1800 330 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 300 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 270 0 0 {name=l58 lab=zero}
C {lab_pin.sym} 1960 330 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 300 0 0 {name=C1_26 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l60 lab=zero}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C1_27 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l62 lab=zero}
C {lab_pin.sym} 200 530 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 500 0 0 {name=C1_28 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l64 lab=zero}
C {lab_pin.sym} 360 530 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 0 0 {name=C1_29 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l66 lab=zero}
C {lab_pin.sym} 520 530 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 500 0 0 {name=C1_30 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l68 lab=zero}
C {lab_pin.sym} 680 530 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 500 0 0 {name=C1_31 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l70 lab=zero}
C {lab_pin.sym} 840 530 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C1_32 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l72 lab=zero}
C {lab_pin.sym} 1000 530 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 500 0 0 {name=C1_33 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=l74 lab=zero}
C {lab_pin.sym} 1160 530 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 500 0 0 {name=C1_34 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l76 lab=zero}
C {lab_pin.sym} 1320 530 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 500 0 0 {name=C1_35 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 470 0 0 {name=l78 lab=zero}
C {lab_pin.sym} 1480 530 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 500 0 0 {name=C1_36 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 470 0 0 {name=l80 lab=zero}
C {lab_pin.sym} 1640 530 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1_37 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l82 lab=zero}
C {lab_pin.sym} 1800 530 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 500 0 0 {name=C1_38 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 470 0 0 {name=l84 lab=zero}
C {lab_pin.sym} 1960 530 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 500 0 0 {name=C1_39 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l86 lab=zero}
C {lab_pin.sym} 2120 530 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C1_40 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l88 lab=zero}
C {lab_pin.sym} 200 730 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 700 0 0 {name=C1_41 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 670 0 0 {name=l90 lab=zero}
C {lab_pin.sym} 360 730 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=C1_42 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l92 lab=zero}
C {lab_pin.sym} 520 730 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 700 0 0 {name=C1_43 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 670 0 0 {name=l94 lab=zero}
C {lab_pin.sym} 680 730 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 700 0 0 {name=C1_44 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l96 lab=zero}
C {lab_pin.sym} 840 730 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C1_45 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l98 lab=zero}
C {lab_pin.sym} 1000 730 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 700 0 0 {name=C1_46 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=l100 lab=zero}
C {lab_pin.sym} 1160 730 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 700 0 0 {name=C1_47 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l102 lab=zero}
C {lab_pin.sym} 1320 730 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 700 0 0 {name=C1_48 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 670 0 0 {name=l104 lab=zero}
C {lab_pin.sym} 1480 730 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 700 0 0 {name=C1_49 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 670 0 0 {name=l106 lab=zero}
C {lab_pin.sym} 1640 730 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=C1_50 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l108 lab=zero}
C {lab_pin.sym} 1800 730 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 700 0 0 {name=C1_51 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 670 0 0 {name=l110 lab=zero}
C {lab_pin.sym} 1960 730 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 700 0 0 {name=C1_52 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l112 lab=zero}
C {lab_pin.sym} 2120 730 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C1_53 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l114 lab=zero}
C {lab_pin.sym} 200 930 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 900 0 0 {name=C1_54 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 870 0 0 {name=l116 lab=zero}
C {lab_pin.sym} 360 930 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=C1_55 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l118 lab=zero}
C {lab_pin.sym} 520 930 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 900 0 0 {name=C1_56 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=l120 lab=zero}
C {lab_pin.sym} 680 930 0 0 {name=l121 lab=vss}
