v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dff.sch  Static master-slave flip-flop with reset
------------------------------------------------------------} -120 -760 0 0 0.4 0.4 {}
C {ipin.sym} -120 -320 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 80 0 0 {name=p2 lab=d}
C {ipin.sym} 300 -320 0 0 {name=p3 lab=rst}
C {opin.sym} 1720 -100 0 0 {name=p4 lab=q}
C {opin.sym} 1720 80 0 0 {name=p5 lab=qb}
C {iopin.sym} -120 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -120 -540 0 0 {name=p7 lab=vss}
T {local clock and reset phases} -20 -500 0 0 0.3 0.3 {}
T {master} 200 -120 0 0 0.3 0.3 {}
T {slave} 700 -120 0 0 0.3 0.3 {}
T {outputs} 1240 -160 0 0 0.3 0.3 {}
T {latch feedback} 280 660 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=vdd}
T {minimum, local clock phase} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vss}
T {minimum, local clock phase} 60 -230 0 0 0.2 0.2 {}
N -120 -320 -20 -320 {lab=clk}
N -20 -400 -20 -320 {lab=clk}
N -20 -320 -20 -240 {lab=clk}
N 20 -370 20 -320 {lab=clk_b}
N 20 -320 20 -270 {lab=clk_b}
N 20 -320 100 -320 {lab=clk_b}
C {lab_pin.sym} 100 -320 0 1 {name=l5 lab=clk_b}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l7 lab=vdd}
T {minimum, P twice N} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 -240 0 1 {name=l9 lab=vss}
T {minimum, P twice N} 460 -230 0 0 0.2 0.2 {}
N 300 -320 380 -320 {lab=rst}
N 380 -400 380 -320 {lab=rst}
N 380 -320 380 -240 {lab=rst}
N 420 -370 420 -320 {lab=rst_b}
N 420 -320 420 -270 {lab=rst_b}
N 420 -320 500 -320 {lab=rst_b}
C {lab_pin.sym} 500 -320 0 1 {name=l10 lab=rst_b}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
T {minimum transmission gate} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 220 160 0 1 {name=l14 lab=vss}
T {minimum transmission gate} 120 220 0 0 0.2 0.2 {}
N -120 80 220 80 {lab=d}
N 220 30 220 80 {lab=d}
N 220 80 220 130 {lab=d}
N 220 -30 280 -30 {lab=master}
N 280 -30 280 80 {lab=master}
N 280 80 280 190 {lab=master}
N 280 190 220 190 {lab=master}
N 280 190 280 370 {lab=master}
N 280 370 280 590 {lab=master}
N 280 80 380 80 {lab=master}
C {lab_pin.sym} 280 80 0 0 {name=l15 lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=vdd}
T {parallel P at minimum} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 540 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=vdd}
T {parallel P at minimum} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 160 0 1 {name=l21 lab=vss}
T {series N doubled} 450 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=rst_b}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
T {series N doubled} 450 260 0 0 0.2 0.2 {}
N 380 0 380 80 {lab=master}
N 380 80 380 160 {lab=master}
N 420 30 420 80 {lab=master_b}
N 420 80 420 130 {lab=master_b}
N 420 30 540 30 {lab=master_b}
N 420 190 420 220 {lab=master_stack}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=master_stack}
N 420 80 600 80 {lab=master_b}
C {lab_pin.sym} 600 80 0 1 {name=l26 lab=master_b}

C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 1 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l28 lab=vdd}
T {minimum, holds the latch node} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 590 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l30 lab=vss}
T {minimum, holds the latch node} 600 570 0 0 0.2 0.2 {}
N 600 80 600 480 {lab=master_b}
N 600 480 580 480 {lab=master_b}
N 580 400 580 480 {lab=master_b}
N 580 480 580 560 {lab=master_b}
N 540 430 540 480 {lab=master_fb}
N 540 480 540 530 {lab=master_fb}
N 540 480 340 480 {lab=master_fb}
C {lab_pin.sym} 540 480 0 1 {name=l31 lab=master_fb}

