v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_core.sch  Complementary LC core with filtered tail mirror
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 2340 300 0 1 {name=p1 lab=tankp}
C {iopin.sym} 2960 300 0 0 {name=p2 lab=tankn}
C {ipin.sym} 520 460 0 0 {name=p3 lab=tail0}
C {ipin.sym} 720 460 0 0 {name=p4 lab=tail1}
C {ipin.sym} 920 460 0 0 {name=p5 lab=tail2}
C {ipin.sym} 1120 460 0 0 {name=p6 lab=tail3}
C {ipin.sym} 1900 600 0 0 {name=p7 lab=tail_fast}
C {iopin.sym} 180 460 3 0 {name=p8 lab=itail}
C {iopin.sym} 0 100 0 1 {name=p9 lab=vdd}
C {iopin.sym} 0 160 0 1 {name=p10 lab=vss}

T {reference diode} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 1 {name=MR L=1 W=40 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {40 units of 1/1 take ib_tail, 4 more than the 36 the DAC doubles, since the units see 1 V on their drains} 40 640 0 0 0.2 0.2 {}
N 180 460 180 540 {lab=itail}
N 180 540 180 570 {lab=itail}
N 180 540 240 540 {lab=itail}
N 240 540 240 600 {lab=itail}
N 220 600 240 600 {lab=itail}
N 240 600 240 680 {lab=itail}
C {lab_pin.sym} 180 600 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 180 630 0 0 {name=l2 lab=vss}

T {tail DAC on the reference side} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MU L=1 W=3 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {3 units always on, the core runs at code 0} 440 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 600 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 630 2 0 {name=l4 lab=vss}
N 420 380 420 570 {lab=sum}
C {lab_pin.sym} 420 380 0 0 {name=l36 lab=sum}
N 240 680 380 680 {lab=itail}
N 380 600 380 680 {lab=itail}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MU0 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {1 unit, code LSB} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 600 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 620 630 2 0 {name=l6 lab=vss}
N 380 680 580 680 {lab=itail}
N 580 600 580 680 {lab=itail}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drain switch, off the filtered line} 640 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 460 2 0 {name=l7 lab=vss}
N 520 460 580 460 {lab=tail0}
N 620 490 620 570 {lab=dac0}
C {lab_pin.sym} 620 490 2 0 {name=l37 lab=dac0}
N 620 380 620 430 {lab=sum}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MU1 L=1 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {2 units} 840 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 600 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 630 2 0 {name=l9 lab=vss}
N 580 680 780 680 {lab=itail}
N 780 600 780 680 {lab=itail}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drain switch} 840 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 460 2 0 {name=l10 lab=vss}
N 720 460 780 460 {lab=tail1}
N 820 490 820 570 {lab=dac1}
C {lab_pin.sym} 820 490 2 0 {name=l38 lab=dac1}
N 820 380 820 430 {lab=sum}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MU2 L=1 W=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {4 units} 1040 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 600 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 630 2 0 {name=l12 lab=vss}
N 780 680 980 680 {lab=itail}
N 980 600 980 680 {lab=itail}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drain switch} 1040 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 460 2 0 {name=l13 lab=vss}
N 920 460 980 460 {lab=tail2}
N 1020 490 1020 570 {lab=dac2}
C {lab_pin.sym} 1020 490 2 0 {name=l39 lab=dac2}
N 1020 380 1020 430 {lab=sum}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MU3 L=1 W=8 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {8 units, code MSB} 1240 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 600 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 630 2 0 {name=l15 lab=vss}
N 980 680 1180 680 {lab=itail}
N 1180 600 1180 680 {lab=itail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drain switch, 11 uA at most} 1240 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 460 2 0 {name=l16 lab=vss}
N 1120 460 1180 460 {lab=tail3}
N 1220 490 1220 570 {lab=dac3}
C {lab_pin.sym} 1220 490 2 0 {name=l40 lab=dac3}
N 1220 380 1220 430 {lab=sum}

N 420 380 620 380 {lab=sum}
N 620 380 820 380 {lab=sum}
N 820 380 1020 380 {lab=sum}
N 1020 380 1220 380 {lab=sum}
N 1220 380 1380 380 {lab=sum}
N 1380 320 1380 380 {lab=sum}

