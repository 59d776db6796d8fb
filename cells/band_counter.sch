v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_counter.sch  Gated 9-bit ripple counter on fdiv2
------------------------------------------------------------} 200 -900 0 0 0.4 0.4 {}
C {ipin.sym} 1200 -40 0 0 {name=p1 lab=clk}
C {ipin.sym} 200 -320 0 0 {name=p2 lab=en}
C {ipin.sym} 200 80 0 0 {name=p3 lab=clr}
C {opin.sym} 1640 -200 0 0 {name=p4 lab=count0}
C {opin.sym} 2060 -200 0 0 {name=p5 lab=count1}
C {opin.sym} 2540 -200 0 0 {name=p6 lab=count2}
C {opin.sym} 3020 -200 0 0 {name=p7 lab=count3}
C {opin.sym} 3500 -200 0 0 {name=p8 lab=count4}
C {opin.sym} 3980 -200 0 0 {name=p9 lab=count5}
C {opin.sym} 4460 -200 0 0 {name=p10 lab=count6}
C {opin.sym} 4940 -200 0 0 {name=p11 lab=count7}
C {opin.sym} 5420 -200 0 0 {name=p12 lab=count8}
C {iopin.sym} 200 -640 0 0 {name=p13 lab=vdd}
C {iopin.sym} 200 -600 0 0 {name=p14 lab=vss}

T {enable phases} 340 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l2 lab=vdd}
T {minimum, P twice N} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l4 lab=vss}
T {minimum, P twice N} 460 -230 0 0 0.2 0.2 {}
N 200 -320 380 -320 {lab=en}
N 380 -400 380 -320 {lab=en}
N 380 -320 380 -240 {lab=en}
N 420 -370 420 -320 {lab=enb}
N 420 -320 420 -270 {lab=enb}
N 420 -320 520 -320 {lab=enb}
C {lab_pin.sym} 520 -320 0 1 {name=l5 lab=enb}

T {clear line} 340 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
T {minimum, P twice N} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l9 lab=vss}
T {minimum, P twice N} 360 220 0 0 0.2 0.2 {}
N 200 80 380 80 {lab=clr}
N 380 0 380 80 {lab=clr}
N 380 80 380 160 {lab=clr}
N 420 30 420 80 {lab=clrb_i}
N 420 80 420 130 {lab=clrb_i}
N 420 80 580 80 {lab=clrb_i}
C {lab_pin.sym} 420 80 0 1 {name=l10 lab=clrb_i}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {drives the clear line of nine bits} 560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 620 160 0 1 {name=l14 lab=vss}
T {drives the clear line of nine bits} 560 260 0 0 0.2 0.2 {}
N 580 0 580 80 {lab=clrb_i}
N 580 80 580 160 {lab=clrb_i}
N 620 30 620 80 {lab=rst}
N 620 80 620 130 {lab=rst}
N 620 80 740 80 {lab=rst}
C {lab_pin.sym} 740 80 0 1 {name=l15 lab=rst}
C {capa.sym} 740 110 0 0 {name=cw_rst m=1 value=8f}
C {lab_pin.sym} 740 140 0 0 {name=l16 lab=vss}
T {clear line along nine bits} 780 100 0 0 0.2 0.2 {}

T {first bit data: own state while en is low} 900 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1020 -400 0 1 {name=l18 lab=vdd}
T {minimum transmission gate} 1100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1020 -240 0 1 {name=l20 lab=vss}
T {minimum transmission gate} 1100 -260 0 0 0.2 0.2 {}
N 940 -320 1020 -320 {lab=count0}
N 1020 -370 1020 -320 {lab=count0}
N 1020 -320 1020 -270 {lab=count0}
N 1020 -430 1080 -430 {lab=data0}
N 1080 -430 1080 -320 {lab=data0}
N 1080 -320 1080 -210 {lab=data0}
N 1020 -210 1080 -210 {lab=data0}
N 1080 -210 1080 -30 {lab=data0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vdd}
T {minimum transmission gate} 1100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l23 lab=en}
C {lab_pin.sym} 1020 160 0 1 {name=l24 lab=vss}
T {minimum transmission gate} 1100 200 0 0 0.2 0.2 {}
N 940 80 1020 80 {lab=carry0}
N 1020 30 1020 80 {lab=carry0}
N 1020 80 1020 130 {lab=carry0}
N 1020 -30 1080 -30 {lab=data0}
N 1080 -30 1080 80 {lab=data0}
N 1080 80 1080 190 {lab=data0}
N 1020 190 1080 190 {lab=data0}
N 1080 80 1240 80 {lab=data0}
N 1240 80 1240 0 {lab=data0}
N 1240 0 1320 0 {lab=data0}
C {lab_pin.sym} 1240 0 0 0 {name=l25 lab=data0}