C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 1 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=clk_b}
C {lab_pin.sym} 340 400 0 0 {name=l33 lab=vdd}
T {minimum transmission gate} 300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 560 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 560 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 340 560 0 0 {name=l35 lab=vss}
T {minimum transmission gate} 300 610 0 0 0.2 0.2 {}
N 340 430 340 480 {lab=master_fb}
N 340 480 340 530 {lab=master_fb}
N 340 370 280 370 {lab=master}
N 340 590 280 590 {lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l36 lab=clk_b}
C {lab_pin.sym} 720 0 0 1 {name=l37 lab=vdd}
T {minimum transmission gate} 640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 720 160 0 1 {name=l39 lab=vss}
T {minimum transmission gate} 640 220 0 0 0.2 0.2 {}
N 600 80 720 80 {lab=master_b}
N 720 30 720 80 {lab=master_b}
N 720 80 720 130 {lab=master_b}
N 720 -30 780 -30 {lab=slave}
N 780 -30 780 80 {lab=slave}
N 780 80 780 190 {lab=slave}
N 780 190 720 190 {lab=slave}
N 780 190 780 370 {lab=slave}
N 780 370 780 590 {lab=slave}
N 780 80 860 80 {lab=slave}
C {lab_pin.sym} 780 80 0 0 {name=l40 lab=slave}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l42 lab=vdd}
T {series P at three times N} 950 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 90 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 90 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 920 90 0 1 {name=l44 lab=vdd}
T {series P at three times N} 950 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=vss}
T {parallel N at minimum} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 250 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 250 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 1040 280 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1040 250 0 1 {name=l49 lab=vss}
T {parallel N at minimum} 1000 300 0 0 0.2 0.2 {}
N 880 0 860 0 {lab=slave}
N 860 0 860 80 {lab=slave}
N 860 80 860 250 {lab=slave}
N 860 250 880 250 {lab=slave}
N 920 30 920 60 {lab=slave_stack}
C {lab_pin.sym} 920 60 0 1 {name=l50 lab=slave_stack}
N 920 120 920 170 {lab=state}
N 920 170 920 220 {lab=state}
N 920 220 1040 220 {lab=state}
N 920 170 1120 170 {lab=state}
C {lab_pin.sym} 920 170 0 0 {name=l51 lab=state}

C {sky130_fd_pr/pfet_01v8.sym} 1060 400 0 1 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1040 400 0 0 {name=l53 lab=vdd}
T {minimum, holds the latch node} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 560 0 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 590 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1040 560 0 0 {name=l55 lab=vss}
T {minimum, holds the latch node} 1100 570 0 0 0.2 0.2 {}
N 1120 170 1120 480 {lab=state}
N 1120 480 1080 480 {lab=state}
N 1080 400 1080 480 {lab=state}
N 1080 480 1080 560 {lab=state}
N 1040 430 1040 480 {lab=state_b}
N 1040 480 1040 530 {lab=state_b}
N 1040 480 840 480 {lab=state_b}
C {lab_pin.sym} 1040 480 0 1 {name=l56 lab=state_b}

C {sky130_fd_pr/pfet_01v8.sym} 860 400 0 1 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 1 {name=l57 lab=clk}
C {lab_pin.sym} 840 400 0 0 {name=l58 lab=vdd}
T {minimum transmission gate} 800 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 560 0 1 {name=l59 lab=clk_b}
C {lab_pin.sym} 840 560 0 0 {name=l60 lab=vss}
T {minimum transmission gate} 800 610 0 0 0.2 0.2 {}
N 840 430 840 480 {lab=state_b}
N 840 480 840 530 {lab=state_b}
N 840 370 780 370 {lab=slave}
N 840 590 780 590 {lab=slave}

C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l62 lab=vdd}
T {minimum, keeps the load off the latch} 1200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 160 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1260 160 0 1 {name=l64 lab=vss}
T {minimum, keeps the load off the latch} 1200 220 0 0 0.2 0.2 {}
N 1120 170 1120 80 {lab=state}
N 1120 80 1220 80 {lab=state}
N 1220 0 1220 80 {lab=state}
N 1220 80 1220 160 {lab=state}
N 1260 30 1260 80 {lab=out_b}
N 1260 80 1260 130 {lab=out_b}
N 1260 80 1380 80 {lab=out_b}
C {lab_pin.sym} 1260 80 0 1 {name=l65 lab=out_b}

C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l67 lab=vdd}
T {drives the next block and its wire} 1360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l69 lab=vss}
T {drives the next block and its wire} 1360 260 0 0 0.2 0.2 {}
N 1380 0 1380 80 {lab=out_b}
N 1380 80 1380 160 {lab=out_b}
N 1420 30 1420 80 {lab=q}
N 1420 80 1420 130 {lab=q}
N 1420 80 1500 80 {lab=q}
N 1500 80 1500 -100 {lab=q}
N 1500 -100 1720 -100 {lab=q}
N 1500 80 1540 80 {lab=q}

C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l71 lab=vdd}
T {drives the next block and its wire} 1600 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l73 lab=vss}
T {drives the next block and its wire} 1600 200 0 0 0.2 0.2 {}
N 1540 0 1540 80 {lab=q}
N 1540 80 1540 160 {lab=q}
N 1580 30 1580 80 {lab=qb}
N 1580 80 1580 130 {lab=qb}
N 1580 80 1720 80 {lab=qb}
