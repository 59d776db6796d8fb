v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_buf.sch  Two-stage CML output buffer
------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 160 0 0 {name=p2 lab=inn}
C {opin.sym} 1660 -40 0 0 {name=p3 lab=outp}
C {opin.sym} 1660 10 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 300 0 1 {name=p5 lab=ibias}
C {iopin.sym} 0 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 460 0 1 {name=p7 lab=vss}

N 0 -300 1660 -300 {lab=vdd}
N 0 460 1660 460 {lab=vss}

T {AC coupling and gate bias} 0 -400 0 0 0.3 0.3 {}
N 0 -100 200 -100 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -70 0 0 {name=CAP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, the tank's common mode moves with corner} 220 -90 0 0 0.2 0.2 {}
N 200 -40 200 60 {lab=gp}
N 200 60 300 60 {lab=gp}
N 300 60 580 60 {lab=gp}
C {lab_pin.sym} 200 60 0 0 {name=l1 lab=gp}
C {sky130_fd_pr/res_high_po.sym} 300 90 0 0 {name=RGP W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
T {high-pass near 40 MHz} 320 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 90 0 0 {name=l2 lab=vss}
N 300 120 300 160 {lab=vb}
N 0 160 120 160 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 190 0 0 {name=CAN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, as CAP} 20 200 0 0 0.2 0.2 {}
N 120 220 120 260 {lab=gn}
N 120 260 300 260 {lab=gn}
N 300 260 780 260 {lab=gn}
C {lab_pin.sym} 120 260 0 0 {name=l3 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 300 230 2 0 {name=RGN W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
T {high-pass near 40 MHz} 320 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 230 2 0 {name=l4 lab=vss}
N 300 200 300 160 {lab=vb}
N 300 160 400 160 {lab=vb}
N 400 160 480 160 {lab=vb}
C {lab_pin.sym} 300 160 0 0 {name=l5 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 190 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {holds vb against the gate kickback} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 220 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 130 0 0 {name=RBT W=0.69 L=127.5 model=res_high_po spiceprefix=X mult=1}
T {vb = 0.66 vdd, so the first tail keeps its headroom at ss and -40 C} 500 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 460 130 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 190 0 0 {name=RBB W=0.69 L=247.5 model=res_high_po spiceprefix=X mult=1}
T {about 10 uA in the divider} 500 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 190 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l10 lab=vss}

T {first stage} 600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 620 -100 0 0 {name=R1N W=3 L=9 model=res_high_po spiceprefix=X mult=1}
T {W 3, less load on an} 640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -100 0 0 {name=l11 lab=vss}
N 620 -300 620 -130 {lab=vdd}
N 620 -70 620 -20 {lab=an}
N 620 -20 620 30 {lab=an}
C {lab_pin.sym} 620 -20 0 0 {name=l12 lab=an}
C {sky130_fd_pr/res_high_po.sym} 840 -100 0 0 {name=R1P W=3 L=9 model=res_high_po spiceprefix=X mult=1}
T {1.45 Vppd or more on ap and an, the second pair switches fully} 860 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -100 0 0 {name=l13 lab=vss}
N 840 -300 840 -130 {lab=vdd}
N 840 -70 840 0 {lab=ap}
N 840 0 840 30 {lab=ap}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=M1P L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, a lower Vgs leaves the tail its headroom} 520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 60 2 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 60 0 0 {name=M1N L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switches at the least tank swing} 860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 60 2 0 {name=l15 lab=vss}
N 780 260 780 60 {lab=gn}
N 780 60 800 60 {lab=gn}
N 620 90 620 120 {lab=t1}
N 840 90 840 120 {lab=t1}
N 620 120 730 120 {lab=t1}
N 730 120 840 120 {lab=t1}
N 730 120 730 330 {lab=t1}
C {lab_pin.sym} 730 120 2 0 {name=l16 lab=t1}
C {sky130_fd_pr/nfet_01v8.sym} 710 360 0 0 {name=MT1 L=1 W=2 nf=1 mult=72 model=nfet_01v8 spiceprefix=X}
T {72 units, 0.91 mA, enough for the first stage's swing into R1} 750 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 360 2 0 {name=l17 lab=vss}
N 730 390 730 460 {lab=vss}

T {tail mirror} 0 520 0 0 0.3 0.3 {}
N 0 300 100 300 {lab=ibias}
N 100 300 100 330 {lab=ibias}
N 100 300 160 300 {lab=ibias}
N 160 300 160 360 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 1 {name=MB0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {receiving diode, one tail unit at 13.4 uA. Units of 2/1 keep its mismatch near that of the old 4/0.5 diode} 20 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 360 0 0 {name=l18 lab=vss}
N 100 390 100 460 {lab=vss}
N 140 360 160 360 {lab=ibias}
N 160 360 160 420 {lab=ibias}
N 160 420 650 420 {lab=ibias}
N 650 420 650 360 {lab=ibias}
N 650 360 690 360 {lab=ibias}
N 650 420 1150 420 {lab=ibias}
N 1150 420 1150 360 {lab=ibias}
N 1150 360 1180 360 {lab=ibias}

T {second stage} 1100 -400 0 0 0.3 0.3 {}
N 840 0 960 0 {lab=ap}
N 960 0 960 60 {lab=ap}
N 960 60 1000 60 {lab=ap}
N 1000 60 1080 60 {lab=ap}
C {lab_pin.sym} 960 0 2 0 {name=l19 lab=ap}
C {capa.sym} 1000 90 0 0 {name=cw_ap m=1 value=5f}
T {stage route} 1010 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 120 0 0 {name=l20 lab=vss}
N 620 -20 1200 -20 {lab=an}
N 1200 -20 1240 -20 {lab=an}
N 1240 -20 1240 60 {lab=an}
N 1240 60 1280 60 {lab=an}
C {capa.sym} 1200 -50 2 0 {name=cw_an m=1 value=5f}
T {stage route} 1160 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -80 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 -100 0 0 {name=R2N W=20 L=12 model=res_high_po spiceprefix=X mult=1}
T {W 20 for the 2.2 mA it carries} 980 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -100 0 0 {name=l22 lab=vss}
N 1120 -300 1120 -130 {lab=vdd}
N 1120 -70 1120 10 {lab=outn}
N 1120 10 1120 30 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1320 -100 0 0 {name=R2P W=20 L=12 model=res_high_po spiceprefix=X mult=1}
T {as R2N} 1340 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -100 0 0 {name=l23 lab=vss}
N 1320 -300 1320 -130 {lab=vdd}
N 1320 -70 1320 -40 {lab=outp}
N 1320 -40 1320 30 {lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=M2P L=0.15 W=32 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT 32 um, steers the whole tail on 1.45 Vppd} 1020 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 60 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 60 0 0 {name=M2N L=0.15 W=32 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M2P} 1340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 60 2 0 {name=l25 lab=vss}
N 1120 90 1120 120 {lab=t2}
N 1320 90 1320 120 {lab=t2}
N 1120 120 1220 120 {lab=t2}
N 1220 120 1320 120 {lab=t2}
N 1220 120 1220 330 {lab=t2}
C {lab_pin.sym} 1220 120 2 0 {name=l26 lab=t2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MT2 L=1 W=2 nf=1 mult=310 model=nfet_01v8 spiceprefix=X}
T {310 units, 4.0 mA. The output slews into 250 fF, so the swing follows this current.
Set so that power at tt stays under 10 mW over the mirror's mismatch} 1240 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 360 2 0 {name=l27 lab=vss}
N 1220 390 1220 460 {lab=vss}

T {outputs} 1500 -400 0 0 0.3 0.3 {}
N 1320 -40 1500 -40 {lab=outp}
N 1500 -40 1660 -40 {lab=outp}
C {capa.sym} 1500 -70 2 0 {name=cw_outp m=1 value=20f}
T {route to the converter pin} 1520 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -100 0 0 {name=l28 lab=vss}
N 1120 10 1560 10 {lab=outn}
N 1560 10 1660 10 {lab=outn}
C {capa.sym} 1560 40 0 0 {name=cw_outn m=1 value=20f}
T {route to the converter pin} 1580 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 70 0 0 {name=l29 lab=vss}
