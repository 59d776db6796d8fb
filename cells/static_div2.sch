v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
static_div2.sch  Static divide-by-2 for clk_logic
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p2 lab=rst}
C {opin.sym} -400 120 0 0 {name=p3 lab=q}
C {opin.sym} -400 180 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {minimum, P twice N} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 620 430 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 620 400 0 0 {name=l8 lab=vdd}
T {minimum, P twice N} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l9 lab=t_ckb}
C {lab_pin.sym} 1180 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1220 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l12 lab=vss}
T {minimum, local clock phase} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1820 430 0 0 {name=l15 lab=t_ckb}
C {lab_pin.sym} 1820 400 0 0 {name=l16 lab=vdd}
T {minimum, local clock phase} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l17 lab=t_qn}
C {lab_pin.sym} 2380 400 0 0 {name=l18 lab=t_ckb}
C {lab_pin.sym} 2420 430 0 0 {name=l19 lab=t_m1}
C {lab_pin.sym} 2420 400 0 0 {name=l20 lab=vss}
T {minimum transmission gate} 2440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l21 lab=t_m1}
C {lab_pin.sym} 2980 400 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 3020 430 0 0 {name=l23 lab=t_qn}
C {lab_pin.sym} 3020 400 0 0 {name=l24 lab=vdd}
T {minimum transmission gate} 3040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l25 lab=t_m2}
C {lab_pin.sym} 3580 400 0 0 {name=l26 lab=t_m1}
C {lab_pin.sym} 3620 430 0 0 {name=l27 lab=t_mn_x}
C {lab_pin.sym} 3620 400 0 0 {name=l28 lab=vss}
T {series N doubled} 3640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l29 lab=t_mn_x}
C {lab_pin.sym} 4180 400 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 4220 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l32 lab=vss}
T {series N doubled} 4240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 4780 400 0 0 {name=l34 lab=t_m1}
C {lab_pin.sym} 4820 430 0 0 {name=l35 lab=t_m2}
C {lab_pin.sym} 4820 400 0 0 {name=l36 lab=vdd}
T {minimum, P twice N} 4840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 5380 400 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 5420 430 0 0 {name=l39 lab=t_m2}
C {lab_pin.sym} 5420 400 0 0 {name=l40 lab=vdd}
T {minimum, P twice N} 5440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 370 0 0 {name=l41 lab=t_mf}
C {lab_pin.sym} 5980 400 0 0 {name=l42 lab=t_m2}
C {lab_pin.sym} 6020 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 6020 400 0 0 {name=l44 lab=vss}
T {minimum, holds the latch node} 6040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 6580 400 0 0 {name=l46 lab=t_m2}
C {lab_pin.sym} 6620 430 0 0 {name=l47 lab=t_mf}
C {lab_pin.sym} 6620 400 0 0 {name=l48 lab=vdd}
T {minimum, holds the latch node} 6640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=t_mf}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=t_m1}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
T {minimum transmission gate} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l53 lab=t_m1}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=t_ckb}
C {lab_pin.sym} 620 730 0 0 {name=l55 lab=t_mf}
C {lab_pin.sym} 620 700 0 0 {name=l56 lab=vdd}
T {minimum transmission gate} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l57 lab=t_m2}
C {lab_pin.sym} 1180 700 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1220 730 0 0 {name=l59 lab=t_s1}
C {lab_pin.sym} 1220 700 0 0 {name=l60 lab=vss}
T {minimum transmission gate} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l61 lab=t_s1}
C {lab_pin.sym} 1780 700 0 0 {name=l62 lab=t_ckb}
C {lab_pin.sym} 1820 730 0 0 {name=l63 lab=t_m2}
C {lab_pin.sym} 1820 700 0 0 {name=l64 lab=vdd}
T {minimum transmission gate} 1840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l65 lab=t_q}
C {lab_pin.sym} 2380 700 0 0 {name=l66 lab=t_s1}
C {lab_pin.sym} 2420 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l68 lab=vss}
T {minimum, P twice N} 2440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l69 lab=t_q}
C {lab_pin.sym} 2980 700 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 3020 730 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l72 lab=vss}
T {minimum, P twice N} 3040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3580 700 0 0 {name=l74 lab=t_s1}
C {lab_pin.sym} 3620 730 0 0 {name=l75 lab=t_sn_x}
C {lab_pin.sym} 3620 700 0 0 {name=l76 lab=vdd}
T {series P at three times N} 3640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 700 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l77 lab=t_sn_x}
C {lab_pin.sym} 4180 700 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 4220 730 0 0 {name=l79 lab=t_q}
C {lab_pin.sym} 4220 700 0 0 {name=l80 lab=vdd}
T {series P at three times N} 4240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l81 lab=t_qn}
C {lab_pin.sym} 4780 700 0 0 {name=l82 lab=t_q}
C {lab_pin.sym} 4820 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 4820 700 0 0 {name=l84 lab=vss}
T {minimum, holds the latch node} 4840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 700 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 5380 700 0 0 {name=l86 lab=t_q}
C {lab_pin.sym} 5420 730 0 0 {name=l87 lab=t_qn}
C {lab_pin.sym} 5420 700 0 0 {name=l88 lab=vdd}
T {minimum, holds the latch node} 5440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 700 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 670 0 0 {name=l89 lab=t_qn}
C {lab_pin.sym} 5980 700 0 0 {name=l90 lab=t_ckb}
C {lab_pin.sym} 6020 730 0 0 {name=l91 lab=t_s1}
C {lab_pin.sym} 6020 700 0 0 {name=l92 lab=vss}
T {minimum transmission gate} 6040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 700 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 670 0 0 {name=l93 lab=t_s1}
C {lab_pin.sym} 6580 700 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 6620 730 0 0 {name=l95 lab=t_qn}
C {lab_pin.sym} 6620 700 0 0 {name=l96 lab=vdd}
T {minimum transmission gate} 6640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=nq}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=t_q}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vss}
T {minimum, P twice N} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=t_q}
C {lab_pin.sym} 620 1030 0 0 {name=l103 lab=nq}
C {lab_pin.sym} 620 1000 0 0 {name=l104 lab=vdd}
T {minimum, P twice N} 640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=nq}
C {lab_pin.sym} 1220 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l108 lab=vss}
T {drives the next block and its wire} 1240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=nq}
C {lab_pin.sym} 1820 1030 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1820 1000 0 0 {name=l112 lab=vdd}
T {drives the next block and its wire} 1840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2420 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l116 lab=vss}
T {drives the next block and its wire} 2440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 lab=q}
C {lab_pin.sym} 3020 1030 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 3020 1000 0 0 {name=l120 lab=vdd}
T {drives the next block and its wire} 3040 960 0 0 0.2 0.2 {}