C {dff.sym} 1400 0 0 0 {name=xbit0}
T {bit 0, counts fdiv2 while en is high} 1300 -140 0 0 0.2 0.2 {}
N 1200 -40 1320 -40 {lab=clk}
C {lab_pin.sym} 1320 40 0 0 {name=l26 lab=rst}
N 1400 -80 1400 -110 {lab=vdd}
C {lab_pin.sym} 1400 -110 0 0 {name=l27 lab=vdd}
N 1400 80 1400 110 {lab=vss}
C {lab_pin.sym} 1400 110 0 0 {name=l28 lab=vss}
N 1480 -40 1580 -40 {lab=count0}
N 1580 -40 1580 -200 {lab=count0}
N 1580 -200 1640 -200 {lab=count0}
N 1580 -200 1580 -480 {lab=count0}
N 1580 -480 940 -480 {lab=count0}
N 940 -480 940 -320 {lab=count0}
N 1480 40 1540 40 {lab=carry0}
C {lab_pin.sym} 1540 40 0 1 {name=l29 lab=carry0}
N 1540 40 1540 300 {lab=carry0}
N 1540 300 940 300 {lab=carry0}
N 940 300 940 80 {lab=carry0}
N 1540 40 1660 40 {lab=carry0}
N 1660 40 1660 -40 {lab=carry0}
N 1660 -40 1800 -40 {lab=carry0}

C {dff.sym} 1880 0 0 0 {name=xbit1}
T {bit 1, toggles as bit 0 falls} 1780 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 40 0 0 {name=l30 lab=rst}
N 1880 -80 1880 -110 {lab=vdd}
C {lab_pin.sym} 1880 -110 0 0 {name=l31 lab=vdd}
N 1880 80 1880 110 {lab=vss}
C {lab_pin.sym} 1880 110 0 0 {name=l32 lab=vss}
N 1960 -40 2060 -40 {lab=count1}
N 2060 -40 2060 -200 {lab=count1}
N 1960 40 2020 40 {lab=carry1}
C {lab_pin.sym} 2020 40 0 1 {name=l33 lab=carry1}
N 2020 40 2020 140 {lab=carry1}
N 2020 140 1770 140 {lab=carry1}
N 1770 140 1770 0 {lab=carry1}
N 1770 0 1800 0 {lab=carry1}
N 2020 40 2140 40 {lab=carry1}
N 2140 40 2140 -40 {lab=carry1}
N 2140 -40 2280 -40 {lab=carry1}

C {dff.sym} 2360 0 0 0 {name=xbit2}
T {bit 2, toggles as bit 1 falls} 2260 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 40 0 0 {name=l34 lab=rst}
N 2360 -80 2360 -110 {lab=vdd}
C {lab_pin.sym} 2360 -110 0 0 {name=l35 lab=vdd}
N 2360 80 2360 110 {lab=vss}
C {lab_pin.sym} 2360 110 0 0 {name=l36 lab=vss}
N 2440 -40 2540 -40 {lab=count2}
N 2540 -40 2540 -200 {lab=count2}
N 2440 40 2500 40 {lab=carry2}
C {lab_pin.sym} 2500 40 0 1 {name=l37 lab=carry2}
N 2500 40 2500 140 {lab=carry2}
N 2500 140 2250 140 {lab=carry2}
N 2250 140 2250 0 {lab=carry2}
N 2250 0 2280 0 {lab=carry2}
N 2500 40 2620 40 {lab=carry2}
N 2620 40 2620 -40 {lab=carry2}
N 2620 -40 2760 -40 {lab=carry2}

C {dff.sym} 2840 0 0 0 {name=xbit3}
T {bit 3, toggles as bit 2 falls} 2740 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 40 0 0 {name=l38 lab=rst}
N 2840 -80 2840 -110 {lab=vdd}
C {lab_pin.sym} 2840 -110 0 0 {name=l39 lab=vdd}
N 2840 80 2840 110 {lab=vss}
C {lab_pin.sym} 2840 110 0 0 {name=l40 lab=vss}
N 2920 -40 3020 -40 {lab=count3}
N 3020 -40 3020 -200 {lab=count3}
N 2920 40 2980 40 {lab=carry3}
C {lab_pin.sym} 2980 40 0 1 {name=l41 lab=carry3}
N 2980 40 2980 140 {lab=carry3}
N 2980 140 2730 140 {lab=carry3}
N 2730 140 2730 0 {lab=carry3}
N 2730 0 2760 0 {lab=carry3}
N 2980 40 3100 40 {lab=carry3}
N 3100 40 3100 -40 {lab=carry3}
N 3100 -40 3240 -40 {lab=carry3}

