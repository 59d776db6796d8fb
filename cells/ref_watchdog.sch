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
T {drives the next block and its wire} 2440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l70 lab=wipe_b}
C {lab_pin.sym} 3020 730 0 0 {name=l71 lab=wipe}
C {lab_pin.sym} 3020 700 0 0 {name=l72 lab=vdd}
T {drives the next block and its wire} 3040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l73 lab=w0_ckb}
C {lab_pin.sym} 3580 700 0 0 {name=l74 lab=fdiv2}
C {lab_pin.sym} 3620 730 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3620 700 0 0 {name=l76 lab=vss}
T {minimum, local clock phase} 3640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 700 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 4180 700 0 0 {name=l78 lab=fdiv2}
C {lab_pin.sym} 4220 730 0 0 {name=l79 lab=w0_ckb}
C {lab_pin.sym} 4220 700 0 0 {name=l80 lab=vdd}
T {minimum, local clock phase} 4240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l81 lab=w0_qn}
C {lab_pin.sym} 4780 700 0 0 {name=l82 lab=w0_ckb}
C {lab_pin.sym} 4820 730 0 0 {name=l83 lab=w0_m1}
C {lab_pin.sym} 4820 700 0 0 {name=l84 lab=vss}
T {minimum transmission gate} 4840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 700 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 670 0 0 {name=l85 lab=w0_m1}
C {lab_pin.sym} 5380 700 0 0 {name=l86 lab=fdiv2}
C {lab_pin.sym} 5420 730 0 0 {name=l87 lab=w0_qn}
C {lab_pin.sym} 5420 700 0 0 {name=l88 lab=vdd}
T {minimum transmission gate} 5440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 700 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 670 0 0 {name=l89 lab=w0_m2}
C {lab_pin.sym} 5980 700 0 0 {name=l90 lab=w0_m1}
C {lab_pin.sym} 6020 730 0 0 {name=l91 lab=w0_mn_x}
C {lab_pin.sym} 6020 700 0 0 {name=l92 lab=vss}
T {series N doubled} 6040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 700 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 670 0 0 {name=l93 lab=w0_mn_x}
C {lab_pin.sym} 6580 700 0 0 {name=l94 lab=wipe_b}
C {lab_pin.sym} 6620 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 6620 700 0 0 {name=l96 lab=vss}
T {series N doubled} 6640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=w0_m1}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=w0_m2}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vdd}
T {minimum, P twice N} 40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=wipe_b}
C {lab_pin.sym} 620 1030 0 0 {name=l103 lab=w0_m2}
C {lab_pin.sym} 620 1000 0 0 {name=l104 lab=vdd}
T {minimum, P twice N} 640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l105 lab=w0_mf}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=w0_m2}
C {lab_pin.sym} 1220 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l108 lab=vss}
T {minimum, holds the latch node} 1240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=w0_m2}
C {lab_pin.sym} 1820 1030 0 0 {name=l111 lab=w0_mf}
C {lab_pin.sym} 1820 1000 0 0 {name=l112 lab=vdd}
T {minimum, holds the latch node} 1840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l113 lab=w0_mf}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=fdiv2}
C {lab_pin.sym} 2420 1030 0 0 {name=l115 lab=w0_m1}
C {lab_pin.sym} 2420 1000 0 0 {name=l116 lab=vss}
T {minimum transmission gate} 2440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l117 lab=w0_m1}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 lab=w0_ckb}
C {lab_pin.sym} 3020 1030 0 0 {name=l119 lab=w0_mf}
C {lab_pin.sym} 3020 1000 0 0 {name=l120 lab=vdd}
T {minimum transmission gate} 3040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l121 lab=w0_m2}
C {lab_pin.sym} 3580 1000 0 0 {name=l122 lab=fdiv2}
C {lab_pin.sym} 3620 1030 0 0 {name=l123 lab=w0_s1}
C {lab_pin.sym} 3620 1000 0 0 {name=l124 lab=vss}
T {minimum transmission gate} 3640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1000 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l125 lab=w0_s1}
C {lab_pin.sym} 4180 1000 0 0 {name=l126 lab=w0_ckb}
C {lab_pin.sym} 4220 1030 0 0 {name=l127 lab=w0_m2}
C {lab_pin.sym} 4220 1000 0 0 {name=l128 lab=vdd}
T {minimum transmission gate} 4240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 970 0 0 {name=l129 lab=w0_q}
C {lab_pin.sym} 4780 1000 0 0 {name=l130 lab=w0_s1}
C {lab_pin.sym} 4820 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 4820 1000 0 0 {name=l132 lab=vss}
T {minimum, P twice N} 4840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 970 0 0 {name=l133 lab=w0_q}
C {lab_pin.sym} 5380 1000 0 0 {name=l134 lab=wipe}
C {lab_pin.sym} 5420 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 5420 1000 0 0 {name=l136 lab=vss}
T {minimum, P twice N} 5440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1000 0 0 {name=M35 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 5980 1000 0 0 {name=l138 lab=w0_s1}
C {lab_pin.sym} 6020 1030 0 0 {name=l139 lab=w0_sn_x}
C {lab_pin.sym} 6020 1000 0 0 {name=l140 lab=vdd}
T {series P at three times N} 6040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 1000 0 0 {name=M36 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 970 0 0 {name=l141 lab=w0_sn_x}
C {lab_pin.sym} 6580 1000 0 0 {name=l142 lab=wipe}
C {lab_pin.sym} 6620 1030 0 0 {name=l143 lab=w0_q}
C {lab_pin.sym} 6620 1000 0 0 {name=l144 lab=vdd}
T {series P at three times N} 6640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=w0_qn}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=w0_q}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=vss}
T {minimum, holds the latch node} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l150 lab=w0_q}
C {lab_pin.sym} 620 1330 0 0 {name=l151 lab=w0_qn}
C {lab_pin.sym} 620 1300 0 0 {name=l152 lab=vdd}
T {minimum, holds the latch node} 640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l153 lab=w0_qn}
C {lab_pin.sym} 1180 1300 0 0 {name=l154 lab=w0_ckb}
C {lab_pin.sym} 1220 1330 0 0 {name=l155 lab=w0_s1}
C {lab_pin.sym} 1220 1300 0 0 {name=l156 lab=vss}
T {minimum transmission gate} 1240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l157 lab=w0_s1}
C {lab_pin.sym} 1780 1300 0 0 {name=l158 lab=fdiv2}
C {lab_pin.sym} 1820 1330 0 0 {name=l159 lab=w0_qn}
C {lab_pin.sym} 1820 1300 0 0 {name=l160 lab=vdd}
T {minimum transmission gate} 1840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l161 lab=w0_nq}
C {lab_pin.sym} 2380 1300 0 0 {name=l162 lab=w0_q}
C {lab_pin.sym} 2420 1330 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2420 1300 0 0 {name=l164 lab=vss}
T {minimum, P twice N} 2440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2980 1300 0 0 {name=l166 lab=w0_q}
C {lab_pin.sym} 3020 1330 0 0 {name=l167 lab=w0_nq}
C {lab_pin.sym} 3020 1300 0 0 {name=l168 lab=vdd}
T {minimum, P twice N} 3040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1300 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 0 {name=l169 lab=w1_ckb}
C {lab_pin.sym} 3580 1300 0 0 {name=l170 lab=w0_nq}
C {lab_pin.sym} 3620 1330 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 3620 1300 0 0 {name=l172 lab=vss}
T {minimum, local clock phase} 3640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1300 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 4180 1300 0 0 {name=l174 lab=w0_nq}
C {lab_pin.sym} 4220 1330 0 0 {name=l175 lab=w1_ckb}
C {lab_pin.sym} 4220 1300 0 0 {name=l176 lab=vdd}
T {minimum, local clock phase} 4240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1300 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1270 0 0 {name=l177 lab=w1_qn}
C {lab_pin.sym} 4780 1300 0 0 {name=l178 lab=w1_ckb}
C {lab_pin.sym} 4820 1330 0 0 {name=l179 lab=w1_m1}
C {lab_pin.sym} 4820 1300 0 0 {name=l180 lab=vss}
T {minimum transmission gate} 4840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1300 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1270 0 0 {name=l181 lab=w1_m1}
C {lab_pin.sym} 5380 1300 0 0 {name=l182 lab=w0_nq}
C {lab_pin.sym} 5420 1330 0 0 {name=l183 lab=w1_qn}
C {lab_pin.sym} 5420 1300 0 0 {name=l184 lab=vdd}
T {minimum transmission gate} 5440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1300 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1270 0 0 {name=l185 lab=w1_m2}
C {lab_pin.sym} 5980 1300 0 0 {name=l186 lab=w1_m1}
C {lab_pin.sym} 6020 1330 0 0 {name=l187 lab=w1_mn_x}
C {lab_pin.sym} 6020 1300 0 0 {name=l188 lab=vss}
T {series N doubled} 6040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 1300 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 1270 0 0 {name=l189 lab=w1_mn_x}
C {lab_pin.sym} 6580 1300 0 0 {name=l190 lab=wipe_b}
C {lab_pin.sym} 6620 1330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 6620 1300 0 0 {name=l192 lab=vss}
T {series N doubled} 6640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=w1_m1}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=w1_m2}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
T {minimum, P twice N} 40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l198 lab=wipe_b}
C {lab_pin.sym} 620 1630 0 0 {name=l199 lab=w1_m2}
C {lab_pin.sym} 620 1600 0 0 {name=l200 lab=vdd}
T {minimum, P twice N} 640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l201 lab=w1_mf}
C {lab_pin.sym} 1180 1600 0 0 {name=l202 lab=w1_m2}
C {lab_pin.sym} 1220 1630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l204 lab=vss}
T {minimum, holds the latch node} 1240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l206 lab=w1_m2}
C {lab_pin.sym} 1820 1630 0 0 {name=l207 lab=w1_mf}
C {lab_pin.sym} 1820 1600 0 0 {name=l208 lab=vdd}
T {minimum, holds the latch node} 1840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l209 lab=w1_mf}
C {lab_pin.sym} 2380 1600 0 0 {name=l210 lab=w0_nq}
C {lab_pin.sym} 2420 1630 0 0 {name=l211 lab=w1_m1}
C {lab_pin.sym} 2420 1600 0 0 {name=l212 lab=vss}
T {minimum transmission gate} 2440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l213 lab=w1_m1}
C {lab_pin.sym} 2980 1600 0 0 {name=l214 lab=w1_ckb}
C {lab_pin.sym} 3020 1630 0 0 {name=l215 lab=w1_mf}
C {lab_pin.sym} 3020 1600 0 0 {name=l216 lab=vdd}
T {minimum transmission gate} 3040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 0 {name=l217 lab=w1_m2}
C {lab_pin.sym} 3580 1600 0 0 {name=l218 lab=w0_nq}
C {lab_pin.sym} 3620 1630 0 0 {name=l219 lab=w1_s1}
C {lab_pin.sym} 3620 1600 0 0 {name=l220 lab=vss}
T {minimum transmission gate} 3640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1600 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 0 {name=l221 lab=w1_s1}
C {lab_pin.sym} 4180 1600 0 0 {name=l222 lab=w1_ckb}
C {lab_pin.sym} 4220 1630 0 0 {name=l223 lab=w1_m2}
C {lab_pin.sym} 4220 1600 0 0 {name=l224 lab=vdd}
T {minimum transmission gate} 4240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1600 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 0 {name=l225 lab=w1_q}
C {lab_pin.sym} 4780 1600 0 0 {name=l226 lab=w1_s1}
C {lab_pin.sym} 4820 1630 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4820 1600 0 0 {name=l228 lab=vss}
T {minimum, P twice N} 4840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1600 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1570 0 0 {name=l229 lab=w1_q}
C {lab_pin.sym} 5380 1600 0 0 {name=l230 lab=wipe}
C {lab_pin.sym} 5420 1630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 5420 1600 0 0 {name=l232 lab=vss}
T {minimum, P twice N} 5440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1600 0 0 {name=M59 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1570 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 5980 1600 0 0 {name=l234 lab=w1_s1}
C {lab_pin.sym} 6020 1630 0 0 {name=l235 lab=w1_sn_x}
C {lab_pin.sym} 6020 1600 0 0 {name=l236 lab=vdd}
T {series P at three times N} 6040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 1600 0 0 {name=M60 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 1570 0 0 {name=l237 lab=w1_sn_x}
C {lab_pin.sym} 6580 1600 0 0 {name=l238 lab=wipe}
C {lab_pin.sym} 6620 1630 0 0 {name=l239 lab=w1_q}
C {lab_pin.sym} 6620 1600 0 0 {name=l240 lab=vdd}
T {series P at three times N} 6640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l241 lab=w1_qn}
C {lab_pin.sym} -20 1900 0 0 {name=l242 lab=w1_q}
C {lab_pin.sym} 20 1930 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l244 lab=vss}
T {minimum, holds the latch node} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 580 1900 0 0 {name=l246 lab=w1_q}
C {lab_pin.sym} 620 1930 0 0 {name=l247 lab=w1_qn}
C {lab_pin.sym} 620 1900 0 0 {name=l248 lab=vdd}
T {minimum, holds the latch node} 640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l249 lab=w1_qn}
C {lab_pin.sym} 1180 1900 0 0 {name=l250 lab=w1_ckb}
C {lab_pin.sym} 1220 1930 0 0 {name=l251 lab=w1_s1}
C {lab_pin.sym} 1220 1900 0 0 {name=l252 lab=vss}
T {minimum transmission gate} 1240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1900 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l253 lab=w1_s1}
C {lab_pin.sym} 1780 1900 0 0 {name=l254 lab=w0_nq}
C {lab_pin.sym} 1820 1930 0 0 {name=l255 lab=w1_qn}
C {lab_pin.sym} 1820 1900 0 0 {name=l256 lab=vdd}
T {minimum transmission gate} 1840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1900 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 0 {name=l257 lab=w1_nq}
C {lab_pin.sym} 2380 1900 0 0 {name=l258 lab=w1_q}
C {lab_pin.sym} 2420 1930 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2420 1900 0 0 {name=l260 lab=vss}
T {minimum, P twice N} 2440 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1900 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1870 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2980 1900 0 0 {name=l262 lab=w1_q}
C {lab_pin.sym} 3020 1930 0 0 {name=l263 lab=w1_nq}
C {lab_pin.sym} 3020 1900 0 0 {name=l264 lab=vdd}
T {minimum, P twice N} 3040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1900 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1870 0 0 {name=l265 lab=w2_ckb}
C {lab_pin.sym} 3580 1900 0 0 {name=l266 lab=w1_nq}
C {lab_pin.sym} 3620 1930 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 3620 1900 0 0 {name=l268 lab=vss}
T {minimum, local clock phase} 3640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1900 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1870 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 4180 1900 0 0 {name=l270 lab=w1_nq}
C {lab_pin.sym} 4220 1930 0 0 {name=l271 lab=w2_ckb}
C {lab_pin.sym} 4220 1900 0 0 {name=l272 lab=vdd}
T {minimum, local clock phase} 4240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1900 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1870 0 0 {name=l273 lab=w2_qn}
C {lab_pin.sym} 4780 1900 0 0 {name=l274 lab=w2_ckb}
C {lab_pin.sym} 4820 1930 0 0 {name=l275 lab=w2_m1}
C {lab_pin.sym} 4820 1900 0 0 {name=l276 lab=vss}
T {minimum transmission gate} 4840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1900 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1870 0 0 {name=l277 lab=w2_m1}
C {lab_pin.sym} 5380 1900 0 0 {name=l278 lab=w1_nq}
C {lab_pin.sym} 5420 1930 0 0 {name=l279 lab=w2_qn}
C {lab_pin.sym} 5420 1900 0 0 {name=l280 lab=vdd}
T {minimum transmission gate} 5440 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1900 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1870 0 0 {name=l281 lab=w2_m2}
C {lab_pin.sym} 5980 1900 0 0 {name=l282 lab=w2_m1}
C {lab_pin.sym} 6020 1930 0 0 {name=l283 lab=w2_mn_x}
C {lab_pin.sym} 6020 1900 0 0 {name=l284 lab=vss}
T {series N doubled} 6040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 1900 0 0 {name=M72 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 1870 0 0 {name=l285 lab=w2_mn_x}
C {lab_pin.sym} 6580 1900 0 0 {name=l286 lab=wipe_b}
C {lab_pin.sym} 6620 1930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 6620 1900 0 0 {name=l288 lab=vss}
T {series N doubled} 6640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l290 lab=w2_m1}
C {lab_pin.sym} 20 2230 0 0 {name=l291 lab=w2_m2}
C {lab_pin.sym} 20 2200 0 0 {name=l292 lab=vdd}
T {minimum, P twice N} 40 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=l294 lab=wipe_b}
C {lab_pin.sym} 620 2230 0 0 {name=l295 lab=w2_m2}
C {lab_pin.sym} 620 2200 0 0 {name=l296 lab=vdd}
T {minimum, P twice N} 640 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l297 lab=w2_mf}
C {lab_pin.sym} 1180 2200 0 0 {name=l298 lab=w2_m2}
C {lab_pin.sym} 1220 2230 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l300 lab=vss}
T {minimum, holds the latch node} 1240 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=M76 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1780 2200 0 0 {name=l302 lab=w2_m2}
C {lab_pin.sym} 1820 2230 0 0 {name=l303 lab=w2_mf}
C {lab_pin.sym} 1820 2200 0 0 {name=l304 lab=vdd}
T {minimum, holds the latch node} 1840 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2200 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 0 {name=l305 lab=w2_mf}
C {lab_pin.sym} 2380 2200 0 0 {name=l306 lab=w1_nq}
C {lab_pin.sym} 2420 2230 0 0 {name=l307 lab=w2_m1}
C {lab_pin.sym} 2420 2200 0 0 {name=l308 lab=vss}
T {minimum transmission gate} 2440 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2200 0 0 {name=M78 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 0 {name=l309 lab=w2_m1}
C {lab_pin.sym} 2980 2200 0 0 {name=l310 lab=w2_ckb}
C {lab_pin.sym} 3020 2230 0 0 {name=l311 lab=w2_mf}
C {lab_pin.sym} 3020 2200 0 0 {name=l312 lab=vdd}
T {minimum transmission gate} 3040 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2200 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2170 0 0 {name=l313 lab=w2_m2}
C {lab_pin.sym} 3580 2200 0 0 {name=l314 lab=w1_nq}
C {lab_pin.sym} 3620 2230 0 0 {name=l315 lab=w2_s1}
C {lab_pin.sym} 3620 2200 0 0 {name=l316 lab=vss}
T {minimum transmission gate} 3640 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2200 0 0 {name=M80 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2170 0 0 {name=l317 lab=w2_s1}
C {lab_pin.sym} 4180 2200 0 0 {name=l318 lab=w2_ckb}
C {lab_pin.sym} 4220 2230 0 0 {name=l319 lab=w2_m2}
C {lab_pin.sym} 4220 2200 0 0 {name=l320 lab=vdd}
T {minimum transmission gate} 4240 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2200 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2170 0 0 {name=l321 lab=w2_q}
C {lab_pin.sym} 4780 2200 0 0 {name=l322 lab=w2_s1}
C {lab_pin.sym} 4820 2230 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 4820 2200 0 0 {name=l324 lab=vss}
T {minimum, P twice N} 4840 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 2200 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 2170 0 0 {name=l325 lab=w2_q}
C {lab_pin.sym} 5380 2200 0 0 {name=l326 lab=wipe}
C {lab_pin.sym} 5420 2230 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 5420 2200 0 0 {name=l328 lab=vss}
T {minimum, P twice N} 5440 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 2200 0 0 {name=M83 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 2170 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 5980 2200 0 0 {name=l330 lab=w2_s1}
C {lab_pin.sym} 6020 2230 0 0 {name=l331 lab=w2_sn_x}
C {lab_pin.sym} 6020 2200 0 0 {name=l332 lab=vdd}
T {series P at three times N} 6040 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 2200 0 0 {name=M84 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 2170 0 0 {name=l333 lab=w2_sn_x}
C {lab_pin.sym} 6580 2200 0 0 {name=l334 lab=wipe}
C {lab_pin.sym} 6620 2230 0 0 {name=l335 lab=w2_q}
C {lab_pin.sym} 6620 2200 0 0 {name=l336 lab=vdd}
T {series P at three times N} 6640 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l337 lab=w2_qn}
C {lab_pin.sym} -20 2500 0 0 {name=l338 lab=w2_q}
C {lab_pin.sym} 20 2530 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l340 lab=vss}
T {minimum, holds the latch node} 40 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=M86 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 580 2500 0 0 {name=l342 lab=w2_q}
C {lab_pin.sym} 620 2530 0 0 {name=l343 lab=w2_qn}
C {lab_pin.sym} 620 2500 0 0 {name=l344 lab=vdd}
T {minimum, holds the latch node} 640 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l345 lab=w2_qn}
C {lab_pin.sym} 1180 2500 0 0 {name=l346 lab=w2_ckb}
C {lab_pin.sym} 1220 2530 0 0 {name=l347 lab=w2_s1}
C {lab_pin.sym} 1220 2500 0 0 {name=l348 lab=vss}
T {minimum transmission gate} 1240 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2500 0 0 {name=M88 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l349 lab=w2_s1}
C {lab_pin.sym} 1780 2500 0 0 {name=l350 lab=w1_nq}
C {lab_pin.sym} 1820 2530 0 0 {name=l351 lab=w2_qn}
C {lab_pin.sym} 1820 2500 0 0 {name=l352 lab=vdd}
T {minimum transmission gate} 1840 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2500 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 0 {name=l353 lab=w2_nq}
C {lab_pin.sym} 2380 2500 0 0 {name=l354 lab=w2_q}
C {lab_pin.sym} 2420 2530 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 2420 2500 0 0 {name=l356 lab=vss}
T {minimum, P twice N} 2440 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2500 0 0 {name=M90 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 2980 2500 0 0 {name=l358 lab=w2_q}
C {lab_pin.sym} 3020 2530 0 0 {name=l359 lab=w2_nq}
C {lab_pin.sym} 3020 2500 0 0 {name=l360 lab=vdd}
T {minimum, P twice N} 3040 2460 0 0 0.2 0.2 {}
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
