v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml2cmos.sch  CML to rail-to-rail converter
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 480 0 0 {name=p2 lab=inn}
C {opin.sym} 1080 220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 560 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 60 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 700 0 1 {name=p6 lab=vss}
N -400 60 320 60 {lab=vdd}
N 320 60 480 60 {lab=vdd}
N 480 60 700 60 {lab=vdd}
N 700 60 900 60 {lab=vdd}

T {input coupling and bias} -300 0 0 0 0.3 0.3 {}
N -400 160 -270 160 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 160 3 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF, moves the input down from 1.5 V} -320 100 0 0 0.2 0.2 {}
N -210 160 -80 160 {lab=gp}
N -80 160 -80 230 {lab=gp}
N -80 160 200 160 {lab=gp}
C {lab_pin.sym} 200 160 0 1 {name=l1 lab=gp}
N 200 160 200 300 {lab=gp}
N 200 300 280 300 {lab=gp}

C {sky130_fd_pr/res_high_po_0p35.sym} -80 260 2 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 260 0 1 {name=l2 lab=vss}
T {20k gate bias} -40 220 0 0 0.2 0.2 {}
N -80 290 -80 320 {lab=vg}
N -80 320 -80 350 {lab=vg}
N -160 320 -80 320 {lab=vg}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 380 0 0 {name=R2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 380 0 0 {name=l3 lab=vss}
T {as R1} -40 370 0 0 0.2 0.2 {}
N -80 410 -80 480 {lab=gn}

C {sky130_fd_pr/res_high_po_0p35.sym} -160 260 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -160 230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -180 260 0 0 {name=l5 lab=vss}
T {vg at 0.66 vdd keeps the tail saturated} -400 200 0 0 0.2 0.2 {}
N -160 290 -160 320 {lab=vg}
C {lab_pin.sym} -160 320 0 0 {name=l6 lab=vg}
N -160 320 -160 350 {lab=vg}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 380 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -180 380 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -160 410 0 0 {name=l8 lab=vss}
T {bias divider} -400 420 0 0 0.2 0.2 {}

N -400 480 -270 480 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 480 3 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {as C1} -260 500 0 0 0.2 0.2 {}
N -210 480 -80 480 {lab=gn}
N -80 480 120 480 {lab=gn}
N 120 480 120 400 {lab=gn}
N 120 400 420 400 {lab=gn}
C {lab_pin.sym} 120 400 0 0 {name=l9 lab=gn}
N 420 400 420 300 {lab=gn}
N 420 300 440 300 {lab=gn}

T {pair with mirror load} 300 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 140 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 140 0 0 {name=l10 lab=vdd}
T {mirror diode, x2 swings nearly rail to rail} 160 80 0 0 0.15 0.15 {}
N 320 60 320 110 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 140 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 140 0 1 {name=l11 lab=vdd}
T {as M5} 500 110 0 0 0.15 0.15 {}
N 480 60 480 110 {lab=vdd}
N 360 140 400 140 {lab=x1}
N 400 140 440 140 {lab=x1}
N 400 140 400 200 {lab=x1}
N 320 170 320 200 {lab=x1}
N 320 200 400 200 {lab=x1}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=x1}
N 320 200 320 270 {lab=x1}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l13 lab=vss}
T {input pair, steers fully at the CML swing} 160 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 1 {name=l14 lab=vss}
T {as M3} 500 310 0 0 0.15 0.15 {}
N 480 170 480 220 {lab=x2}
N 480 220 480 270 {lab=x2}
N 480 220 660 220 {lab=x2}
C {lab_pin.sym} 480 220 0 1 {name=l15 lab=x2}

N 320 330 320 360 {lab=tail}
N 320 360 480 360 {lab=tail}
N 480 330 480 360 {lab=tail}
N 480 360 480 430 {lab=tail}
C {lab_pin.sym} 480 360 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=M2 L=0.5 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 460 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 480 490 0 1 {name=l18 lab=vss}
T {4 x M1, 200 uA for fast slewing} 500 430 0 0 0.15 0.15 {}
N 420 460 440 460 {lab=ibias}
N 420 460 420 560 {lab=ibias}

T {tail mirror} 100 520 0 0 0.3 0.3 {}
N -400 560 180 560 {lab=ibias}
N 180 560 240 560 {lab=ibias}
N 240 560 420 560 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 1 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 180 650 0 0 {name=l20 lab=vss}
T {50 uA diode} 260 610 0 0 0.2 0.2 {}
N 180 560 180 590 {lab=ibias}
N 220 620 240 620 {lab=ibias}
N 240 560 240 620 {lab=ibias}

T {output inverters} 680 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 140 0 0 {name=M8 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 140 0 1 {name=l21 lab=vdd}
T {twice M7} 720 110 0 0 0.15 0.15 {}
N 700 60 700 110 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 700 330 0 1 {name=l23 lab=vss}
T {first inverter, ratio trimmed for 50 % duty over corners} 600 360 0 0 0.15 0.15 {}
N 660 140 660 220 {lab=x2}
N 660 220 660 300 {lab=x2}
N 700 170 700 220 {lab=y}
N 700 220 700 270 {lab=y}
N 700 220 780 220 {lab=y}
N 780 220 860 220 {lab=y}
C {lab_pin.sym} 780 220 0 0 {name=l24 lab=y}

C {sky130_fd_pr/pfet_01v8.sym} 880 140 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 140 0 1 {name=l25 lab=vdd}
T {twice M9} 920 110 0 0 0.15 0.15 {}
N 900 60 900 110 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 900 330 0 1 {name=l27 lab=vss}
T {drives the first TSPC clock} 860 400 0 0 0.15 0.15 {}
N 860 140 860 220 {lab=y}
N 860 220 860 300 {lab=y}
N 900 170 900 220 {lab=out}
N 900 220 900 270 {lab=out}
N 900 220 1000 220 {lab=out}
N 1000 220 1080 220 {lab=out}
C {capa.sym} 1000 250 0 0 {name=cw_out m=1 value=3f}
C {lab_pin.sym} 1000 280 0 0 {name=l28 lab=vss}
T {route to the first TSPC} 1020 260 0 0 0.15 0.15 {}
