v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ref_watchdog.sch  Lost-reference watchdog on fdiv2
------------------------------------------------------------} -300 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 1200 0 0 {name=p1 lab=fdiv2}
C {ipin.sym} -300 60 0 0 {name=p2 lab=clk_logic}
C {ipin.sym} -300 300 0 0 {name=p3 lab=clr}
C {ipin.sym} -300 340 0 0 {name=p7 lab=rst}
C {opin.sym} 4440 1280 0 0 {name=p4 lab=ref_lost}
C {iopin.sym} -300 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p6 lab=vss}

T {clear pulse on both clk_logic edges} 160 -160 0 0 0.3 0.3 {}
N -300 60 100 60 {lab=clk_logic}
N 100 60 180 60 {lab=clk_logic}
N 100 60 100 480 {lab=clk_logic}
N 100 480 180 480 {lab=clk_logic}
N 100 480 100 840 {lab=clk_logic}
N 100 840 1020 840 {lab=clk_logic}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
T {long channel sets the delay} 140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l4 lab=vss}
T {long channel sets the delay} 140 -80 0 0 0.2 0.2 {}
N 180 0 180 60 {lab=clk_logic}
N 180 60 180 120 {lab=clk_logic}
N 220 30 220 60 {lab=d1}
N 220 60 220 90 {lab=d1}
N 220 60 300 60 {lab=d1}
N 300 60 380 60 {lab=d1}
C {lab_pin.sym} 300 60 0 1 {name=l5 lab=d1}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
T {long channel sets the delay} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l9 lab=vss}
T {long channel sets the delay} 340 -80 0 0 0.2 0.2 {}
N 380 0 380 60 {lab=d1}
N 380 60 380 120 {lab=d1}
N 420 30 420 60 {lab=d2}
N 420 60 420 90 {lab=d2}
N 420 60 500 60 {lab=d2}
N 500 60 580 60 {lab=d2}
C {lab_pin.sym} 500 60 0 1 {name=l88 lab=d2}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M8 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
T {long channel sets the delay} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l13 lab=vss}
T {long channel sets the delay} 540 -80 0 0 0.2 0.2 {}
N 580 0 580 60 {lab=d2}
N 580 60 580 120 {lab=d2}
N 620 30 620 60 {lab=d3}
N 620 60 620 90 {lab=d3}
N 620 60 700 60 {lab=d3}
N 700 60 780 60 {lab=d3}
N 700 60 700 400 {lab=d3}
N 700 400 980 400 {lab=d3}
N 700 400 700 920 {lab=d3}
N 700 920 980 920 {lab=d3}
C {lab_pin.sym} 700 920 0 0 {name=l14 lab=d3}

C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M10 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdd}
T {long channel sets the delay} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l18 lab=vss}
T {long channel sets the delay} 740 -80 0 0 0.2 0.2 {}
N 780 0 780 60 {lab=d3}
N 780 60 780 120 {lab=d3}
N 820 30 820 60 {lab=d4}
N 820 60 820 90 {lab=d4}
N 820 60 900 60 {lab=d4}
N 900 60 900 560 {lab=d4}
N 900 560 980 560 {lab=d4}
N 900 560 900 760 {lab=d4}
N 900 760 980 760 {lab=d4}
C {lab_pin.sym} 900 60 0 1 {name=l19 lab=d4}

C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 220 420 0 1 {name=l21 lab=vdd}
T {minimum, P twice N} 140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 540 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 570 0 1 {name=l23 lab=vss}
T {minimum, P twice N} 240 380 0 0 0.2 0.2 {}
N 180 420 180 480 {lab=clk_logic}
N 180 480 180 540 {lab=clk_logic}
N 220 450 220 480 {lab=c_b}
N 220 480 220 510 {lab=c_b}
N 220 480 300 480 {lab=c_b}
N 300 480 1020 480 {lab=c_b}
C {lab_pin.sym} 300 480 0 1 {name=l24 lab=c_b}

C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 1 {name=l25 lab=vdd}
T {minimum transmission gate} 1040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 560 0 1 {name=l26 lab=vss}
T {minimum transmission gate} 1040 550 0 0 0.2 0.2 {}
N 1020 430 1020 480 {lab=c_b}
N 1020 480 1020 530 {lab=c_b}
N 1020 370 1080 370 {lab=edge}
N 1080 370 1080 590 {lab=edge}
N 1020 590 1080 590 {lab=edge}
N 1080 590 1080 660 {lab=edge}

