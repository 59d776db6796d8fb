v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tspc_div2.sch  TSPC divide-by-2 with reset
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=rst}
C {opin.sym} -600 -120 0 0 {name=p3 lab=q}
C {opin.sym} -600 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage, data is the fed-back output} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {first stage} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=c}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {first stage} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {reset blocks precharge} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {precharge, two in series} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=n3}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {evaluate stack} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=n3}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {evaluate stack} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=b}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {reset holds b low, so c high and q low} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=c}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=b}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {output stage} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=c}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=n4}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {output stack} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {output stack} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=c}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {output inverter} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=c}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {output inverter} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=q}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {small, qb is lightly loaded} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=q}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {small} 840 540 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=cw_q m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=vss}
T {route to the next stage} 1240 540 0 0 0.2 0.2 {}
