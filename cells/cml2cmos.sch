v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml2cmos.sch  CML to rail-to-rail converter
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {AC coupling, moves the input down from 1.5 V} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=gn}
T {AC coupling} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=vss}
T {gate bias} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l8 lab=vg}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vss}
T {gate bias} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=vss}
T {gate bias at 0.66 vdd keeps the tail saturated} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 2000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=vss}
T {bias divider} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {50 uA diode} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=0.5 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {tail x4, 200 uA for fast slewing} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {input pair, steers fully at the CML swing} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {input pair} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
T {mirror diode, x2 swings nearly rail to rail} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vdd}
T {mirror output} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {first inverter, ratio trimmed for 50 % duty over corners} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M8 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=y}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=x2}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vdd}
T {first inverter} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=y}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
T {driver for the TSPC clock} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=y}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vdd}
T {driver} 1240 540 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=cw_out m=1 value=3f}
C {lab_pin.sym} 1600 570 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1600 630 0 0 {name=l58 lab=vss}
T {route to the first TSPC} 1640 540 0 0 0.2 0.2 {}
