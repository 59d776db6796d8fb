v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
peakdet.sch  Tank amplitude detector and comparator
------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=tankp}
C {iopin.sym} 0 400 0 1 {name=p2 lab=tankn}
C {opin.sym} 3400 -100 0 0 {name=p3 lab=amp_low}
C {iopin.sym} 0 1000 0 1 {name=p4 lab=ibias}
C {iopin.sym} 0 -740 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -700 0 1 {name=p6 lab=vss}

T {AC coupling} 100 -160 0 0 0.3 0.3 {}
N 0 0 100 0 {lab=tankp}
N 100 0 200 0 {lab=tankp}
C {capa.sym} 100 30 0 0 {name=cw_tankp m=1 value=5f}
T {tap from the tank} 20 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 60 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 0 3 0 {name=CCP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF: AC coupling, so the tank
common mode leaves the trip alone;
3 % loss against the follower gates} 100 -130 0 0 0.2 0.2 {}
N 260 0 400 0 {lab=gp}
N 400 0 980 0 {lab=gp}
N 400 0 400 70 {lab=gp}
C {sky130_fd_pr/res_high_po.sym} 400 100 2 0 {name=RBP W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {about 110 kohm: centres gp
on vc, 9 uS on the tank,
60 ns with CCP} 430 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 100 2 0 {name=l2 lab=vss}
N 400 130 400 200 {lab=vc}
N 400 200 400 270 {lab=vc}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RBN W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {matches RBP} 420 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l3 lab=vss}
N 400 330 400 400 {lab=gn}

N 0 400 100 400 {lab=tankn}
N 100 400 200 400 {lab=tankn}
C {capa.sym} 100 430 0 0 {name=cw_tankn m=1 value=5f}
T {tap from the tank} 20 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 460 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 400 3 0 {name=CCN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {matches CCP} 200 440 0 0 0.2 0.2 {}
N 260 400 400 400 {lab=gn}
N 400 400 1140 400 {lab=gn}

T {trip divider} 620 -660 0 0 0.3 0.3 {}
N 400 200 520 200 {lab=vc}
N 520 200 700 200 {lab=vc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 230 0 0 {name=CVC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds the replica centre} 440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 260 0 0 {name=l5 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=RT1 W=0.69 L=14.1 model=res_high_po spiceprefix=X mult=1}
T {with RT3, g1 - g2 = 0.935 vdd: trip at
85.6 % of the voltage-limited amplitude} 720 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -530 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l7 lab=vss}
N 700 -470 700 -400 {lab=g1}
N 700 -400 700 70 {lab=g1}
N 700 -400 800 -400 {lab=g1}
N 800 -400 1680 -400 {lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -370 0 0 {name=CG1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filters the divider} 820 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -340 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RT2A W=0.69 L=333 model=res_high_po spiceprefix=X mult=1}
T {upper half; the midpoint vc
is the replica centre} 720 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=vss}
N 700 130 700 200 {lab=vc}
N 700 200 700 240 {lab=vc}
C {sky130_fd_pr/res_high_po.sym} 700 270 0 0 {name=RT2B W=0.69 L=333 model=res_high_po spiceprefix=X mult=1}
T {lower half, matches RT2A} 720 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 270 0 0 {name=l10 lab=vss}
N 700 300 700 700 {lab=g2}
N 700 700 700 770 {lab=g2}
N 700 700 800 700 {lab=g2}
N 800 700 1680 700 {lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 730 0 0 {name=CG2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filters the divider} 820 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 760 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=RT3 W=0.69 L=32.5 model=res_high_po spiceprefix=X mult=1}
T {longer than RT1 for headroom on pair B} 720 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 800 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 700 830 0 0 {name=l13 lab=vss}

