v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_caps.sch  Binary MIM bank and AC-coupled varactors
------------------------------------------------------------} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 60 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 120 0 0 {name=p3 lab=band0}
C {ipin.sym} -600 180 0 0 {name=p4 lab=band1}
C {ipin.sym} -600 240 0 0 {name=p5 lab=band2}
C {ipin.sym} -600 300 0 0 {name=p6 lab=band3}
C {ipin.sym} -600 360 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -600 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vss}
T {tank rails} -140 -160 0 0 0.3 0.3 {}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=tankp}
N -100 -100 -100 2070 {lab=tankp}
C {lab_pin.sym} 900 -100 0 1 {name=l2 lab=tankn}
N 900 -100 900 2070 {lab=tankn}
T {bank bit 0} 300 -100 0 0 0.3 0.3 {}
N -100 -30 100 -30 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CA0 model=cap_mim_m3_1 W=5.45 L=5.45 MF=1 spiceprefix=X}
T {one unit sets the band step} 120 -20 0 0 0.2 0.2 {}
N 100 30 100 60 {lab=bankp0}
N 100 60 420 60 {lab=bankp0}
C {lab_pin.sym} 100 60 0 0 {name=l3 lab=bankp0}
C {sky130_fd_pr/nfet_01v8.sym} 400 90 0 0 {name=MS0 L=0.15 W=19 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {Q about 25 at 3.6 GHz with the unit} 440 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 90 0 0 {name=l4 lab=band0}
N 300 90 380 90 {lab=band0}
C {lab_pin.sym} 420 90 0 1 {name=l5 lab=vss}
N 420 120 700 120 {lab=bankn0}
N 700 30 700 120 {lab=bankn0}
C {lab_pin.sym} 700 120 0 1 {name=l6 lab=bankn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CB0 model=cap_mim_m3_1 W=5.45 L=5.45 MF=1 spiceprefix=X}
T {mirror of CA0} 720 -20 0 0 0.2 0.2 {}
N 700 -30 900 -30 {lab=tankn}
N 150 60 150 160 {lab=bankp0}
C {sky130_fd_pr/res_high_po.sym} 150 190 0 0 {name=RA0 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 170 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 190 0 0 {name=l7 lab=vss}
N 650 120 650 160 {lab=bankn0}
C {sky130_fd_pr/res_high_po.sym} 650 190 0 0 {name=RB0 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 670 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 190 0 0 {name=l8 lab=vss}
N 150 220 150 250 {lab=bandb0}
N 150 250 650 250 {lab=bandb0}
N 650 220 650 250 {lab=bandb0}
C {lab_pin.sym} 650 250 0 1 {name=l9 lab=bandb0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 50 0 0 {name=MI0p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, well on its source, fully on at vmid} 1240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 20 0 1 {name=l10 lab=vmid}
C {lab_pin.sym} 1220 50 0 1 {name=l11 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MI0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, drives only RA0 and RB0} 1240 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l13 lab=vss}
N 1220 80 1220 120 {lab=bandb0}
N 1220 100 1320 100 {lab=bandb0}
C {lab_pin.sym} 1320 100 0 1 {name=l14 lab=bandb0}
N 1180 50 1140 50 {lab=band0}
N 1140 50 1140 150 {lab=band0}
N 1140 150 1180 150 {lab=band0}
N 1060 100 1140 100 {lab=band0}
C {lab_pin.sym} 1060 100 0 0 {name=l15 lab=band0}
T {bank bit 1} 300 300 0 0 0.3 0.3 {}
N -100 370 100 370 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=CA1 model=cap_mim_m3_1 W=5.45 L=5.45 MF=2 spiceprefix=X}
T {two units} 120 380 0 0 0.2 0.2 {}
N 100 430 100 460 {lab=bankp1}
N 100 460 420 460 {lab=bankp1}
C {lab_pin.sym} 100 460 0 0 {name=l16 lab=bankp1}
C {sky130_fd_pr/nfet_01v8.sym} 400 490 0 0 {name=MS1 L=0.15 W=38 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {width scales with the bit; finger width holds the plate capacitance} 440 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 490 0 0 {name=l17 lab=band1}
N 300 490 380 490 {lab=band1}
C {lab_pin.sym} 420 490 0 1 {name=l18 lab=vss}
N 420 520 700 520 {lab=bankn1}
N 700 430 700 520 {lab=bankn1}
C {lab_pin.sym} 700 520 0 1 {name=l19 lab=bankn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CB1 model=cap_mim_m3_1 W=5.45 L=5.45 MF=2 spiceprefix=X}
T {mirror of CA1} 720 380 0 0 0.2 0.2 {}
N 700 370 900 370 {lab=tankn}
N 150 460 150 560 {lab=bankp1}
C {sky130_fd_pr/res_high_po.sym} 150 590 0 0 {name=RA1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 170 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 590 0 0 {name=l20 lab=vss}
N 650 520 650 560 {lab=bankn1}
C {sky130_fd_pr/res_high_po.sym} 650 590 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 670 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 590 0 0 {name=l21 lab=vss}
N 150 620 150 650 {lab=bandb1}
N 150 650 650 650 {lab=bandb1}
N 650 620 650 650 {lab=bandb1}
C {lab_pin.sym} 650 650 0 1 {name=l22 lab=bandb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MI1p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, well on its source, fully on at vmid} 1240 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 420 0 1 {name=l23 lab=vmid}
C {lab_pin.sym} 1220 450 0 1 {name=l24 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, drives only RA1 and RB1} 1240 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 580 0 1 {name=l26 lab=vss}
N 1220 480 1220 520 {lab=bandb1}
N 1220 500 1320 500 {lab=bandb1}
C {lab_pin.sym} 1320 500 0 1 {name=l27 lab=bandb1}
N 1180 450 1140 450 {lab=band1}
N 1140 450 1140 550 {lab=band1}
N 1140 550 1180 550 {lab=band1}
N 1060 500 1140 500 {lab=band1}
C {lab_pin.sym} 1060 500 0 0 {name=l28 lab=band1}
T {bank bit 2} 300 700 0 0 0.3 0.3 {}
N -100 770 100 770 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CA2 model=cap_mim_m3_1 W=5.45 L=5.45 MF=4 spiceprefix=X}
T {four units} 120 780 0 0 0.2 0.2 {}
N 100 830 100 860 {lab=bankp2}
N 100 860 420 860 {lab=bankp2}
C {lab_pin.sym} 100 860 0 0 {name=l29 lab=bankp2}
C {sky130_fd_pr/nfet_01v8.sym} 400 890 0 0 {name=MS2 L=0.15 W=76 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {width scales with the bit; finger width holds the plate capacitance} 440 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 890 0 0 {name=l30 lab=band2}
N 300 890 380 890 {lab=band2}
C {lab_pin.sym} 420 890 0 1 {name=l31 lab=vss}
N 420 920 700 920 {lab=bankn2}
N 700 830 700 920 {lab=bankn2}
C {lab_pin.sym} 700 920 0 1 {name=l32 lab=bankn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CB2 model=cap_mim_m3_1 W=5.45 L=5.45 MF=4 spiceprefix=X}
T {mirror of CA2} 720 780 0 0 0.2 0.2 {}
N 700 770 900 770 {lab=tankn}
N 150 860 150 960 {lab=bankp2}
C {sky130_fd_pr/res_high_po.sym} 150 990 0 0 {name=RA2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 170 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 990 0 0 {name=l33 lab=vss}
N 650 920 650 960 {lab=bankn2}
C {sky130_fd_pr/res_high_po.sym} 650 990 0 0 {name=RB2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 670 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 990 0 0 {name=l34 lab=vss}
N 150 1020 150 1050 {lab=bandb2}
N 150 1050 650 1050 {lab=bandb2}
N 650 1020 650 1050 {lab=bandb2}
C {lab_pin.sym} 650 1050 0 1 {name=l35 lab=bandb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 850 0 0 {name=MI2p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, well on its source, fully on at vmid} 1240 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 820 0 1 {name=l36 lab=vmid}
C {lab_pin.sym} 1220 850 0 1 {name=l37 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, drives only RA2 and RB2} 1240 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 950 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1220 980 0 1 {name=l39 lab=vss}
N 1220 880 1220 920 {lab=bandb2}
N 1220 900 1320 900 {lab=bandb2}
C {lab_pin.sym} 1320 900 0 1 {name=l40 lab=bandb2}
N 1180 850 1140 850 {lab=band2}
N 1140 850 1140 950 {lab=band2}
N 1140 950 1180 950 {lab=band2}
N 1060 900 1140 900 {lab=band2}
C {lab_pin.sym} 1060 900 0 0 {name=l41 lab=band2}
T {bank bit 3} 300 1100 0 0 0.3 0.3 {}
N -100 1170 100 1170 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=CA3 model=cap_mim_m3_1 W=5.45 L=5.45 MF=8 spiceprefix=X}
T {eight units} 120 1180 0 0 0.2 0.2 {}
N 100 1230 100 1260 {lab=bankp3}
N 100 1260 420 1260 {lab=bankp3}
C {lab_pin.sym} 100 1260 0 0 {name=l42 lab=bankp3}
C {sky130_fd_pr/nfet_01v8.sym} 400 1290 0 0 {name=MS3 L=0.15 W=152 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {width scales with the bit; finger width holds the plate capacitance} 440 1280 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1290 0 0 {name=l43 lab=band3}
N 300 1290 380 1290 {lab=band3}
C {lab_pin.sym} 420 1290 0 1 {name=l44 lab=vss}
N 420 1320 700 1320 {lab=bankn3}
N 700 1230 700 1320 {lab=bankn3}
C {lab_pin.sym} 700 1320 0 1 {name=l45 lab=bankn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=CB3 model=cap_mim_m3_1 W=5.45 L=5.45 MF=8 spiceprefix=X}
T {mirror of CA3} 720 1180 0 0 0.2 0.2 {}
N 700 1170 900 1170 {lab=tankn}
N 150 1260 150 1360 {lab=bankp3}
C {sky130_fd_pr/res_high_po.sym} 150 1390 0 0 {name=RA3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 170 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 1390 0 0 {name=l46 lab=vss}
N 650 1320 650 1360 {lab=bankn3}
C {sky130_fd_pr/res_high_po.sym} 650 1390 0 0 {name=RB3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {plate bias, far above 1/wC} 670 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 1390 0 0 {name=l47 lab=vss}
N 150 1420 150 1450 {lab=bandb3}
N 150 1450 650 1450 {lab=bandb3}
N 650 1420 650 1450 {lab=bandb3}
C {lab_pin.sym} 650 1450 0 1 {name=l48 lab=bandb3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=MI3p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, well on its source, fully on at vmid} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 1 {name=l49 lab=vmid}
C {lab_pin.sym} 1220 1250 0 1 {name=l50 lab=vmid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, drives only RA3 and RB3} 1240 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 1380 0 1 {name=l52 lab=vss}
N 1220 1280 1220 1320 {lab=bandb3}
N 1220 1300 1320 1300 {lab=bandb3}
C {lab_pin.sym} 1320 1300 0 1 {name=l53 lab=bandb3}
N 1180 1250 1140 1250 {lab=band3}
N 1140 1250 1140 1350 {lab=band3}
N 1140 1350 1180 1350 {lab=band3}
N 1060 1300 1140 1300 {lab=band3}
C {lab_pin.sym} 1060 1300 0 0 {name=l54 lab=band3}
T {off-plate bias, vdd / 2} 1100 1600 0 0 0.3 0.3 {}
C {lab_pin.sym} 1200 1700 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 1730 0 0 {name=RM1 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {keeps an off switch under 1.95 V} 1220 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1730 0 0 {name=l56 lab=vss}
N 1200 1760 1200 1800 {lab=vmid}
N 1200 1780 1300 1780 {lab=vmid}
C {lab_pin.sym} 1300 1780 0 1 {name=l57 lab=vmid}
C {sky130_fd_pr/res_high_po.sym} 1200 1830 0 0 {name=RM2 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {equal to RM1, about 9 uA} 1220 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1830 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1200 1860 0 1 {name=l59 lab=vss}
T {varactor slice 1} 300 1600 0 0 0.3 0.3 {}
N -100 1670 100 1670 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1700 0 0 {name=CCA1 model=cap_mim_m3_1 W=21.57 L=21.57 MF=1 spiceprefix=X}
T {3.7x the slice maximum, sets Kvco and the vctrl load} 120 1680 0 0 0.2 0.2 {}
N 100 1730 100 1760 {lab=gatea1}
N 100 1760 280 1760 {lab=gatea1}
C {lab_pin.sym} 100 1760 0 0 {name=l60 lab=gatea1}
C {sky130_fd_pr/pfet_01v8.sym} 300 1760 0 0 {name=MVA1 L=0.5 W=66.857 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
T {regular threshold, C-V step near 0.85 V} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 1760 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 320 1790 0 1 {name=l63 lab=vdd}
N 200 1760 200 1820 {lab=gatea1}
C {sky130_fd_pr/res_high_po.sym} 200 1850 0 0 {name=RGA1 W=1.41 L=5.64 model=res_high_po spiceprefix=X mult=1}
T {low for noise and fast settling} 220 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1850 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 200 1880 0 0 {name=l65 lab=vctrl}
N 700 1670 900 1670 {lab=tankn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1700 0 0 {name=CCB1 model=cap_mim_m3_1 W=21.57 L=21.57 MF=1 spiceprefix=X}
T {mirror of CCA1} 720 1680 0 0 0.2 0.2 {}
N 700 1730 700 1760 {lab=gateb1}
N 700 1760 520 1760 {lab=gateb1}
C {lab_pin.sym} 700 1760 0 1 {name=l66 lab=gateb1}
C {sky130_fd_pr/pfet_01v8.sym} 500 1760 0 1 {name=MVB1 L=0.5 W=66.857 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror of MVA1} 380 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1730 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 480 1760 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 480 1790 0 0 {name=l69 lab=vdd}
N 600 1760 600 1820 {lab=gateb1}
C {sky130_fd_pr/res_high_po.sym} 600 1850 0 0 {name=RGB1 W=1.41 L=5.64 model=res_high_po spiceprefix=X mult=1}
T {mirror of RGA1} 620 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1850 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 600 1880 0 1 {name=l71 lab=vctrl}
T {varactor slice 2} 300 2000 0 0 0.3 0.3 {}
N -100 2070 100 2070 {lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2100 0 0 {name=CCA2 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {3.7x the slice maximum, as slice 1} 120 2080 0 0 0.2 0.2 {}
N 100 2130 100 2160 {lab=gatea2}
N 100 2160 280 2160 {lab=gatea2}
C {lab_pin.sym} 100 2160 0 0 {name=l72 lab=gatea2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2160 0 0 {name=MVA2 L=0.5 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low threshold, C-V step near 1.25 V} 340 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 320 2160 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 320 2190 0 1 {name=l75 lab=vdd}
N 200 2160 200 2220 {lab=gatea2}
C {sky130_fd_pr/res_high_po.sym} 200 2250 0 0 {name=RGA2 W=1.41 L=5.64 model=res_high_po spiceprefix=X mult=1}
T {low for noise and fast settling} 220 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2250 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 200 2280 0 0 {name=l77 lab=vctrl}
N 700 2070 900 2070 {lab=tankn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2100 0 0 {name=CCB2 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {mirror of CCA2} 720 2080 0 0 0.2 0.2 {}
N 700 2130 700 2160 {lab=gateb2}
N 700 2160 520 2160 {lab=gateb2}
C {lab_pin.sym} 700 2160 0 1 {name=l78 lab=gateb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2160 0 1 {name=MVB2 L=0.5 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror of MVA2} 380 2200 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 2130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 480 2160 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 480 2190 0 0 {name=l81 lab=vdd}
N 600 2160 600 2220 {lab=gateb2}
C {sky130_fd_pr/res_high_po.sym} 600 2250 0 0 {name=RGB2 W=1.41 L=5.64 model=res_high_po spiceprefix=X mult=1}
T {mirror of RGA2} 620 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 2250 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 600 2280 0 1 {name=l83 lab=vctrl}
