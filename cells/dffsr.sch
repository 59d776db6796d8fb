v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dffsr.sch  Static master-slave flip-flop with set and reset
------------------------------------------------------------} -120 -840 0 0 0.4 0.4 {}
C {ipin.sym} -120 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 -360 0 0 {name=p2 lab=clk_b}
C {ipin.sym} -120 80 0 0 {name=p3 lab=d}
C {ipin.sym} -120 -300 0 0 {name=p4 lab=set}
C {ipin.sym} -120 -260 0 0 {name=p5 lab=set_b}
C {ipin.sym} -120 -200 0 0 {name=p6 lab=rst}
C {ipin.sym} -120 -160 0 0 {name=p7 lab=rst_b}
C {opin.sym} 1240 100 0 0 {name=p8 lab=q}
C {iopin.sym} -120 -640 0 0 {name=p9 lab=vdd}
C {iopin.sym} -120 -580 0 0 {name=p10 lab=vss}
T {Both clock phases and both set and reset polarities come in as ports, so the same cell
serves a rising-edge flop and, with clk and clk_b swapped, a falling-edge one.} -120 -520 0 0 0.2 0.2 {}
T {master} 200 -200 0 0 0.3 0.3 {}
T {slave} 700 -200 0 0 0.3 0.3 {}
T {latch feedback} 280 660 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
T {minimum transmission gate} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 220 160 0 1 {name=l4 lab=vss}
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
C {lab_pin.sym} 280 80 0 0 {name=l5 lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 400 -90 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l6 lab=set}
C {lab_pin.sym} 420 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -90 0 1 {name=l8 lab=vdd}
T {series P at three times N} 450 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l9 lab=vdd}
T {series P at three times N} 300 -50 0 0 0.2 0.2 {}
N 420 -60 420 -30 {lab=master_stack_p}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=rst_b}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {parallel P at minimum} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 160 0 1 {name=l13 lab=vss}
T {series N doubled} 300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 160 0 0 {name=l14 lab=set}
C {lab_pin.sym} 540 160 0 1 {name=l15 lab=vss}
T {as M3} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l16 lab=rst_b}
C {lab_pin.sym} 420 280 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 310 0 1 {name=l18 lab=vss}
T {series N doubled} 450 270 0 0 0.2 0.2 {}
N 380 0 380 80 {lab=master}
N 380 80 380 160 {lab=master}
N 420 30 420 80 {lab=master_b}
N 420 80 420 130 {lab=master_b}
N 420 80 540 80 {lab=master_b}
N 540 30 540 80 {lab=master_b}
N 540 80 540 130 {lab=master_b}
N 540 80 640 80 {lab=master_b}
C {lab_pin.sym} 640 80 0 1 {name=l19 lab=master_b}
N 420 190 420 220 {lab=master_stack_n}
N 420 220 540 220 {lab=master_stack_n}
N 540 190 540 220 {lab=master_stack_n}
N 420 220 420 250 {lab=master_stack_n}

C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 1 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l21 lab=vdd}
T {minimum, holds the latch node} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 590 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 560 0 0 {name=l23 lab=vss}
T {minimum, holds the latch node} 640 570 0 0 0.2 0.2 {}
N 640 80 640 480 {lab=master_b}
N 640 480 620 480 {lab=master_b}
N 620 400 620 480 {lab=master_b}
N 620 480 620 560 {lab=master_b}
N 580 430 580 480 {lab=master_fb}
N 580 480 580 530 {lab=master_fb}
N 580 480 340 480 {lab=master_fb}
C {lab_pin.sym} 580 480 0 1 {name=l24 lab=master_fb}