T {peak followers} 960 -660 0 0 0.3 0.3 {}
N 980 -200 980 0 {lab=gp}
N 980 0 980 600 {lab=gp}
N 1140 -200 1140 400 {lab=gn}
N 1140 400 1140 600 {lab=gn}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MU1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate on the coupled node gp;
wide enough to refill the hold
near the crest; deep n-well,
body at the source} 870 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l14 lab=vdd}
N 1020 -200 1060 -200 {lab=u}
N 1060 -200 1060 -140 {lab=u}
N 1020 -170 1020 -140 {lab=u}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -200 0 0 {name=MU2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {deep n-well, body at the source} 1230 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -230 0 0 {name=l15 lab=vdd}
N 1180 -200 1220 -200 {lab=u}
N 1220 -200 1220 -140 {lab=u}
N 1180 -170 1180 -140 {lab=u}
N 1020 -140 1060 -140 {lab=u}
N 1060 -140 1180 -140 {lab=u}
N 1180 -140 1220 -140 {lab=u}
N 1220 -140 1300 -140 {lab=u}
N 1300 -140 1420 -140 {lab=u}
N 1420 -140 1500 -140 {lab=u}
N 1420 -140 1420 -110 {lab=u}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -110 0 0 {name=CU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF hold: settles in 4 ns from
the kick, 5 mV droop a half cycle} 1160 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -80 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MSU L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/10 of MB0, 5 uA} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -80 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1420 -80 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 1420 -50 2 0 {name=l19 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=ML1 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {own well at the source, no body effect} 860 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 0 {name=l20 lab=vss}
N 1020 600 1060 600 {lab=l}
N 1060 600 1060 540 {lab=l}
N 1020 570 1020 540 {lab=l}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=ML2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML1} 1200 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 630 0 0 {name=l21 lab=vss}
N 1180 600 1220 600 {lab=l}
N 1220 600 1220 540 {lab=l}
N 1180 570 1180 540 {lab=l}
N 1020 540 1060 540 {lab=l}
N 1060 540 1180 540 {lab=l}
N 1180 540 1220 540 {lab=l}
N 1220 540 1300 540 {lab=l}
N 1300 540 1420 540 {lab=l}
N 1420 540 1500 540 {lab=l}
N 1420 510 1420 540 {lab=l}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 570 0 0 {name=CL model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF hold, as CU} 1260 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 600 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 1 {name=MPL L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {trough detector source, 5 uA} 1300 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 450 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l24 lab=vdd}
N 1460 480 1560 480 {lab=pm}

C {sky130_fd_pr/pfet_01v8.sym} 1580 480 0 0 {name=MPD L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS source diode} 1620 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 450 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 480 2 0 {name=l26 lab=vdd}
N 1560 480 1560 530 {lab=pm}
N 1560 530 1600 530 {lab=pm}
N 1600 510 1600 530 {lab=pm}
N 1600 530 1600 560 {lab=pm}
N 1600 530 1660 530 {lab=pm}
N 1660 530 1660 580 {lab=pm}
N 1660 580 1680 580 {lab=pm}
C {sky130_fd_pr/nfet_01v8.sym} 1580 590 0 0 {name=MSP L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA for the PMOS sources} 1480 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 590 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1600 590 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 1600 620 2 0 {name=l29 lab=vss}