C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 760 0 1 {name=l27 lab=vdd}
T {minimum transmission gate} 1040 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l28 lab=vss}
T {minimum transmission gate} 1040 910 0 0 0.2 0.2 {}
N 1020 790 1020 840 {lab=clk_logic}
N 1020 840 1020 890 {lab=clk_logic}
N 1020 730 1080 730 {lab=edge}
N 1080 660 1080 730 {lab=edge}
N 1080 730 1080 950 {lab=edge}
N 1020 950 1080 950 {lab=edge}
N 1080 660 1280 660 {lab=edge}
C {lab_pin.sym} 1080 660 0 1 {name=l29 lab=edge}

T {counter clear from an edge or rst} 1260 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 660 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 630 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1440 660 0 1 {name=l31 lab=vdd}
T {series P at three times N} 1460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 750 0 0 {name=M104 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l32 lab=vdd}
T {series P at three times N} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 900 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1320 930 0 1 {name=l34 lab=vss}
T {minimum, wipe from an edge or rst} 1200 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 900 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 900 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1440 930 0 1 {name=l36 lab=vss}
T {minimum} 1460 910 0 0 0.2 0.2 {}
N 1280 660 1400 660 {lab=edge}
N 1280 660 1280 900 {lab=edge}
C {lab_pin.sym} 1220 750 0 0 {name=l37 lab=rst}
N 1220 750 1380 750 {lab=rst}
N 1380 750 1400 750 {lab=rst}
N 1380 750 1380 900 {lab=rst}
N 1380 900 1400 900 {lab=rst}
N 1440 690 1440 720 {lab=wipe_px}
C {lab_pin.sym} 1440 720 0 1 {name=l89 lab=wipe_px}
N 1440 780 1440 840 {lab=wipe_b}
N 1440 840 1440 870 {lab=wipe_b}
N 1320 870 1320 840 {lab=wipe_b}
N 1320 840 1440 840 {lab=wipe_b}
N 1440 840 1580 840 {lab=wipe_b}
C {lab_pin.sym} 1320 840 0 0 {name=l38 lab=wipe_b}

C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1620 780 0 1 {name=l40 lab=vdd}
T {drives the wipe into three flip-flops} 1560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 900 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 930 0 1 {name=l42 lab=vss}
T {drives the wipe into three flip-flops} 1560 980 0 0 0.2 0.2 {}
N 1580 780 1580 840 {lab=wipe_b}
N 1580 840 1580 900 {lab=wipe_b}
N 1620 810 1620 840 {lab=wipe}
N 1620 840 1620 870 {lab=wipe}
N 1620 840 1700 840 {lab=wipe}
C {lab_pin.sym} 1700 840 0 1 {name=l43 lab=wipe}
N 1700 840 1700 1420 {lab=wipe}
N 1700 1420 1800 1420 {lab=wipe}
N 1800 1420 2280 1420 {lab=wipe}
N 2280 1420 2760 1420 {lab=wipe}
N 1800 1420 1800 1280 {lab=wipe}
N 1800 1280 1820 1280 {lab=wipe}
N 2280 1420 2280 1280 {lab=wipe}
N 2280 1280 2300 1280 {lab=wipe}
N 2760 1420 2760 1280 {lab=wipe}
N 2760 1280 2780 1280 {lab=wipe}