C {dff.sym} 3320 0 0 0 {name=xbit4}
T {bit 4, toggles as bit 3 falls} 3220 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 40 0 0 {name=l42 lab=rst}
N 3320 -80 3320 -110 {lab=vdd}
C {lab_pin.sym} 3320 -110 0 0 {name=l43 lab=vdd}
N 3320 80 3320 110 {lab=vss}
C {lab_pin.sym} 3320 110 0 0 {name=l44 lab=vss}
N 3400 -40 3500 -40 {lab=count4}
N 3500 -40 3500 -200 {lab=count4}
N 3400 40 3460 40 {lab=carry4}
C {lab_pin.sym} 3460 40 0 1 {name=l45 lab=carry4}
N 3460 40 3460 140 {lab=carry4}
N 3460 140 3210 140 {lab=carry4}
N 3210 140 3210 0 {lab=carry4}
N 3210 0 3240 0 {lab=carry4}
N 3460 40 3580 40 {lab=carry4}
N 3580 40 3580 -40 {lab=carry4}
N 3580 -40 3720 -40 {lab=carry4}

C {dff.sym} 3800 0 0 0 {name=xbit5}
T {bit 5, toggles as bit 4 falls} 3700 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 40 0 0 {name=l46 lab=rst}
N 3800 -80 3800 -110 {lab=vdd}
C {lab_pin.sym} 3800 -110 0 0 {name=l47 lab=vdd}
N 3800 80 3800 110 {lab=vss}
C {lab_pin.sym} 3800 110 0 0 {name=l48 lab=vss}
N 3880 -40 3980 -40 {lab=count5}
N 3980 -40 3980 -200 {lab=count5}
N 3880 40 3940 40 {lab=carry5}
C {lab_pin.sym} 3940 40 0 1 {name=l49 lab=carry5}
N 3940 40 3940 140 {lab=carry5}
N 3940 140 3690 140 {lab=carry5}
N 3690 140 3690 0 {lab=carry5}
N 3690 0 3720 0 {lab=carry5}
N 3940 40 4060 40 {lab=carry5}
N 4060 40 4060 -40 {lab=carry5}
N 4060 -40 4200 -40 {lab=carry5}

C {dff.sym} 4280 0 0 0 {name=xbit6}
T {bit 6, toggles as bit 5 falls} 4180 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 40 0 0 {name=l50 lab=rst}
N 4280 -80 4280 -110 {lab=vdd}
C {lab_pin.sym} 4280 -110 0 0 {name=l51 lab=vdd}
N 4280 80 4280 110 {lab=vss}
C {lab_pin.sym} 4280 110 0 0 {name=l52 lab=vss}
N 4360 -40 4460 -40 {lab=count6}
N 4460 -40 4460 -200 {lab=count6}
N 4360 40 4420 40 {lab=carry6}
C {lab_pin.sym} 4420 40 0 1 {name=l53 lab=carry6}
N 4420 40 4420 140 {lab=carry6}
N 4420 140 4170 140 {lab=carry6}
N 4170 140 4170 0 {lab=carry6}
N 4170 0 4200 0 {lab=carry6}
N 4420 40 4540 40 {lab=carry6}
N 4540 40 4540 -40 {lab=carry6}
N 4540 -40 4680 -40 {lab=carry6}

C {dff.sym} 4760 0 0 0 {name=xbit7}
T {bit 7, toggles as bit 6 falls} 4660 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4680 40 0 0 {name=l54 lab=rst}
N 4760 -80 4760 -110 {lab=vdd}
C {lab_pin.sym} 4760 -110 0 0 {name=l55 lab=vdd}
N 4760 80 4760 110 {lab=vss}
C {lab_pin.sym} 4760 110 0 0 {name=l56 lab=vss}
N 4840 -40 4940 -40 {lab=count7}
N 4940 -40 4940 -200 {lab=count7}
N 4840 40 4900 40 {lab=carry7}
C {lab_pin.sym} 4900 40 0 1 {name=l57 lab=carry7}
N 4900 40 4900 140 {lab=carry7}
N 4900 140 4650 140 {lab=carry7}
N 4650 140 4650 0 {lab=carry7}
N 4650 0 4680 0 {lab=carry7}
N 4900 40 5020 40 {lab=carry7}
N 5020 40 5020 -40 {lab=carry7}
N 5020 -40 5160 -40 {lab=carry7}

C {dff.sym} 5240 0 0 0 {name=xbit8}
T {bit 8, toggles as bit 7 falls} 5140 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 5160 40 0 0 {name=l58 lab=rst}
N 5240 -80 5240 -110 {lab=vdd}
C {lab_pin.sym} 5240 -110 0 0 {name=l59 lab=vdd}
N 5240 80 5240 110 {lab=vss}
C {lab_pin.sym} 5240 110 0 0 {name=l60 lab=vss}
N 5320 -40 5420 -40 {lab=count8}
N 5420 -40 5420 -200 {lab=count8}
N 5320 40 5380 40 {lab=carry8}
C {lab_pin.sym} 5380 40 0 1 {name=l61 lab=carry8}
N 5380 40 5380 140 {lab=carry8}
N 5380 140 5130 140 {lab=carry8}
N 5130 140 5130 0 {lab=carry8}
N 5130 0 5160 0 {lab=carry8}