T {replica followers} 1640 -660 0 0 0.3 0.3 {}
N 1680 -400 1680 -300 {lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MUR L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {3/16 of MU1: its extra drop offsets the rectifier
drop, less than at 1/8, so the trip share rises
1.3 % more from tt to slow and follows the
voltage limit there} 1640 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -330 0 0 {name=l30 lab=vdd}
N 1720 -300 1760 -300 {lab=ur}
N 1760 -300 1760 -240 {lab=ur}
N 1720 -270 1720 -240 {lab=ur}
N 1720 -240 1760 -240 {lab=ur}
N 1760 -240 1860 -240 {lab=ur}
N 1860 -240 1960 -240 {lab=ur}
N 1720 -240 1720 -150 {lab=ur}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -210 0 0 {name=CUR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matches CU} 1880 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -180 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -120 0 0 {name=MSUR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica sink, 5 uA} 1740 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -120 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1720 -120 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 1720 -90 2 0 {name=l34 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1700 580 0 0 {name=MPLR L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {replica source, 5 uA} 1740 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 550 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1720 580 2 0 {name=l36 lab=vdd}
N 1720 610 1720 640 {lab=lr}
N 1720 640 1760 640 {lab=lr}
N 1760 640 1860 640 {lab=lr}
N 1860 640 1960 640 {lab=lr}
N 1720 640 1720 670 {lab=lr}
N 1720 700 1760 700 {lab=lr}
N 1760 700 1760 640 {lab=lr}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=MLR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/16 of ML1, as MUR} 1740 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 730 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 670 0 0 {name=CLR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {matches CL} 1880 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 700 0 0 {name=l38 lab=vss}

T {window comparator} 2200 -660 0 0 0.3 0.3 {}
N 1500 -140 1500 0 {lab=u}
N 1500 0 2280 0 {lab=u}
N 1960 -240 1960 -80 {lab=ur}
N 1960 -80 2500 -80 {lab=ur}
N 2500 -80 2500 0 {lab=ur}
N 2500 0 2540 0 {lab=ur}
N 1960 640 1960 300 {lab=lr}
N 1960 300 2180 300 {lab=lr}
N 1500 540 1500 380 {lab=l}
N 1500 380 2640 380 {lab=l}
N 2640 380 2640 300 {lab=l}
N 2640 300 2660 300 {lab=l}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MPX L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror load} 2200 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -270 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2320 -240 2 0 {name=l40 lab=vdd}
N 2280 -300 2280 -240 {lab=x}
N 2280 -240 2280 -180 {lab=x}
N 2280 -180 2320 -180 {lab=x}
N 2320 -210 2320 -180 {lab=x}
N 2320 -180 2320 -140 {lab=x}
N 2320 -140 2320 -30 {lab=x}
N 2220 -140 2320 -140 {lab=x}
N 2280 -300 2540 -300 {lab=x}
N 2540 -300 2540 -240 {lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -240 0 0 {name=MPY L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror load} 2600 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -270 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2580 -240 2 0 {name=l42 lab=vdd}
N 2580 -210 2580 -140 {lab=y}
N 2580 -140 2580 -30 {lab=y}
N 2580 -140 2700 -140 {lab=y}
N 2700 -140 2800 -140 {lab=y}

C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair A} 2340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 0 2 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair A} 2600 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 0 2 0 {name=l44 lab=vss}
N 2320 30 2320 60 {lab=ta}
N 2320 60 2440 60 {lab=ta}
N 2440 60 2580 60 {lab=ta}
N 2580 60 2580 30 {lab=ta}
N 2440 60 2440 90 {lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} 2420 120 0 0 {name=MTA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA tail, speed is not needed} 2460 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 120 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 2440 120 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 2440 150 2 0 {name=l47 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MB1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair B} 2240 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 300 2 0 {name=l48 lab=vss}
N 2220 270 2220 -140 {lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 2680 300 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pair B} 2720 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 300 2 0 {name=l49 lab=vss}
N 2700 270 2700 -140 {lab=y}
N 2220 330 2220 360 {lab=tb}
N 2220 360 2460 360 {lab=tb}
N 2460 360 2700 360 {lab=tb}
N 2700 360 2700 330 {lab=tb}
N 2460 360 2460 390 {lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 2440 420 0 0 {name=MTB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA tail} 2480 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 420 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 2460 420 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 2460 450 2 0 {name=l52 lab=vss}

T {output} 2800 -660 0 0 0.3 0.3 {}
N 2800 -140 2800 -200 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -200 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second stage} 2780 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 -230 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2840 -200 2 0 {name=l54 lab=vdd}
N 2840 -170 2840 -100 {lab=z}
N 2840 -100 2840 -70 {lab=z}
N 2840 -100 2940 -100 {lab=z}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -40 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {second stage sink, 5 uA} 2740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -40 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 2840 -40 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 2840 -10 2 0 {name=l57 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2960 -160 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 2940 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -190 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2980 -160 2 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -40 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2940 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -40 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 2980 -10 2 0 {name=l61 lab=vss}
N 2940 -160 2940 -100 {lab=z}
N 2940 -100 2940 -40 {lab=z}
N 2980 -130 2980 -100 {lab=zb}
N 2980 -100 2980 -70 {lab=zb}
N 2980 -100 3100 -100 {lab=zb}

C {sky130_fd_pr/pfet_01v8.sym} 3120 -160 0 0 {name=MPI2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the route to the logic} 3100 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 -190 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 3140 -160 2 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -40 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the route to the logic} 3100 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 -40 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 3140 -10 2 0 {name=l65 lab=vss}
N 3100 -160 3100 -100 {lab=zb}
N 3100 -100 3100 -40 {lab=zb}
N 3140 -130 3140 -100 {lab=amp_low}
N 3140 -100 3140 -70 {lab=amp_low}
N 3140 -100 3240 -100 {lab=amp_low}
N 3240 -100 3400 -100 {lab=amp_low}
N 3240 -100 3240 -70 {lab=amp_low}
C {capa.sym} 3240 -40 0 0 {name=cw_amp_low m=1 value=10f}
T {route to the logic} 3260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 -10 0 0 {name=l66 lab=vss}

T {bias mirror} 100 880 0 0 0.3 0.3 {}
N 0 1000 180 1000 {lab=ibias}
N 180 1000 220 1000 {lab=ibias}
N 220 1000 220 1030 {lab=ibias}
N 180 1000 180 1060 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MB0 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {receiving diode, 50 uA} 260 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1060 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1090 2 0 {name=l68 lab=vss}
