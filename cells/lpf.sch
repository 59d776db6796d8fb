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
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R1 W=1.41 L=20.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=vss}
T {5.10 kohm at tt, one body of the R1 unit
that bias repeats for ib_cp, so Icp x R1 tracks} -160 140 0 0 0.2 0.2 {}
T {No drawn C2. The VCO's control input, 2.6-3.3 pF behind about 0.5 kohm,
is the loop's C2 and already gives C1 / C2 near 16 for 60 degrees.
Each drawn pF would cost about 1.5 degrees of margin.} -600 160 0 0 0.2 0.2 {}
T {Integrating capacitor} 200 -100 0 0 0.5 0.5 {}
T {C1 = 26 units of 1.770 pF, 46.0 pF at tt. A unit is 29.6 um square
because the kit's MIM generator stops at 30 um a side.
R1 C1 = 235 ns puts the zero at 680 kHz, a quarter of the crossover.} 200 -40 0 0 0.2 0.2 {}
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