T {counter on fdiv2, cleared by every wipe} 1820 1040 0 0 0.3 0.3 {}
N -300 1200 1820 1200 {lab=fdiv2}
C {dff.sym} 1900 1240 0 0 {name=xw0}
T {bit 0, toggles on fdiv2} 1860 1460 0 0 0.2 0.2 {}
N 1900 1160 1900 1130 {lab=vdd}
C {lab_pin.sym} 1900 1130 0 0 {name=l44 lab=vdd}
N 1900 1320 1900 1350 {lab=vss}
C {lab_pin.sym} 1900 1350 0 0 {name=l45 lab=vss}
N 1980 1200 2080 1200 {lab=w0_q}
N 2080 1200 2080 1120 {lab=w0_q}
C {lab_pin.sym} 2080 1120 0 1 {name=l46 lab=w0_q}
N 1980 1280 2040 1280 {lab=w0_nq}
C {lab_pin.sym} 2040 1280 0 1 {name=l47 lab=w0_nq}
N 2040 1280 2040 1380 {lab=w0_nq}
N 2040 1380 1770 1380 {lab=w0_nq}
N 1770 1380 1770 1240 {lab=w0_nq}
N 1770 1240 1820 1240 {lab=w0_nq}
N 2040 1280 2160 1280 {lab=w0_nq}
N 2160 1280 2160 1200 {lab=w0_nq}
N 2160 1200 2300 1200 {lab=w0_nq}

C {dff.sym} 2380 1240 0 0 {name=xw1}
T {bit 1, toggles as bit 0 falls} 2340 1460 0 0 0.2 0.2 {}
N 2380 1160 2380 1130 {lab=vdd}
C {lab_pin.sym} 2380 1130 0 0 {name=l48 lab=vdd}
N 2380 1320 2380 1350 {lab=vss}
C {lab_pin.sym} 2380 1350 0 0 {name=l49 lab=vss}
N 2460 1200 2560 1200 {lab=w1_q}
N 2560 1200 2560 1120 {lab=w1_q}
C {lab_pin.sym} 2560 1120 0 1 {name=l50 lab=w1_q}
N 2460 1280 2520 1280 {lab=w1_nq}
C {lab_pin.sym} 2520 1280 0 1 {name=l51 lab=w1_nq}
N 2520 1280 2520 1380 {lab=w1_nq}
N 2520 1380 2250 1380 {lab=w1_nq}
N 2250 1380 2250 1240 {lab=w1_nq}
N 2250 1240 2300 1240 {lab=w1_nq}
N 2520 1280 2640 1280 {lab=w1_nq}
N 2640 1280 2640 1200 {lab=w1_nq}
N 2640 1200 2780 1200 {lab=w1_nq}

C {dff.sym} 2860 1240 0 0 {name=xw2}
T {bit 2, sets the latch at a count of four} 2820 1460 0 0 0.2 0.2 {}
N 2860 1160 2860 1130 {lab=vdd}
C {lab_pin.sym} 2860 1130 0 0 {name=l52 lab=vdd}
N 2860 1320 2860 1350 {lab=vss}
C {lab_pin.sym} 2860 1350 0 0 {name=l53 lab=vss}
N 2940 1280 3000 1280 {lab=w2_nq}
C {lab_pin.sym} 3000 1280 0 1 {name=l54 lab=w2_nq}
N 3000 1280 3000 1380 {lab=w2_nq}
N 3000 1380 2730 1380 {lab=w2_nq}
N 2730 1380 2730 1240 {lab=w2_nq}
N 2730 1240 2780 1240 {lab=w2_nq}
N 2940 1200 3040 1200 {lab=w2_q}
C {lab_pin.sym} 3040 1200 0 1 {name=l55 lab=w2_q}
N 3040 1200 3040 1100 {lab=w2_q}
N 3040 1100 3080 1100 {lab=w2_q}