T {PMOS mirror into the mirror diode} 1300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 1 {name=MPD L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {DAC sum, 25 uA at code 15} 1200 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l18 lab=vdd}
N 1380 290 1380 320 {lab=sum}
N 1380 320 1460 320 {lab=sum}
N 1460 260 1460 320 {lab=sum}
N 1420 260 1460 260 {lab=sum}
N 1460 260 1540 260 {lab=sum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MPM L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {4 x MPD, twice ib_tail into the diode at code 15} 1600 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 230 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 260 2 0 {name=l20 lab=vdd}
N 1580 290 1580 540 {lab=line}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 1 {name=MD L=0.25 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {mirror diode, tail density, 1:72} 1420 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 600 0 0 {name=l21 lab=vss}
N 1580 630 1580 660 {lab=diode_source}
C {sky130_fd_pr/res_generic_po.sym} 1580 690 0 0 {name=RD W=1 L=17.93 model=res_generic_po spiceprefix=X mult=1}
T {72 x RT, keeps the 1:72 ratio} 1380 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 720 0 0 {name=l22 lab=vss}
N 1580 540 1580 570 {lab=line}
N 1580 540 1640 540 {lab=line}
N 1640 540 1640 600 {lab=line}
C {lab_pin.sym} 1640 540 0 0 {name=l41 lab=line}
N 1620 600 1640 600 {lab=line}

T {gate-line filter} 1760 -100 0 0 0.3 0.3 {}
N 1640 540 1800 540 {lab=line}
N 1800 540 1800 570 {lab=line}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RF W=0.35 L=20000 model=res_high_po spiceprefix=X mult=1}
T {20 M, its noise through CF sets the line noise at 1 MHz} 1700 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 600 0 0 {name=l23 lab=vss}
N 1800 630 1800 660 {lab=gate}
N 1800 660 2020 660 {lab=gate}
N 1800 540 2020 540 {lab=line}
N 2020 540 2020 570 {lab=line}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bypass while the trim steps. Its p-well sits on the line in deep n-well, so no junction leaks from the filtered node} 1940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 600 2 0 {name=l24 lab=line}
N 1900 600 1980 600 {lab=tail_fast}
N 2020 630 2020 660 {lab=gate}
N 2020 660 2200 660 {lab=gate}
N 2200 660 2200 690 {lab=gate}
C {lab_pin.sym} 2200 660 0 0 {name=l42 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 720 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
T {50 pF, corner near 150 Hz, under the resistor} 2230 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 750 0 0 {name=l25 lab=vss}

T {tail} 2300 -100 0 0 0.3 0.3 {}
N 2200 660 2380 660 {lab=gate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 660 0 0 {name=MT L=0.25 W=720 nf=144 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {72 x MD, 7.2 mA at code 15} 2440 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 660 2 0 {name=l26 lab=vss}
N 2420 690 2420 720 {lab=tail_source}
C {sky130_fd_pr/res_generic_po.sym} 2420 750 0 0 {name=RT W=100 L=24.9 model=res_generic_po spiceprefix=X mult=1}
T {12 ohm, degenerates the tail's channel noise} 2440 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 780 2 0 {name=l27 lab=vss}
N 2420 500 2420 630 {lab=tail}
N 2420 500 2520 500 {lab=tail}
N 2520 500 2650 500 {lab=tail}
N 2650 500 2780 500 {lab=tail}
C {lab_pin.sym} 2650 500 0 0 {name=l43 lab=tail}
N 2520 470 2520 500 {lab=tail}
N 2780 470 2780 500 {lab=tail}
C {capa.sym} 2650 530 0 0 {name=cw_tail m=1 value=10f}
T {common source rail} 2670 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2650 560 0 0 {name=l28 lab=vss}

T {cross-coupled pairs} 2500 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 440 0 0 {name=MN1 L=0.15 W=140 nf=28 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT for tail headroom, width from the sweep} 2300 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 440 2 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 440 0 1 {name=MN2 L=0.15 W=140 nf=28 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT for tail headroom, width from the sweep} 2840 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 440 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 240 0 0 {name=MP1 L=0.15 W=364 nf=73 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.6 x the NMOS width, from the sweep} 2300 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 240 2 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 240 0 1 {name=MP2 L=0.15 W=364 nf=73 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.6 x the NMOS width, from the sweep} 2840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 240 0 0 {name=l32 lab=vdd}
N 2520 210 2520 180 {lab=vdd}
N 2520 180 2780 180 {lab=vdd}
N 2780 180 2780 210 {lab=vdd}
C {lab_pin.sym} 2520 180 0 0 {name=l33 lab=vdd}

N 2520 270 2520 300 {lab=tankp}
N 2520 300 2520 360 {lab=tankp}
N 2520 360 2520 410 {lab=tankp}
N 2780 270 2780 300 {lab=tankn}
N 2780 300 2780 380 {lab=tankn}
N 2780 380 2780 410 {lab=tankn}
N 2480 240 2480 380 {lab=tankn}
N 2480 380 2480 440 {lab=tankn}
N 2480 380 2780 380 {lab=tankn}
N 2820 240 2820 360 {lab=tankp}
N 2820 360 2820 440 {lab=tankp}
N 2520 360 2820 360 {lab=tankp}

N 2340 300 2400 300 {lab=tankp}
N 2400 300 2520 300 {lab=tankp}
C {capa.sym} 2400 330 0 0 {name=cw_tankp m=1 value=20f}
T {core to coil route} 2300 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 360 0 0 {name=l34 lab=vss}
N 2780 300 2900 300 {lab=tankn}
N 2900 300 2960 300 {lab=tankn}
C {capa.sym} 2900 330 0 0 {name=cw_tankn m=1 value=20f}
T {core to coil route} 2920 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 360 0 0 {name=l35 lab=vss}
