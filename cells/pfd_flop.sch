v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd_flop.sch  Detector flop, data tied high, with reset
------------------------------------------------------------} 0 -800 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -420 0 0 {name=p2 lab=rst}
C {opin.sym} 1600 -100 0 0 {name=p3 lab=q}
C {iopin.sym} 0 -640 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 -600 0 1 {name=p5 lab=vss}
T {arm gate} 260 -540 0 0 0.3 0.3 {}
T {arm inverter} 600 -540 0 0 0.3 0.3 {}
T {set gate} 800 -540 0 0 0.3 0.3 {}
T {output gate} 1260 -540 0 0 0.3 0.3 {}

N 0 -420 100 -420 {lab=rst}
N 100 -420 280 -420 {lab=rst}
N 280 -420 1280 -420 {lab=rst}
N 100 -420 100 260 {lab=rst}
N 100 260 520 260 {lab=rst}
N 520 260 1380 260 {lab=rst}

C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MA4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series with the pair below} 340 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -350 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -320 2 0 {name=l2 lab=vdd}
N 280 -420 280 -320 {lab=rst}
N 320 -290 320 -260 {lab=pa}
N 320 -260 320 -230 {lab=pa}
N 320 -260 440 -260 {lab=pa}
N 440 -260 440 -230 {lab=pa}

C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MA5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two-high stack, 2x NMOS width} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -200 2 0 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 1 {name=MA6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MA5} 500 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -200 0 0 {name=l4 lab=vdd}
N 320 -170 320 -140 {lab=arm}
N 440 -170 440 -140 {lab=arm}
N 320 -140 440 -140 {lab=arm}
N 320 -140 320 -100 {lab=arm}
N 320 -100 320 -30 {lab=arm}
N 320 -100 480 -100 {lab=arm}
N 480 -100 480 30 {lab=arm}

N 0 -100 280 -100 {lab=clk}
N 280 -200 280 -100 {lab=clk}
N 280 -100 280 0 {lab=clk}
N 280 0 280 300 {lab=clk}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high stack, doubled width} 140 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 2 0 {name=l5 lab=vss}
N 320 30 320 90 {lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 1 {name=MA3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack, matches MA2} 140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l7 lab=vss}
N 360 120 360 220 {lab=armb}

C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 1 {name=MA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, single device} 540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 60 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 480 90 0 0 {name=l9 lab=vss}
N 520 60 520 260 {lab=rst}

C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 600 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -230 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 660 -200 2 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper inverter, minimum} 600 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 0 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 660 30 2 0 {name=l13 lab=vss}
N 480 -100 620 -100 {lab=arm}
N 620 -200 620 -100 {lab=arm}
N 620 -100 620 0 {lab=arm}
N 620 -300 620 -200 {lab=arm}
N 660 -170 660 -100 {lab=armb}
N 660 -100 660 -30 {lab=armb}
N 660 -100 700 -100 {lab=armb}

N 700 -280 700 -100 {lab=armb}
N 700 -100 700 220 {lab=armb}
N 700 -280 540 -280 {lab=armb}
N 540 -280 540 -200 {lab=armb}
N 540 -200 480 -200 {lab=armb}
N 700 220 360 220 {lab=armb}

N 620 -300 780 -300 {lab=arm}
N 780 -300 780 -200 {lab=arm}
N 780 -200 780 120 {lab=arm}
N 780 120 940 120 {lab=arm}

C {sky130_fd_pr/pfet_01v8.sym} 960 -320 0 1 {name=MS4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two-high stack, 2x width} 1020 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -350 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 940 -320 0 0 {name=l15 lab=vdd}
N 940 -290 940 -260 {lab=ps}
N 940 -260 940 -230 {lab=ps}
N 820 -260 940 -260 {lab=ps}
N 820 -260 820 -230 {lab=ps}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MS6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MS4} 760 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -200 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -200 0 0 {name=MS5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MS4} 980 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -200 2 0 {name=l17 lab=vdd}
N 820 -170 820 -140 {lab=setb}
N 940 -170 940 -140 {lab=setb}
N 820 -140 940 -140 {lab=setb}
N 940 -140 940 -100 {lab=setb}
N 940 -100 940 -30 {lab=setb}
N 940 -100 1060 -100 {lab=setb}
N 1060 -100 1060 30 {lab=setb}
N 1060 -100 1280 -100 {lab=setb}

N 280 300 900 300 {lab=clk}
N 900 -200 900 0 {lab=clk}
N 900 0 900 300 {lab=clk}

C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MS2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clock-to-output path,
wider for speed} 960 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 0 2 0 {name=l18 lab=vss}
N 940 30 940 60 {lab=ss}
N 940 60 980 60 {lab=ss}
N 980 60 980 90 {lab=ss}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MS3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack, matches MS2} 1000 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 120 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 980 150 2 0 {name=l20 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 1 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the set state} 1120 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 60 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1060 90 0 0 {name=l22 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -320 0 0 {name=MQ3 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two-high stack} 1360 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -350 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 -320 2 0 {name=l24 lab=vdd}
N 1280 -420 1280 -320 {lab=rst}
N 1320 -290 1320 -230 {lab=pq}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MQ4 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {stack with MQ3} 1360 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -200 2 0 {name=l25 lab=vdd}
N 1280 -200 1280 -100 {lab=setb}
N 1280 -100 1280 0 {lab=setb}
N 1320 -170 1320 -100 {lab=q}
N 1320 -100 1320 -30 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, only holds q low} 1160 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 0 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1320 30 2 0 {name=l27 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MQ1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset to output, fast fall} 1440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 60 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 1420 90 2 0 {name=l29 lab=vss}
N 1380 60 1380 260 {lab=rst}
N 1320 -100 1420 -100 {lab=q}
N 1420 -100 1420 30 {lab=q}
N 1420 -100 1540 -100 {lab=q}
N 1540 -100 1600 -100 {lab=q}

N 1540 -460 1540 -100 {lab=q}
N 1540 -460 1000 -460 {lab=q}
N 1000 -460 1000 -320 {lab=q}
N 1000 -320 980 -320 {lab=q}
N 1540 -100 1540 220 {lab=q}
N 1540 220 1100 220 {lab=q}
N 1100 220 1100 60 {lab=q}
