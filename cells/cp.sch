v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch  Current-steering charge pump with replica bias
------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=icp0}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=icp1}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=preset}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=iref}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {Reference} -600 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MN0 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -180 130 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -180 100 0 0 {name=l4 lab=vss}
T {diode for the 50 uA from bias.ib_cp, L = 1 um for flicker and ro} -160 140 0 0 0.2 0.2 {}
C {capa.sym} 200 100 0 0 {name=cw_iref m=1 value=5f}
C {lab_pin.sym} 200 70 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 200 130 0 0 {name=l6 lab=vss}
T {gate line to every NMOS unit} 240 140 0 0 0.2 0.2 {}
T {Current sink} -600 500 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MN1 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l7 lab=nu0}
C {lab_pin.sym} -180 630 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -220 600 0 0 {name=l9 lab=iref}
C {lab_pin.sym} -180 600 0 0 {name=l10 lab=vss}
T {unit 0, 50 uA, overdrive near 0.15 V for headroom at 0.4 V} -160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l11 lab=nu1}
C {lab_pin.sym} 220 630 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 220 600 0 0 {name=l14 lab=vss}
T {unit for icp0} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN3 L=1 W=16 nf=4 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l15 lab=nu2}
C {lab_pin.sym} 620 630 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 620 600 0 0 {name=l18 lab=vss}
T {two units for icp1} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MC1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l19 lab=nsrc}
C {lab_pin.sym} 1020 630 0 0 {name=l20 lab=nu0}
C {lab_pin.sym} 980 600 0 0 {name=l21 lab=en0}
C {lab_pin.sym} 1020 600 0 0 {name=l22 lab=vss}
T {code switch, under 5 mV at 50 uA} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MC2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l23 lab=nsrc}
C {lab_pin.sym} 1420 630 0 0 {name=l24 lab=nu1}
C {lab_pin.sym} 1380 600 0 0 {name=l25 lab=en1}
C {lab_pin.sym} 1420 600 0 0 {name=l26 lab=vss}
T {as MC1} 1440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MC3 L=0.15 W=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l27 lab=nsrc}
C {lab_pin.sym} 1820 630 0 0 {name=l28 lab=nu2}
C {lab_pin.sym} 1780 600 0 0 {name=l29 lab=en2}
C {lab_pin.sym} 1820 600 0 0 {name=l30 lab=vss}
T {as MC1} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MSN1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 2220 630 0 0 {name=l32 lab=nsrc}
C {lab_pin.sym} 2180 600 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 2220 600 0 0 {name=l34 lab=vss}
T {steering pair, works as a cascode above 1 V} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MSN2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l35 lab=idle}
C {lab_pin.sym} 2620 630 0 0 {name=l36 lab=nsrc}
C {lab_pin.sym} 2580 600 0 0 {name=l37 lab=dnb}
C {lab_pin.sym} 2620 600 0 0 {name=l38 lab=vss}
T {matches MSN1} 2640 640 0 0 0.2 0.2 {}
C {capa.sym} -200 900 0 0 {name=cw_nsrc m=1 value=3f}
C {lab_pin.sym} -200 870 0 0 {name=l39 lab=nsrc}
C {lab_pin.sym} -200 930 0 0 {name=l40 lab=vss}
T {short node between the switches} -160 940 0 0 0.2 0.2 {}
T {Current source} -600 1300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1400 0 0 {name=MP1 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -180 1430 0 0 {name=l42 lab=pu0}
C {lab_pin.sym} -220 1400 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} -180 1400 0 0 {name=l44 lab=vdd}
T {unit 0, overdrive near 0.2 V for headroom at 1.4 V} -160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MP2 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l46 lab=pu1}
C {lab_pin.sym} 180 1400 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 220 1400 0 0 {name=l48 lab=vdd}
T {unit for icp0} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MP3 L=1 W=80 nf=8 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l50 lab=pu2}
C {lab_pin.sym} 580 1400 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 620 1400 0 0 {name=l52 lab=vdd}
T {two units for icp1} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MD1 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l53 lab=pu0}
C {lab_pin.sym} 1020 1430 0 0 {name=l54 lab=psrc}
C {lab_pin.sym} 980 1400 0 0 {name=l55 lab=enb0}
C {lab_pin.sym} 1020 1400 0 0 {name=l56 lab=vdd}
T {code switch} 1040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MD2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l57 lab=pu1}
C {lab_pin.sym} 1420 1430 0 0 {name=l58 lab=psrc}
C {lab_pin.sym} 1380 1400 0 0 {name=l59 lab=enb1}
C {lab_pin.sym} 1420 1400 0 0 {name=l60 lab=vdd}
T {as MD1} 1440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MD3 L=0.15 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l61 lab=pu2}
C {lab_pin.sym} 1820 1430 0 0 {name=l62 lab=psrc}
C {lab_pin.sym} 1780 1400 0 0 {name=l63 lab=enb2}
C {lab_pin.sym} 1820 1400 0 0 {name=l64 lab=vdd}
T {as MD1} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=MSP1 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l65 lab=psrc}
C {lab_pin.sym} 2220 1430 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 2180 1400 0 0 {name=l67 lab=upb}
C {lab_pin.sym} 2220 1400 0 0 {name=l68 lab=vdd}
T {steering pair, twice the NMOS width} 2240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=MSP2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 0 {name=l69 lab=psrc}
C {lab_pin.sym} 2620 1430 0 0 {name=l70 lab=idle}
C {lab_pin.sym} 2580 1400 0 0 {name=l71 lab=up}
C {lab_pin.sym} 2620 1400 0 0 {name=l72 lab=vdd}
T {matches MSP1} 2640 1440 0 0 0.2 0.2 {}
C {capa.sym} -200 1700 0 0 {name=cw_psrc m=1 value=3f}
C {lab_pin.sym} -200 1670 0 0 {name=l73 lab=psrc}
C {lab_pin.sym} -200 1730 0 0 {name=l74 lab=vss}
T {as cw_nsrc} -160 1740 0 0 0.2 0.2 {}
C {capa.sym} 200 1700 0 0 {name=cw_vbp m=1 value=5f}
C {lab_pin.sym} 200 1670 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 200 1730 0 0 {name=l76 lab=vss}
T {gate line to every PMOS unit} 240 1740 0 0 0.2 0.2 {}
T {Replica} -600 2100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2200 0 0 {name=MPR L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -180 2230 0 0 {name=l78 lab=pr1}
C {lab_pin.sym} -220 2200 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} -180 2200 0 0 {name=l80 lab=vdd}
T {one unit, its switches held on, sets vbp} -160 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MDR L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l81 lab=pr1}
C {lab_pin.sym} 220 2230 0 0 {name=l82 lab=pr2}
C {lab_pin.sym} 180 2200 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l84 lab=vdd}
T {copy of MD1} 240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MSPR L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l85 lab=pr2}
C {lab_pin.sym} 620 2230 0 0 {name=l86 lab=rep}
C {lab_pin.sym} 580 2200 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 2200 0 0 {name=l88 lab=vdd}
T {copy of MSP1} 640 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MSNR L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l89 lab=rep}
C {lab_pin.sym} 1020 2230 0 0 {name=l90 lab=nr2}
C {lab_pin.sym} 980 2200 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 2200 0 0 {name=l92 lab=vss}
T {copy of MSN1} 1040 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=MCR L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l93 lab=nr2}
C {lab_pin.sym} 1420 2230 0 0 {name=l94 lab=nr1}
C {lab_pin.sym} 1380 2200 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 2200 0 0 {name=l96 lab=vss}
T {copy of MC1} 1440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MNR L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l97 lab=nr1}
C {lab_pin.sym} 1820 2230 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1780 2200 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 1820 2200 0 0 {name=l100 lab=vss}
T {copy of MN1} 1840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2200 0 0 {name=CR model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 2170 0 0 {name=l101 lab=rep}
C {lab_pin.sym} 2200 2230 0 0 {name=l102 lab=vss}
T {dominant pole of the replica loop, about 4 pF} 2240 2240 0 0 0.2 0.2 {}
T {Replica amplifier} -600 2600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 2700 0 0 {name=MPD L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 2670 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -180 2730 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} -220 2700 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} -180 2700 0 0 {name=l106 lab=vdd}
T {one unit, low impedance keeps the vbp pole near 25 MHz} -160 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MNF L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 220 2730 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 180 2700 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 220 2700 0 0 {name=l110 lab=vss}
T {50 uA, the unit current at balance} 240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MNA1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l111 lab=sa1}
C {lab_pin.sym} 620 2730 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 580 2700 0 0 {name=l113 lab=iref}
C {lab_pin.sym} 620 2700 0 0 {name=l114 lab=vss}
T {12.5 uA per side} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=MNA2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l115 lab=sa2}
C {lab_pin.sym} 1020 2730 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 980 2700 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 1020 2700 0 0 {name=l118 lab=vss}
T {as MNA1} 1040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2700 0 0 {name=MA1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 0 {name=l119 lab=ra1}
C {lab_pin.sym} 1420 2730 0 0 {name=l120 lab=sa1}
C {lab_pin.sym} 1380 2700 0 0 {name=l121 lab=rep}
C {lab_pin.sym} 1420 2700 0 0 {name=l122 lab=vss}
T {LVT pairs overlap across 0.4-1.4 V} 1440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2700 0 0 {name=MA2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} 1820 2730 0 0 {name=l124 lab=sa2}
C {lab_pin.sym} 1780 2700 0 0 {name=l125 lab=vctrl}
C {lab_pin.sym} 1820 2700 0 0 {name=l126 lab=vss}
T {matches MA1} 1840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2700 0 0 {name=RDA W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2670 0 0 {name=l127 lab=sa1}
C {lab_pin.sym} 2200 2730 0 0 {name=l128 lab=sa2}
C {lab_pin.sym} 2180 2700 0 0 {name=l129 lab=vss}
T {about 40 kohm, sets Gm near 45 uS for a stable loop} 2240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2700 0 0 {name=MAL1 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2620 2730 0 0 {name=l131 lab=ra1}
C {lab_pin.sym} 2580 2700 0 0 {name=l132 lab=ra1}
C {lab_pin.sym} 2620 2700 0 0 {name=l133 lab=vdd}
T {LVT mirror keeps MA1 saturated at 1.4 V} 2640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 3000 0 0 {name=MAL2 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 2970 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} -180 3030 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} -220 3000 0 0 {name=l136 lab=ra1}
C {lab_pin.sym} -180 3000 0 0 {name=l137 lab=vdd}
T {matches MAL1} -160 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3000 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l138 lab=vbp2}
C {lab_pin.sym} 220 3030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 180 3000 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 220 3000 0 0 {name=l141 lab=vss}
T {12.5 uA for the PMOS tails} 240 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MPB L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 620 3030 0 0 {name=l143 lab=vbp2}
C {lab_pin.sym} 580 3000 0 0 {name=l144 lab=vbp2}
C {lab_pin.sym} 620 3000 0 0 {name=l145 lab=vdd}
T {quarter unit} 640 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3000 0 0 {name=MPA1 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 3030 0 0 {name=l147 lab=sb1}
C {lab_pin.sym} 980 3000 0 0 {name=l148 lab=vbp2}
C {lab_pin.sym} 1020 3000 0 0 {name=l149 lab=vdd}
T {12.5 uA per side} 1040 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3000 0 0 {name=MPA2 L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1420 3030 0 0 {name=l151 lab=sb2}
C {lab_pin.sym} 1380 3000 0 0 {name=l152 lab=vbp2}
C {lab_pin.sym} 1420 3000 0 0 {name=l153 lab=vdd}
T {as MPA1} 1440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3000 0 0 {name=MB1 L=0.5 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l154 lab=sb1}
C {lab_pin.sym} 1820 3030 0 0 {name=l155 lab=rb1}
C {lab_pin.sym} 1780 3000 0 0 {name=l156 lab=rep}
C {lab_pin.sym} 1820 3000 0 0 {name=l157 lab=vdd}
T {twice the NMOS pair width} 1840 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3000 0 0 {name=MB2 L=0.5 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2970 0 0 {name=l158 lab=sb2}
C {lab_pin.sym} 2220 3030 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 2180 3000 0 0 {name=l160 lab=vctrl}
C {lab_pin.sym} 2220 3000 0 0 {name=l161 lab=vdd}
T {matches MB1} 2240 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 3000 0 0 {name=RDB W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 2970 0 0 {name=l162 lab=sb1}
C {lab_pin.sym} 2600 3030 0 0 {name=l163 lab=sb2}
C {lab_pin.sym} 2580 3000 0 0 {name=l164 lab=vss}
T {as RDA} 2640 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 3300 0 0 {name=MBL1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 3270 0 0 {name=l165 lab=rb1}
C {lab_pin.sym} -180 3330 0 0 {name=l166 lab=vss}
C {lab_pin.sym} -220 3300 0 0 {name=l167 lab=rb1}
C {lab_pin.sym} -180 3300 0 0 {name=l168 lab=vss}
T {LVT mirror keeps MB1 saturated at 0.4 V} -160 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3300 0 0 {name=MBL2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 220 3330 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 180 3300 0 0 {name=l171 lab=rb1}
C {lab_pin.sym} 220 3300 0 0 {name=l172 lab=vss}
T {matches MBL1} 240 3340 0 0 0.2 0.2 {}
T {Unity-gain buffer} -600 3700 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 3800 0 0 {name=MNG L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 3770 0 0 {name=l173 lab=tbn}
C {lab_pin.sym} -180 3830 0 0 {name=l174 lab=vss}
C {lab_pin.sym} -220 3800 0 0 {name=l175 lab=iref}
C {lab_pin.sym} -180 3800 0 0 {name=l176 lab=vss}
T {50 uA tail} -160 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3800 0 0 {name=MG1 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3770 0 0 {name=l177 lab=bn1}
C {lab_pin.sym} 220 3830 0 0 {name=l178 lab=tbn}
C {lab_pin.sym} 180 3800 0 0 {name=l179 lab=vctrl}
C {lab_pin.sym} 220 3800 0 0 {name=l180 lab=vss}
T {wide, weak inversion for gain} 240 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3800 0 0 {name=MG2 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3770 0 0 {name=l181 lab=idle}
C {lab_pin.sym} 620 3830 0 0 {name=l182 lab=tbn}
C {lab_pin.sym} 580 3800 0 0 {name=l183 lab=idle}
C {lab_pin.sym} 620 3800 0 0 {name=l184 lab=vss}
T {matches MG1} 640 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3800 0 0 {name=MGL1 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1020 3830 0 0 {name=l186 lab=bn1}
C {lab_pin.sym} 980 3800 0 0 {name=l187 lab=bn1}
C {lab_pin.sym} 1020 3800 0 0 {name=l188 lab=vdd}
T {LVT mirrors keep the input pairs saturated at the rails} 1040 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3800 0 0 {name=MGL2 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1420 3830 0 0 {name=l190 lab=idle}
C {lab_pin.sym} 1380 3800 0 0 {name=l191 lab=bn1}
C {lab_pin.sym} 1420 3800 0 0 {name=l192 lab=vdd}
T {matches MGL1} 1440 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3800 0 0 {name=MPG L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1820 3830 0 0 {name=l194 lab=tbp}
C {lab_pin.sym} 1780 3800 0 0 {name=l195 lab=vbp2}
C {lab_pin.sym} 1820 3800 0 0 {name=l196 lab=vdd}
T {50 uA tail} 1840 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3800 0 0 {name=MH1 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 3770 0 0 {name=l197 lab=tbp}
C {lab_pin.sym} 2220 3830 0 0 {name=l198 lab=bp1}
C {lab_pin.sym} 2180 3800 0 0 {name=l199 lab=vctrl}
C {lab_pin.sym} 2220 3800 0 0 {name=l200 lab=vdd}
T {twice the NMOS pair width} 2240 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 3800 0 0 {name=MH2 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 3770 0 0 {name=l201 lab=tbp}
C {lab_pin.sym} 2620 3830 0 0 {name=l202 lab=idle}
C {lab_pin.sym} 2580 3800 0 0 {name=l203 lab=idle}
C {lab_pin.sym} 2620 3800 0 0 {name=l204 lab=vdd}
T {matches MH1} 2640 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 4100 0 0 {name=MHL1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 4070 0 0 {name=l205 lab=bp1}
C {lab_pin.sym} -180 4130 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -220 4100 0 0 {name=l207 lab=bp1}
C {lab_pin.sym} -180 4100 0 0 {name=l208 lab=vss}
T {LVT mirror} -160 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4100 0 0 {name=MHL2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4070 0 0 {name=l209 lab=idle}
C {lab_pin.sym} 220 4130 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 180 4100 0 0 {name=l211 lab=bp1}
C {lab_pin.sym} 220 4100 0 0 {name=l212 lab=vss}
T {matches MHL1} 240 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4100 0 0 {name=CI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 4070 0 0 {name=l213 lab=idle}
C {lab_pin.sym} 600 4130 0 0 {name=l214 lab=vss}
T {about 1 pF, absorbs switch skew} 640 4140 0 0 0.2 0.2 {}
T {Code and preset logic} -600 4500 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 4600 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 4570 0 0 {name=l215 lab=presetb}
C {lab_pin.sym} -180 4630 0 0 {name=l216 lab=vss}
C {lab_pin.sym} -220 4600 0 0 {name=l217 lab=preset}
C {lab_pin.sym} -180 4600 0 0 {name=l218 lab=vss}
T {minimum, static control} -160 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4600 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4570 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 220 4630 0 0 {name=l220 lab=presetb}
C {lab_pin.sym} 180 4600 0 0 {name=l221 lab=preset}
C {lab_pin.sym} 220 4600 0 0 {name=l222 lab=vdd}
T {twice the NMOS width} 240 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4600 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4570 0 0 {name=l223 lab=icp0b}
C {lab_pin.sym} 620 4630 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 580 4600 0 0 {name=l225 lab=icp0}
C {lab_pin.sym} 620 4600 0 0 {name=l226 lab=vss}
T {minimum} 640 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4600 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4570 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1020 4630 0 0 {name=l228 lab=icp0b}
C {lab_pin.sym} 980 4600 0 0 {name=l229 lab=icp0}
C {lab_pin.sym} 1020 4600 0 0 {name=l230 lab=vdd}
T {twice the NMOS width} 1040 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4600 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4570 0 0 {name=l231 lab=icp1b}
C {lab_pin.sym} 1420 4630 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1380 4600 0 0 {name=l233 lab=icp1}
C {lab_pin.sym} 1420 4600 0 0 {name=l234 lab=vss}
T {minimum} 1440 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4600 0 0 {name=MI6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4570 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1820 4630 0 0 {name=l236 lab=icp1b}
C {lab_pin.sym} 1780 4600 0 0 {name=l237 lab=icp1}
C {lab_pin.sym} 1820 4600 0 0 {name=l238 lab=vdd}
T {twice the NMOS width} 1840 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4600 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4570 0 0 {name=l239 lab=en1}
C {lab_pin.sym} 2220 4630 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 2180 4600 0 0 {name=l241 lab=icp0b}
C {lab_pin.sym} 2220 4600 0 0 {name=l242 lab=vss}
T {en1 = icp0 and not preset} 2240 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 4600 0 0 {name=MI8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 4570 0 0 {name=l243 lab=en1}
C {lab_pin.sym} 2620 4630 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 2580 4600 0 0 {name=l245 lab=preset}
C {lab_pin.sym} 2620 4600 0 0 {name=l246 lab=vss}
T {minimum} 2640 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 4900 0 0 {name=MI9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 4870 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} -180 4930 0 0 {name=l248 lab=pe1}
C {lab_pin.sym} -220 4900 0 0 {name=l249 lab=preset}
C {lab_pin.sym} -180 4900 0 0 {name=l250 lab=vdd}
T {two-high stack} -160 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 4900 0 0 {name=MI10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4870 0 0 {name=l251 lab=pe1}
C {lab_pin.sym} 220 4930 0 0 {name=l252 lab=en1}
C {lab_pin.sym} 180 4900 0 0 {name=l253 lab=icp0b}
C {lab_pin.sym} 220 4900 0 0 {name=l254 lab=vdd}
T {as MI9} 240 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4900 0 0 {name=MI11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4870 0 0 {name=l255 lab=en2}
C {lab_pin.sym} 620 4930 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 580 4900 0 0 {name=l257 lab=icp1b}
C {lab_pin.sym} 620 4900 0 0 {name=l258 lab=vss}
T {en2 = icp1 and not preset} 640 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4900 0 0 {name=MI12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4870 0 0 {name=l259 lab=en2}
C {lab_pin.sym} 1020 4930 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 980 4900 0 0 {name=l261 lab=preset}
C {lab_pin.sym} 1020 4900 0 0 {name=l262 lab=vss}
T {minimum} 1040 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4900 0 0 {name=MI13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4870 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1420 4930 0 0 {name=l264 lab=pe2}
C {lab_pin.sym} 1380 4900 0 0 {name=l265 lab=preset}
C {lab_pin.sym} 1420 4900 0 0 {name=l266 lab=vdd}
T {two-high stack} 1440 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4900 0 0 {name=MI14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4870 0 0 {name=l267 lab=pe2}
C {lab_pin.sym} 1820 4930 0 0 {name=l268 lab=en2}
C {lab_pin.sym} 1780 4900 0 0 {name=l269 lab=icp1b}
C {lab_pin.sym} 1820 4900 0 0 {name=l270 lab=vdd}
T {as MI13} 1840 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4900 0 0 {name=MI15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4870 0 0 {name=l271 lab=enb1}
C {lab_pin.sym} 2220 4930 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 2180 4900 0 0 {name=l273 lab=en1}
C {lab_pin.sym} 2220 4900 0 0 {name=l274 lab=vss}
T {minimum} 2240 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 4900 0 0 {name=MI16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 4870 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2620 4930 0 0 {name=l276 lab=enb1}
C {lab_pin.sym} 2580 4900 0 0 {name=l277 lab=en1}
C {lab_pin.sym} 2620 4900 0 0 {name=l278 lab=vdd}
T {twice the NMOS width} 2640 4940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 5200 0 0 {name=MI17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 5170 0 0 {name=l279 lab=enb2}
C {lab_pin.sym} -180 5230 0 0 {name=l280 lab=vss}
C {lab_pin.sym} -220 5200 0 0 {name=l281 lab=en2}
C {lab_pin.sym} -180 5200 0 0 {name=l282 lab=vss}
T {minimum} -160 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 5200 0 0 {name=MI18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5170 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 220 5230 0 0 {name=l284 lab=enb2}
C {lab_pin.sym} 180 5200 0 0 {name=l285 lab=en2}
C {lab_pin.sym} 220 5200 0 0 {name=l286 lab=vdd}
T {twice the NMOS width} 240 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5200 0 0 {name=MI19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5170 0 0 {name=l287 lab=en0}
C {lab_pin.sym} 620 5230 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 580 5200 0 0 {name=l289 lab=preset}
C {lab_pin.sym} 620 5200 0 0 {name=l290 lab=vss}
T {unit 0 off in preset} 640 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5200 0 0 {name=MI20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 5170 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1020 5230 0 0 {name=l292 lab=en0}
C {lab_pin.sym} 980 5200 0 0 {name=l293 lab=preset}
C {lab_pin.sym} 1020 5200 0 0 {name=l294 lab=vdd}
T {twice the NMOS width} 1040 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5200 0 0 {name=MI21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=l295 lab=enb0}
C {lab_pin.sym} 1420 5230 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1380 5200 0 0 {name=l297 lab=en0}
C {lab_pin.sym} 1420 5200 0 0 {name=l298 lab=vss}
T {minimum} 1440 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 5200 0 0 {name=MI22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 5170 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1820 5230 0 0 {name=l300 lab=enb0}
C {lab_pin.sym} 1780 5200 0 0 {name=l301 lab=en0}
C {lab_pin.sym} 1820 5200 0 0 {name=l302 lab=vdd}
T {twice the NMOS width} 1840 5240 0 0 0.2 0.2 {}
T {Preset divider} -600 5600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 5700 0 0 {name=MPS L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 5670 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} -180 5730 0 0 {name=l304 lab=dtop}
C {lab_pin.sym} -220 5700 0 0 {name=l305 lab=presetb}
C {lab_pin.sym} -180 5700 0 0 {name=l306 lab=vdd}
T {divider draws current in preset only, Ron matched to MNS} -160 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 5700 0 0 {name=RT W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 5670 0 0 {name=l307 lab=dtop}
C {lab_pin.sym} 200 5730 0 0 {name=l308 lab=mid}
C {lab_pin.sym} 180 5700 0 0 {name=l309 lab=vss}
T {about 20 kohm, settles C1 through R1 within 1 us} 240 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 5700 0 0 {name=RB W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5670 0 0 {name=l310 lab=mid}
C {lab_pin.sym} 600 5730 0 0 {name=l311 lab=dbot}
C {lab_pin.sym} 580 5700 0 0 {name=l312 lab=vss}
T {matches RT, vdd/2 at mid} 640 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5700 0 0 {name=MNS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 5670 0 0 {name=l313 lab=dbot}
C {lab_pin.sym} 1020 5730 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 980 5700 0 0 {name=l315 lab=preset}
C {lab_pin.sym} 1020 5700 0 0 {name=l316 lab=vss}
T {about 100 ohm, matched to MPS} 1040 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5700 0 0 {name=MT1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5670 0 0 {name=l317 lab=vctrl}
C {lab_pin.sym} 1420 5730 0 0 {name=l318 lab=mid}
C {lab_pin.sym} 1380 5700 0 0 {name=l319 lab=preset}
C {lab_pin.sym} 1420 5700 0 0 {name=l320 lab=vss}
T {pass gate to vctrl, vdd/2} 1440 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 5700 0 0 {name=MT2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 5670 0 0 {name=l321 lab=mid}
C {lab_pin.sym} 1820 5730 0 0 {name=l322 lab=vctrl}
C {lab_pin.sym} 1780 5700 0 0 {name=l323 lab=presetb}
C {lab_pin.sym} 1820 5700 0 0 {name=l324 lab=vdd}
T {twice the NMOS width} 1840 5740 0 0 0.2 0.2 {}
C {capa.sym} 2200 5700 0 0 {name=cw_vctrl m=1 value=5f}
C {lab_pin.sym} 2200 5670 0 0 {name=l325 lab=vctrl}
C {lab_pin.sym} 2200 5730 0 0 {name=l326 lab=vss}
T {route to the filter and the varactors} 2240 5740 0 0 0.2 0.2 {}
