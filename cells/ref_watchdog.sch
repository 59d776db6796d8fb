v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ref_watchdog.sch  Lost-reference watchdog on fdiv2
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fdiv2}
C {ipin.sym} -400 60 0 0 {name=p2 lab=clk_logic}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clr}
C {ipin.sym} -400 150 0 0 {name=p7 lab=rst}
C {opin.sym} -400 180 0 0 {name=p4 lab=ref_lost}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=c_b}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=clk_logic}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {minimum, P twice N} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l6 lab=clk_logic}
C {lab_pin.sym} 620 430 0 0 {name=l7 lab=c_b}
C {lab_pin.sym} 620 400 0 0 {name=l8 lab=vdd}
T {minimum, P twice N} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 1180 400 0 0 {name=l10 lab=clk_logic}
C {lab_pin.sym} 1220 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l12 lab=vss}
T {long channel sets the delay} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l14 lab=clk_logic}
C {lab_pin.sym} 1820 430 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 1820 400 0 0 {name=l16 lab=vdd}
T {long channel sets the delay} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 2380 400 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 2420 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l20 lab=vss}
T {long channel sets the delay} 2440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M6 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 3020 430 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 3020 400 0 0 {name=l24 lab=vdd}
T {long channel sets the delay} 3040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l25 lab=d3}
C {lab_pin.sym} 3580 400 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 3620 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l28 lab=vss}
T {long channel sets the delay} 3640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 400 0 0 {name=M8 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 4220 430 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 4220 400 0 0 {name=l32 lab=vdd}
T {long channel sets the delay} 4240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l33 lab=d4}
C {lab_pin.sym} 4780 400 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 4820 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 4820 400 0 0 {name=l36 lab=vss}
T {long channel sets the delay} 4840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 400 0 0 {name=M10 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 5380 400 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 5420 430 0 0 {name=l39 lab=d4}
C {lab_pin.sym} 5420 400 0 0 {name=l40 lab=vdd}
T {long channel sets the delay} 5440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 370 0 0 {name=l41 lab=c_b}
C {lab_pin.sym} 5980 400 0 0 {name=l42 lab=d4}
C {lab_pin.sym} 6020 430 0 0 {name=l43 lab=edge}
C {lab_pin.sym} 6020 400 0 0 {name=l44 lab=vss}
T {minimum transmission gate} 6040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 370 0 0 {name=l45 lab=edge}
C {lab_pin.sym} 6580 400 0 0 {name=l46 lab=d3}
C {lab_pin.sym} 6620 430 0 0 {name=l47 lab=c_b}
C {lab_pin.sym} 6620 400 0 0 {name=l48 lab=vdd}
T {minimum transmission gate} 6640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=clk_logic}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=edge}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
T {minimum transmission gate} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l53 lab=edge}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=d4}
C {lab_pin.sym} 620 730 0 0 {name=l55 lab=clk_logic}
C {lab_pin.sym} 620 700 0 0 {name=l56 lab=vdd}
T {minimum transmission gate} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l57 lab=wipe_b}
C {lab_pin.sym} 1180 700 0 0 {name=l58 lab=edge}
C {lab_pin.sym} 1220 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l60 lab=vss}
T {minimum, wipe from an edge or rst} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l62 lab=edge}
C {lab_pin.sym} 1820 730 0 0 {name=l63 lab=wipe_px}
C {lab_pin.sym} 1820 700 0 0 {name=l64 lab=vdd}
T {series P at three times N} 1840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l65 lab=wipe}
C {lab_pin.sym} 2380 700 0 0 {name=l66 lab=wipe_b}
C {lab_pin.sym} 2420 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l68 lab=vss}
T {drives the wipe into three flip-flops} 2440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l70 lab=wipe_b}
C {lab_pin.sym} 3020 730 0 0 {name=l71 lab=wipe}
C {lab_pin.sym} 3020 700 0 0 {name=l72 lab=vdd}
T {drives the wipe into three flip-flops} 3040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2500 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2470 0 0 {name=l361 lab=held}
C {lab_pin.sym} 3580 2500 0 0 {name=l362 lab=clr}
C {lab_pin.sym} 3620 2530 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 3620 2500 0 0 {name=l364 lab=vss}
T {minimum, latch cleared by clr or rst} 3640 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2500 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2470 0 0 {name=l365 lab=held}
C {lab_pin.sym} 4180 2500 0 0 {name=l366 lab=held_b}
C {lab_pin.sym} 4220 2530 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 4220 2500 0 0 {name=l368 lab=vss}
T {minimum, P twice N} 4240 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2500 0 0 {name=M93 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2470 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 4780 2500 0 0 {name=l370 lab=clr}
C {lab_pin.sym} 4820 2530 0 0 {name=l371 lab=lk0_x}
C {lab_pin.sym} 4820 2500 0 0 {name=l372 lab=vdd}
T {series P at three times N} 4840 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 2500 0 0 {name=M94 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 2470 0 0 {name=l373 lab=lk1_x}
C {lab_pin.sym} 5380 2500 0 0 {name=l374 lab=held_b}
C {lab_pin.sym} 5420 2530 0 0 {name=l375 lab=held}
C {lab_pin.sym} 5420 2500 0 0 {name=l376 lab=vdd}
T {series P at three times N} 5440 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 2500 0 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 2470 0 0 {name=l377 lab=held_b}
C {lab_pin.sym} 5980 2500 0 0 {name=l378 lab=w2_q}
C {lab_pin.sym} 6020 2530 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 6020 2500 0 0 {name=l380 lab=vss}
T {minimum, P twice N} 6040 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 2500 0 0 {name=M96 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 2470 0 0 {name=l381 lab=held_b}
C {lab_pin.sym} 6580 2500 0 0 {name=l382 lab=held}
C {lab_pin.sym} 6620 2530 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 6620 2500 0 0 {name=l384 lab=vss}
T {minimum, P twice N} 6640 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M97 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l386 lab=w2_q}
C {lab_pin.sym} 20 2830 0 0 {name=l387 lab=lk2_x}
C {lab_pin.sym} 20 2800 0 0 {name=l388 lab=vdd}
T {series P at three times N} 40 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=M98 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l389 lab=lk2_x}
C {lab_pin.sym} 580 2800 0 0 {name=l390 lab=held}
C {lab_pin.sym} 620 2830 0 0 {name=l391 lab=held_b}
C {lab_pin.sym} 620 2800 0 0 {name=l392 lab=vdd}
T {series P at three times N} 640 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l393 lab=lost_b}
C {lab_pin.sym} 1180 2800 0 0 {name=l394 lab=held}
C {lab_pin.sym} 1220 2830 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=l396 lab=vss}
T {minimum, P twice N} 1240 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2800 0 0 {name=M100 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 1780 2800 0 0 {name=l398 lab=held}
C {lab_pin.sym} 1820 2830 0 0 {name=l399 lab=lost_b}
C {lab_pin.sym} 1820 2800 0 0 {name=l400 lab=vdd}
T {minimum, P twice N} 1840 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2800 0 0 {name=M101 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=l401 lab=ref_lost}
C {lab_pin.sym} 2380 2800 0 0 {name=l402 lab=lost_b}
C {lab_pin.sym} 2420 2830 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 2420 2800 0 0 {name=l404 lab=vss}
T {drives the next block and its wire} 2440 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2800 0 0 {name=M102 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 2980 2800 0 0 {name=l406 lab=lost_b}
C {lab_pin.sym} 3020 2830 0 0 {name=l407 lab=ref_lost}
C {lab_pin.sym} 3020 2800 0 0 {name=l408 lab=vdd}
T {drives the next block and its wire} 3040 2760 0 0 0.2 0.2 {}
T {rst clears the counter and the latch} 0 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l409 lab=wipe_b}
C {lab_pin.sym} -20 3100 0 0 {name=l410 lab=rst}
C {lab_pin.sym} 20 3130 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 20 3100 0 0 {name=l412 lab=vss}
T {minimum} 40 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3100 0 0 {name=M104 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l413 lab=wipe_px}
C {lab_pin.sym} 580 3100 0 0 {name=l414 lab=rst}
C {lab_pin.sym} 620 3130 0 0 {name=l415 lab=wipe_b}
C {lab_pin.sym} 620 3100 0 0 {name=l416 lab=vdd}
T {series P at three times N} 640 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 0 {name=l417 lab=held}
C {lab_pin.sym} 1180 3100 0 0 {name=l418 lab=rst}
C {lab_pin.sym} 1220 3130 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1220 3100 0 0 {name=l420 lab=vss}
T {minimum} 1240 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3100 0 0 {name=M106 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 0 {name=l421 lab=lk0_x}
C {lab_pin.sym} 1780 3100 0 0 {name=l422 lab=rst}
C {lab_pin.sym} 1820 3130 0 0 {name=l423 lab=lk1_x}
C {lab_pin.sym} 1820 3100 0 0 {name=l424 lab=vdd}
T {third series P, the latch is not timed} 1840 3060 0 0 0.2 0.2 {}

T {counter on fdiv2, cleared by every wipe} 820 3200 0 0 0.3 0.3 {}
C {dff.sym} 1000 3500 0 0 {name=xw0}
T {bit 0, toggles on fdiv2} 900 3360 0 0 0.2 0.2 {}
N 820 3460 920 3460 {lab=fdiv2}
C {lab_pin.sym} 820 3460 0 0 {name=l500 lab=fdiv2}
C {lab_pin.sym} 920 3540 0 0 {name=l501 lab=wipe}
N 1000 3420 1000 3390 {lab=vdd}
C {lab_pin.sym} 1000 3390 0 0 {name=l502 lab=vdd}
N 1000 3580 1000 3610 {lab=vss}
C {lab_pin.sym} 1000 3610 0 0 {name=l503 lab=vss}
N 1080 3460 1180 3460 {lab=w0_q}
N 1180 3460 1180 3300 {lab=w0_q}
C {lab_pin.sym} 1180 3300 0 1 {name=l504 lab=w0_q}
N 1080 3540 1140 3540 {lab=w0_nq}
C {lab_pin.sym} 1140 3540 0 1 {name=l505 lab=w0_nq}
N 1140 3540 1140 3640 {lab=w0_nq}
N 1140 3640 890 3640 {lab=w0_nq}
N 890 3640 890 3500 {lab=w0_nq}
N 890 3500 920 3500 {lab=w0_nq}
N 1140 3540 1260 3540 {lab=w0_nq}
N 1260 3540 1260 3460 {lab=w0_nq}
N 1260 3460 1400 3460 {lab=w0_nq}

C {dff.sym} 1480 3500 0 0 {name=xw1}
T {bit 1, toggles as bit 0 falls} 1380 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 3540 0 0 {name=l506 lab=wipe}
N 1480 3420 1480 3390 {lab=vdd}
C {lab_pin.sym} 1480 3390 0 0 {name=l507 lab=vdd}
N 1480 3580 1480 3610 {lab=vss}
C {lab_pin.sym} 1480 3610 0 0 {name=l508 lab=vss}
N 1560 3460 1660 3460 {lab=w1_q}
N 1660 3460 1660 3300 {lab=w1_q}
C {lab_pin.sym} 1660 3300 0 1 {name=l509 lab=w1_q}
N 1560 3540 1620 3540 {lab=w1_nq}
C {lab_pin.sym} 1620 3540 0 1 {name=l510 lab=w1_nq}
N 1620 3540 1620 3640 {lab=w1_nq}
N 1620 3640 1370 3640 {lab=w1_nq}
N 1370 3640 1370 3500 {lab=w1_nq}
N 1370 3500 1400 3500 {lab=w1_nq}
N 1620 3540 1740 3540 {lab=w1_nq}
N 1740 3540 1740 3460 {lab=w1_nq}
N 1740 3460 1880 3460 {lab=w1_nq}

C {dff.sym} 1960 3500 0 0 {name=xw2}
T {bit 2, sets the latch at a count of four} 1860 3360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 3540 0 0 {name=l511 lab=wipe}
N 1960 3420 1960 3390 {lab=vdd}
C {lab_pin.sym} 1960 3390 0 0 {name=l512 lab=vdd}
N 1960 3580 1960 3610 {lab=vss}
C {lab_pin.sym} 1960 3610 0 0 {name=l513 lab=vss}
N 2040 3460 2140 3460 {lab=w2_q}
N 2140 3460 2140 3300 {lab=w2_q}
C {lab_pin.sym} 2140 3300 0 1 {name=l514 lab=w2_q}
N 2040 3540 2100 3540 {lab=w2_nq}
C {lab_pin.sym} 2100 3540 0 1 {name=l515 lab=w2_nq}
N 2100 3540 2100 3640 {lab=w2_nq}
N 2100 3640 1850 3640 {lab=w2_nq}
N 1850 3640 1850 3500 {lab=w2_nq}
N 1850 3500 1880 3500 {lab=w2_nq}