C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 1 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l25 lab=clk_b}
C {lab_pin.sym} 340 400 0 0 {name=l26 lab=vdd}
T {minimum transmission gate} 300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 560 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 560 0 1 {name=l27 lab=clk}
C {lab_pin.sym} 340 560 0 0 {name=l28 lab=vss}
T {minimum transmission gate} 300 610 0 0 0.2 0.2 {}
N 340 430 340 480 {lab=master_fb}
N 340 480 340 530 {lab=master_fb}
N 340 370 280 370 {lab=master}
N 340 590 280 590 {lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 720 0 0 1 {name=l30 lab=vdd}
T {minimum transmission gate} 640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 720 160 0 1 {name=l32 lab=vss}
T {minimum transmission gate} 640 220 0 0 0.2 0.2 {}
N 640 80 720 80 {lab=master_b}
N 720 30 720 80 {lab=master_b}
N 720 80 720 130 {lab=master_b}
N 720 -30 780 -30 {lab=slave}
N 780 -30 780 80 {lab=slave}
N 780 80 780 190 {lab=slave}
N 780 190 720 190 {lab=slave}
N 780 190 780 370 {lab=slave}
N 780 370 780 590 {lab=slave}
N 780 80 860 80 {lab=slave}
C {lab_pin.sym} 780 -30 0 1 {name=l33 lab=slave}

C {sky130_fd_pr/pfet_01v8.sym} 900 -90 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 -90 0 1 {name=l35 lab=vdd}
T {series P at three times N} 800 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -90 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l36 lab=set_b}
C {lab_pin.sym} 1040 -120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1040 -90 0 1 {name=l38 lab=vdd}
T {as M18} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 30 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 30 0 0 {name=l39 lab=rst}
C {lab_pin.sym} 920 30 0 1 {name=l40 lab=vdd}
T {series P at three times N} 950 20 0 0 0.2 0.2 {}
N 920 -60 920 -30 {lab=slave_stack_p}
N 920 -30 920 0 {lab=slave_stack_p}
N 920 -30 1040 -30 {lab=slave_stack_p}
N 1040 -60 1040 -30 {lab=slave_stack_p}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 160 0 1 {name=l41 lab=vss}
T {series N doubled} 800 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l42 lab=set_b}
C {lab_pin.sym} 920 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 280 0 1 {name=l44 lab=vss}
T {series N doubled} 950 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 160 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 1040 160 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1040 190 0 1 {name=l47 lab=vss}
T {parallel N at minimum} 1060 150 0 0 0.2 0.2 {}
N 860 -90 880 -90 {lab=slave}
N 860 -90 860 80 {lab=slave}
N 860 80 860 160 {lab=slave}
N 860 160 880 160 {lab=slave}
N 920 190 920 220 {lab=slave_stack_n}
N 920 60 920 100 {lab=q}
N 920 100 920 130 {lab=q}
N 920 100 1040 100 {lab=q}
N 1040 100 1040 130 {lab=q}
N 1040 100 1120 100 {lab=q}
N 1120 100 1240 100 {lab=q}

C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 1 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l49 lab=vdd}
T {minimum, holds the latch node} 1120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 0 1 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l51 lab=vss}
T {minimum, holds the latch node} 1120 570 0 0 0.2 0.2 {}
N 1120 100 1120 480 {lab=q}
N 1120 480 1100 480 {lab=q}
N 1100 400 1100 480 {lab=q}
N 1100 480 1100 560 {lab=q}
N 1060 430 1060 480 {lab=state_b}
N 1060 480 1060 530 {lab=state_b}
N 1060 480 840 480 {lab=state_b}
C {lab_pin.sym} 1060 480 0 1 {name=l52 lab=state_b}

C {sky130_fd_pr/pfet_01v8.sym} 860 400 0 1 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 840 400 0 0 {name=l54 lab=vdd}
T {minimum transmission gate} 800 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 560 0 1 {name=l55 lab=clk_b}
C {lab_pin.sym} 840 560 0 0 {name=l56 lab=vss}
T {minimum transmission gate} 800 610 0 0 0.2 0.2 {}
N 840 430 840 480 {lab=state_b}
N 840 480 840 530 {lab=state_b}
N 840 370 780 370 {lab=slave}
N 840 590 780 590 {lab=slave}