T {latch, set by bit 2, cleared by clr or rst} 3100 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 1100 0 0 {name=M97 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1070 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 3240 1100 0 1 {name=l57 lab=vdd}
T {series P at three times N} 3260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 1190 0 0 {name=M98 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1190 0 1 {name=l58 lab=vdd}
T {series P at three times N} 3260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1340 0 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1340 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3120 1370 0 1 {name=l60 lab=vss}
T {minimum} 3040 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1340 0 0 {name=M96 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1340 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3240 1370 0 1 {name=l62 lab=vss}
T {minimum} 3220 1400 0 0 0.2 0.2 {}
N 3080 1100 3200 1100 {lab=w2_q}
N 3080 1100 3080 1340 {lab=w2_q}
N 3180 920 3180 1190 {lab=held}
N 3180 1190 3200 1190 {lab=held}
N 3180 1190 3180 1340 {lab=held}
N 3180 1340 3200 1340 {lab=held}
N 3240 1130 3240 1160 {lab=lk2_x}
C {lab_pin.sym} 3240 1160 0 1 {name=l90 lab=lk2_x}
N 3240 1220 3240 1280 {lab=held_b}
N 3240 1280 3240 1310 {lab=held_b}
N 3120 1310 3120 1280 {lab=held_b}
N 3120 1280 3240 1280 {lab=held_b}
C {lab_pin.sym} 3120 1280 0 0 {name=l63 lab=held_b}
N 3240 1280 3560 1280 {lab=held_b}

C {sky130_fd_pr/pfet_01v8.sym} 3620 1010 0 0 {name=M93 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 1010 0 0 {name=l64 lab=clr}
C {lab_pin.sym} 3640 980 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3640 1010 0 1 {name=l66 lab=vdd}
T {series P at three times N} 3660 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 1100 0 0 {name=M106 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 1100 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 3640 1100 0 1 {name=l68 lab=vdd}
T {third series P, the latch is not timed} 3660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 1190 0 0 {name=M94 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 1190 0 1 {name=l69 lab=vdd}
T {series P at three times N} 3660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1340 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 1340 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 3640 1370 0 1 {name=l71 lab=vss}
T {minimum} 3600 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 1340 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1340 0 0 {name=l72 lab=clr}
C {lab_pin.sym} 3760 1340 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3760 1370 0 1 {name=l74 lab=vss}
T {minimum, latch cleared by clr or rst} 3700 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1340 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3840 1340 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 3880 1340 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 3880 1370 0 1 {name=l77 lab=vss}
T {minimum} 3860 1400 0 0 0.2 0.2 {}
N 3560 1190 3560 1280 {lab=held_b}
N 3560 1280 3560 1340 {lab=held_b}
N 3560 1190 3600 1190 {lab=held_b}
N 3560 1340 3600 1340 {lab=held_b}
N 3640 1040 3640 1070 {lab=lk0_x}
C {lab_pin.sym} 3640 1070 0 1 {name=l91 lab=lk0_x}
N 3640 1130 3640 1160 {lab=lk1_x}
C {lab_pin.sym} 3640 1160 0 1 {name=l92 lab=lk1_x}
N 3640 1220 3640 1280 {lab=held}
N 3640 1280 3640 1310 {lab=held}
N 3640 1280 3760 1280 {lab=held}
N 3760 1280 3760 1310 {lab=held}
N 3760 1280 3880 1280 {lab=held}
N 3880 1280 3880 1310 {lab=held}
N 3880 1280 3960 1280 {lab=held}
N 3960 1280 4080 1280 {lab=held}
N 3960 1280 3960 920 {lab=held}
N 3960 920 3180 920 {lab=held}
C {lab_pin.sym} 3960 1280 0 1 {name=l78 lab=held}

T {output} 4100 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1220 0 0 {name=M100 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 1190 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 4120 1220 0 1 {name=l80 lab=vdd}
T {minimum, P twice N} 4060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1340 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 1340 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 4120 1370 0 1 {name=l82 lab=vss}
T {minimum, P twice N} 4060 1420 0 0 0.2 0.2 {}
N 4080 1220 4080 1280 {lab=held}
N 4080 1280 4080 1340 {lab=held}
N 4120 1250 4120 1280 {lab=lost_b}
N 4120 1280 4120 1310 {lab=lost_b}
N 4120 1280 4200 1280 {lab=lost_b}
N 4200 1280 4280 1280 {lab=lost_b}
C {lab_pin.sym} 4200 1280 0 1 {name=l83 lab=lost_b}

C {sky130_fd_pr/pfet_01v8.sym} 4300 1220 0 0 {name=M102 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 1190 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 4320 1220 0 1 {name=l85 lab=vdd}
T {drives the next block and its wire} 4260 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1340 0 0 {name=M101 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 1340 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 4320 1370 0 1 {name=l87 lab=vss}
T {drives the next block and its wire} 4260 1420 0 0 0.2 0.2 {}
N 4280 1220 4280 1280 {lab=lost_b}
N 4280 1280 4280 1340 {lab=lost_b}
N 4320 1250 4320 1280 {lab=ref_lost}
N 4320 1280 4320 1310 {lab=ref_lost}
N 4320 1280 4440 1280 {lab=ref_lost}
