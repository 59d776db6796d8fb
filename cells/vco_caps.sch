v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_caps.sch  Binary MIM bank and AC-coupled varactors
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 60 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 120 0 0 {name=p3 lab=band0}
C {ipin.sym} -600 180 0 0 {name=p4 lab=band1}
C {ipin.sym} -600 240 0 0 {name=p5 lab=band2}
C {ipin.sym} -600 300 0 0 {name=p6 lab=band3}
C {ipin.sym} -600 360 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -600 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CA0 model=cap_mim_m3_1 W=5.45 L=5.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=bankp0}
T {1 unit(s), step from the sweep} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CB0 model=cap_mim_m3_1 W=5.45 L=5.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l3 lab=tankn}
C {lab_pin.sym} 600 330 0 0 {name=l4 lab=bankn0}
T {1 unit(s), step from the sweep} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS0 L=0.15 W=19 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l5 lab=bankp0}
C {lab_pin.sym} 1180 300 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 1220 330 0 0 {name=l7 lab=bankn0}
C {lab_pin.sym} 1220 300 0 0 {name=l8 lab=vss}
T {differential switch, Q about 25 at 3.6 GHz} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=RA0 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=l9 lab=bankp0}
C {lab_pin.sym} 1800 330 0 0 {name=l10 lab=bandb0}
C {lab_pin.sym} 1780 300 0 0 {name=l11 lab=vss}
T {plate bias, far above 1/wC} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RB0 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l12 lab=bankn0}
C {lab_pin.sym} 2400 330 0 0 {name=l13 lab=bandb0}
C {lab_pin.sym} 2380 300 0 0 {name=l14 lab=vss}
T {plate bias, far above 1/wC} 2440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MI0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l15 lab=bandb0}
C {lab_pin.sym} 2980 300 0 0 {name=l16 lab=band0}
C {lab_pin.sym} 3020 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l18 lab=vss}
T {minimum inverter} 3040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MI0p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l20 lab=band0}
C {lab_pin.sym} 3620 330 0 0 {name=l21 lab=bandb0}
C {lab_pin.sym} 3620 300 0 0 {name=l22 lab=vdd}
T {minimum inverter} 3640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CA1 model=cap_mim_m3_1 W=5.45 L=5.45 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l23 lab=tankp}
C {lab_pin.sym} 0 730 0 0 {name=l24 lab=bankp1}
T {2 unit(s), step from the sweep} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CB1 model=cap_mim_m3_1 W=5.45 L=5.45 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l25 lab=tankn}
C {lab_pin.sym} 600 730 0 0 {name=l26 lab=bankn1}
T {2 unit(s), step from the sweep} 640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MS1 L=0.15 W=38 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l27 lab=bankp1}
C {lab_pin.sym} 1180 700 0 0 {name=l28 lab=band1}
C {lab_pin.sym} 1220 730 0 0 {name=l29 lab=bankn1}
C {lab_pin.sym} 1220 700 0 0 {name=l30 lab=vss}
T {differential switch, Q about 25 at 3.6 GHz} 1240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RA1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l31 lab=bankp1}
C {lab_pin.sym} 1800 730 0 0 {name=l32 lab=bandb1}
C {lab_pin.sym} 1780 700 0 0 {name=l33 lab=vss}
T {plate bias, far above 1/wC} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 700 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 670 0 0 {name=l34 lab=bankn1}
C {lab_pin.sym} 2400 730 0 0 {name=l35 lab=bandb1}
C {lab_pin.sym} 2380 700 0 0 {name=l36 lab=vss}
T {plate bias, far above 1/wC} 2440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l37 lab=bandb1}
C {lab_pin.sym} 2980 700 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 3020 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l40 lab=vss}
T {minimum inverter} 3040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 3580 700 0 0 {name=l42 lab=band1}
C {lab_pin.sym} 3620 730 0 0 {name=l43 lab=bandb1}
C {lab_pin.sym} 3620 700 0 0 {name=l44 lab=vdd}
T {minimum inverter} 3640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CA2 model=cap_mim_m3_1 W=5.45 L=5.45 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l45 lab=tankp}
C {lab_pin.sym} 0 1130 0 0 {name=l46 lab=bankp2}
T {4 unit(s), step from the sweep} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CB2 model=cap_mim_m3_1 W=5.45 L=5.45 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l47 lab=tankn}
C {lab_pin.sym} 600 1130 0 0 {name=l48 lab=bankn2}
T {4 unit(s), step from the sweep} 640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MS2 L=0.15 W=76 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l49 lab=bankp2}
C {lab_pin.sym} 1180 1100 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 1220 1130 0 0 {name=l51 lab=bankn2}
C {lab_pin.sym} 1220 1100 0 0 {name=l52 lab=vss}
T {differential switch, Q about 25 at 3.6 GHz} 1240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=RA2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l53 lab=bankp2}
C {lab_pin.sym} 1800 1130 0 0 {name=l54 lab=bandb2}
C {lab_pin.sym} 1780 1100 0 0 {name=l55 lab=vss}
T {plate bias, far above 1/wC} 1840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1100 0 0 {name=RB2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1070 0 0 {name=l56 lab=bankn2}
C {lab_pin.sym} 2400 1130 0 0 {name=l57 lab=bandb2}
C {lab_pin.sym} 2380 1100 0 0 {name=l58 lab=vss}
T {plate bias, far above 1/wC} 2440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l59 lab=bandb2}
C {lab_pin.sym} 2980 1100 0 0 {name=l60 lab=band2}
C {lab_pin.sym} 3020 1130 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3020 1100 0 0 {name=l62 lab=vss}
T {minimum inverter} 3040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3580 1100 0 0 {name=l64 lab=band2}
C {lab_pin.sym} 3620 1130 0 0 {name=l65 lab=bandb2}
C {lab_pin.sym} 3620 1100 0 0 {name=l66 lab=vdd}
T {minimum inverter} 3640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CA3 model=cap_mim_m3_1 W=5.45 L=5.45 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l67 lab=tankp}
C {lab_pin.sym} 0 1530 0 0 {name=l68 lab=bankp3}
T {8 unit(s), step from the sweep} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CB3 model=cap_mim_m3_1 W=5.45 L=5.45 MF=8 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l69 lab=tankn}
C {lab_pin.sym} 600 1530 0 0 {name=l70 lab=bankn3}
T {8 unit(s), step from the sweep} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MS3 L=0.15 W=152 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l71 lab=bankp3}
C {lab_pin.sym} 1180 1500 0 0 {name=l72 lab=band3}
C {lab_pin.sym} 1220 1530 0 0 {name=l73 lab=bankn3}
C {lab_pin.sym} 1220 1500 0 0 {name=l74 lab=vss}
T {differential switch, Q about 25 at 3.6 GHz} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=RA3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l75 lab=bankp3}
C {lab_pin.sym} 1800 1530 0 0 {name=l76 lab=bandb3}
C {lab_pin.sym} 1780 1500 0 0 {name=l77 lab=vss}
T {plate bias, far above 1/wC} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=RB3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l78 lab=bankn3}
C {lab_pin.sym} 2400 1530 0 0 {name=l79 lab=bandb3}
C {lab_pin.sym} 2380 1500 0 0 {name=l80 lab=vss}
T {plate bias, far above 1/wC} 2440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l81 lab=bandb3}
C {lab_pin.sym} 2980 1500 0 0 {name=l82 lab=band3}
C {lab_pin.sym} 3020 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3020 1500 0 0 {name=l84 lab=vss}
T {minimum inverter} 3040 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1500 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 3580 1500 0 0 {name=l86 lab=band3}
C {lab_pin.sym} 3620 1530 0 0 {name=l87 lab=bandb3}
C {lab_pin.sym} 3620 1500 0 0 {name=l88 lab=vdd}
T {minimum inverter} 3640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=CCA1 model=cap_mim_m3_1 W=23.1 L=23.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l89 lab=tankp}
C {lab_pin.sym} 0 1930 0 0 {name=l90 lab=gatea1}
T {coupling cap near 4x the slice maximum, for a wide gate swing} 40 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MVA1 L=0.5 W=72 nf=14 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 580 1900 0 0 {name=l92 lab=gatea1}
C {lab_pin.sym} 620 1930 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 1900 0 0 {name=l94 lab=vdd}
T {regular-threshold slice, C-V step near 0.85 V} 640 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1900 0 0 {name=RGA1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1870 0 0 {name=l95 lab=gatea1}
C {lab_pin.sym} 1200 1930 0 0 {name=l96 lab=vctrl}
C {lab_pin.sym} 1180 1900 0 0 {name=l97 lab=vss}
T {gate bias, low for noise and a fast bias settling} 1240 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1900 0 0 {name=CCA2 model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1870 0 0 {name=l98 lab=tankp}
C {lab_pin.sym} 1800 1930 0 0 {name=l99 lab=gatea2}
T {coupling cap near 4x the slice maximum, for a wide gate swing} 1840 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1900 0 0 {name=MVA2 L=0.5 W=13 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2380 1900 0 0 {name=l101 lab=gatea2}
C {lab_pin.sym} 2420 1930 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2420 1900 0 0 {name=l103 lab=vdd}
T {low-threshold slice, C-V step near 1.25 V} 2440 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1900 0 0 {name=RGA2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1870 0 0 {name=l104 lab=gatea2}
C {lab_pin.sym} 3000 1930 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 2980 1900 0 0 {name=l106 lab=vss}
T {gate bias, low for noise and a fast bias settling} 3040 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1900 0 0 {name=CCB1 model=cap_mim_m3_1 W=23.1 L=23.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1870 0 0 {name=l107 lab=tankn}
C {lab_pin.sym} 3600 1930 0 0 {name=l108 lab=gateb1}
T {coupling cap near 4x the slice maximum, for a wide gate swing} 3640 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1900 0 0 {name=MVB1 L=0.5 W=72 nf=14 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 4180 1900 0 0 {name=l110 lab=gateb1}
C {lab_pin.sym} 4220 1930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4220 1900 0 0 {name=l112 lab=vdd}
T {regular-threshold slice, C-V step near 0.85 V} 4240 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2300 0 0 {name=RGB1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l113 lab=gateb1}
C {lab_pin.sym} 0 2330 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} -20 2300 0 0 {name=l115 lab=vss}
T {gate bias, low for noise and a fast bias settling} 40 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2300 0 0 {name=CCB2 model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l116 lab=tankn}
C {lab_pin.sym} 600 2330 0 0 {name=l117 lab=gateb2}
T {coupling cap near 4x the slice maximum, for a wide gate swing} 640 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2300 0 0 {name=MVB2 L=0.5 W=13 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1180 2300 0 0 {name=l119 lab=gateb2}
C {lab_pin.sym} 1220 2330 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1220 2300 0 0 {name=l121 lab=vdd}
T {low-threshold slice, C-V step near 1.25 V} 1240 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2300 0 0 {name=RGB2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2270 0 0 {name=l122 lab=gateb2}
C {lab_pin.sym} 1800 2330 0 0 {name=l123 lab=vctrl}
C {lab_pin.sym} 1780 2300 0 0 {name=l124 lab=vss}
T {gate bias, low for noise and a fast bias settling} 1840 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CPA model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l125 lab=tankp}
C {lab_pin.sym} 0 2730 0 0 {name=l126 lab=vss}
T {fixed tank capacitance, centres the coverage} 40 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2700 0 0 {name=CPB model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l127 lab=tankn}
C {lab_pin.sym} 600 2730 0 0 {name=l128 lab=vss}
T {fixed tank capacitance, centres the coverage} 640 2630 0 0 0.2 0.2 {}
C {capa.sym} 1200 2700 0 0 {name=cw_tankp m=1 value=20f}
C {lab_pin.sym} 1200 2670 0 0 {name=l129 lab=tankp}
C {lab_pin.sym} 1200 2730 0 0 {name=l130 lab=vss}
T {bank to coil route} 1240 2630 0 0 0.2 0.2 {}
C {capa.sym} 1800 2700 0 0 {name=cw_tankn m=1 value=20f}
C {lab_pin.sym} 1800 2670 0 0 {name=l131 lab=tankn}
C {lab_pin.sym} 1800 2730 0 0 {name=l132 lab=vss}
T {bank to coil route} 1840 2630 0 0 0.2 0.2 {}
C {capa.sym} 2400 2700 0 0 {name=cw_vctrl m=1 value=20f}
C {lab_pin.sym} 2400 2670 0 0 {name=l133 lab=vctrl}
C {lab_pin.sym} 2400 2730 0 0 {name=l134 lab=vss}
T {control line across the bank} 2440 2630 0 0 0.2 0.2 {}
