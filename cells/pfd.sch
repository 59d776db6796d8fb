v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch  Tri-state PFD with reset delay and slip flop
------------------------------------------------------------} 0 -800 0 0 0.4 0.4 {}
C {ipin.sym} 0 -40 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 960 0 0 {name=p2 lab=div}
C {opin.sym} 2000 -40 0 0 {name=p3 lab=up}
C {opin.sym} 2000 -340 0 0 {name=p4 lab=upb}
C {opin.sym} 2000 960 0 0 {name=p5 lab=dn}
C {opin.sym} 2000 1260 0 0 {name=p6 lab=dnb}
C {opin.sym} 2000 1800 0 0 {name=p7 lab=slip}
C {iopin.sym} 0 -640 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 -600 0 1 {name=p9 lab=vss}

T {flops} 300 -200 0 0 0.3 0.3 {}
C {pfd_flop.sym} 400 0 0 0 {name=Xref}
T {one cell on both inputs keeps the reset paths matched} 300 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l2 lab=vss}
N 0 -40 40 -40 {lab=ref}
N 40 -40 320 -40 {lab=ref}
N 260 40 320 40 {lab=rst}
C {lab_pin.sym} 260 40 0 0 {name=l3 lab=rst}
N 480 -40 560 -40 {lab=q_ref}
C {lab_pin.sym} 480 -40 2 0 {name=l4 lab=q_ref}

C {pfd_flop.sym} 400 1000 0 0 {name=Xdiv}
T {as Xref} 300 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 920 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 1080 0 0 {name=l6 lab=vss}
N 0 960 320 960 {lab=div}
N 260 1040 320 1040 {lab=rst}
C {lab_pin.sym} 260 1040 0 0 {name=l7 lab=rst}
N 480 960 600 960 {lab=q_div}
C {lab_pin.sym} 480 960 2 0 {name=l8 lab=q_div}

T {reset AND and delay} 720 260 0 0 0.3 0.3 {}
N 560 -40 680 -40 {lab=q_ref}
N 680 -40 1080 -40 {lab=q_ref}
N 680 -40 680 400 {lab=q_ref}
N 680 400 680 540 {lab=q_ref}
N 680 400 740 400 {lab=q_ref}
N 680 540 740 540 {lab=q_ref}
N 600 960 680 960 {lab=q_div}
N 680 960 980 960 {lab=q_div}
N 980 960 1080 960 {lab=q_div}
N 680 660 680 960 {lab=q_div}
N 680 660 740 660 {lab=q_div}
N 980 400 980 960 {lab=q_div}
N 980 400 960 400 {lab=q_div}

C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MR3 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half the stacked NMOS width} 700 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 370 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 400 2 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 1 {name=MR4 L=0.2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MR3} 900 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l12 lab=vdd}
N 780 430 780 460 {lab=both_b}
N 920 430 920 460 {lab=both_b}
N 780 460 920 460 {lab=both_b}
N 780 460 780 510 {lab=both_b}
N 920 460 1080 460 {lab=both_b}
C {sky130_fd_pr/nfet_01v8.sym} 760 540 0 0 {name=MR1 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND of both flops, wide and
0.2 um long for a low corner spread} 300 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 540 2 0 {name=l13 lab=vss}
N 780 570 780 630 {lab=sr}
C {sky130_fd_pr/nfet_01v8.sym} 760 660 0 0 {name=MR2 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack, matches MR1} 820 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 660 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 690 2 0 {name=l15 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MD2 L=0.205 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {equal to the NMOS, PMOS-limited edge spreads least} 1060 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 370 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1120 400 2 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MD1 L=0.205 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {length sets the reset pulse, 4 um wide for the least corner spread} 1060 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 520 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 1120 550 2 0 {name=l19 lab=vss}
N 1080 400 1080 460 {lab=both_b}
N 1080 460 1080 520 {lab=both_b}
N 1120 430 1120 460 {lab=delay1}
N 1120 460 1120 490 {lab=delay1}
N 1120 460 1280 460 {lab=delay1}

C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MD4 L=0.205 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MD2} 1340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 2 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1320 400 2 0 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MD3 L=0.205 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MD1} 1340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 520 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 550 2 0 {name=l23 lab=vss}
N 1280 400 1280 460 {lab=delay1}
N 1280 460 1280 520 {lab=delay1}
N 1320 430 1320 460 {lab=delay2}
N 1320 460 1320 490 {lab=delay2}
N 1320 460 1480 460 {lab=delay2}

C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MR6 L=0.2 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {rising edge starts the reset} 1540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1520 400 2 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MR5 L=0.2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset driver, six gates and the wire} 1540 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 520 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1520 550 2 0 {name=l27 lab=vss}
N 1480 400 1480 460 {lab=delay2}
N 1480 460 1480 520 {lab=delay2}
N 1520 430 1520 460 {lab=rst}
N 1520 460 1520 490 {lab=rst}
N 1520 460 1680 460 {lab=rst}
N 1680 460 1760 460 {lab=rst}
N 1680 460 1680 490 {lab=rst}
C {capa.sym} 1680 520 0 0 {name=cw_rst m=1 value=3f}
T {reset net spans both flops} 1700 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 550 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1760 460 2 0 {name=l29 lab=rst}

T {up drivers} 1080 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MO2_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1000 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -130 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1120 -100 2 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=MO1_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {twice the first build, still
a light load on the flop node} 960 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 20 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 1120 50 2 0 {name=l33 lab=vss}
N 1080 -100 1080 -40 {lab=q_ref}
N 1080 -40 1080 20 {lab=q_ref}
N 1120 -70 1120 -40 {lab=qb_ref}
N 1120 -40 1120 -10 {lab=qb_ref}
N 1120 -40 1180 -40 {lab=qb_ref}
N 1180 -340 1180 -130 {lab=qb_ref}
N 1180 -130 1180 -40 {lab=qb_ref}
N 1180 -40 1180 50 {lab=qb_ref}
N 1180 -130 1280 -130 {lab=qb_ref}
N 1180 50 1280 50 {lab=qb_ref}
N 1180 -340 1380 -340 {lab=qb_ref}

C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 0 {name=MO4_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1300 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -100 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1280 -100 2 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 20 0 0 {name=MO3_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pass gate held on,
matches one inverter delay} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 20 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1280 20 2 0 {name=l37 lab=vss}
N 1280 -70 1280 -40 {lab=qp_ref}
N 1280 -40 1280 -10 {lab=qp_ref}
N 1280 -40 1540 -40 {lab=qp_ref}

C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=MO6_ref L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1600 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -130 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1580 -100 2 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=MO5_ref L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 64 um of steering gate in the pump,
three times the first build's driver} 1560 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 20 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 1580 50 2 0 {name=l41 lab=vss}
N 1540 -100 1540 -40 {lab=qp_ref}
N 1540 -40 1540 20 {lab=qp_ref}
N 1580 -70 1580 -40 {lab=up}
N 1580 -40 1580 -10 {lab=up}
N 1580 -40 1700 -40 {lab=up}
N 1700 -40 2000 -40 {lab=up}
N 1700 -40 1700 -10 {lab=up}
C {capa.sym} 1700 20 0 0 {name=cw_up m=1 value=5f}
T {route to the pump, about 50 um} 1720 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 50 0 0 {name=l42 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MO8_ref L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1300 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -430 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -400 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MO7_ref L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {complement path, one more inversion} 1220 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -280 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 1420 -250 2 0 {name=l46 lab=vss}
N 1380 -400 1380 -340 {lab=qb_ref}
N 1380 -340 1380 -280 {lab=qb_ref}
N 1420 -370 1420 -340 {lab=qc_ref}
N 1420 -340 1420 -310 {lab=qc_ref}
N 1420 -340 1540 -340 {lab=qc_ref}

C {sky130_fd_pr/pfet_01v8.sym} 1560 -400 0 0 {name=MO10_ref L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1600 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -430 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 -400 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -280 0 0 {name=MO9_ref L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {same size as the true driver} 1560 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -280 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 1580 -250 2 0 {name=l50 lab=vss}
N 1540 -400 1540 -340 {lab=qc_ref}
N 1540 -340 1540 -280 {lab=qc_ref}
N 1580 -370 1580 -340 {lab=upb}
N 1580 -340 1580 -310 {lab=upb}
N 1580 -340 1700 -340 {lab=upb}
N 1700 -340 2000 -340 {lab=upb}
N 1700 -340 1700 -310 {lab=upb}
C {capa.sym} 1700 -280 0 0 {name=cw_upb m=1 value=5f}
T {as cw_up} 1720 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -250 0 0 {name=l51 lab=vss}

T {dn drivers} 1080 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MO2_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1000 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 870 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1120 900 2 0 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1020 0 0 {name=MO1_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MO1_ref} 960 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1020 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 1120 1050 2 0 {name=l55 lab=vss}
N 1080 900 1080 960 {lab=q_div}
N 1080 960 1080 1020 {lab=q_div}
N 1120 930 1120 960 {lab=qb_div}
N 1120 960 1120 990 {lab=qb_div}
N 1120 960 1180 960 {lab=qb_div}
N 1180 870 1180 960 {lab=qb_div}
N 1180 960 1180 1050 {lab=qb_div}
N 1180 1050 1180 1260 {lab=qb_div}
N 1180 870 1280 870 {lab=qb_div}
N 1180 1050 1280 1050 {lab=qb_div}
N 1180 1260 1380 1260 {lab=qb_div}

C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=MO4_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1300 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 900 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1280 900 2 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1020 0 0 {name=MO3_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MO3_ref} 1240 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 1020 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1280 1020 2 0 {name=l59 lab=vss}
N 1280 930 1280 960 {lab=qp_div}
N 1280 960 1280 990 {lab=qp_div}
N 1280 960 1540 960 {lab=qp_div}

C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=MO6_div L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1600 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 870 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1580 900 2 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1020 0 0 {name=MO5_div L=0.15 W=6.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {6.6 um against up's 6 um brings the two
reset pulse widths together at fast} 1560 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1020 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 1580 1050 2 0 {name=l63 lab=vss}
N 1540 900 1540 960 {lab=qp_div}
N 1540 960 1540 1020 {lab=qp_div}
N 1580 930 1580 960 {lab=dn}
N 1580 960 1580 990 {lab=dn}
N 1580 960 1700 960 {lab=dn}
N 1700 960 2000 960 {lab=dn}
N 1700 960 1700 990 {lab=dn}
C {capa.sym} 1700 1020 0 0 {name=cw_dn m=1 value=5f}
T {as cw_up} 1720 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1050 0 0 {name=l64 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MO8_div L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1300 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 1200 2 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=MO7_div L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {complement path, one more inversion} 1220 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1320 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 1350 2 0 {name=l68 lab=vss}
N 1380 1200 1380 1260 {lab=qb_div}
N 1380 1260 1380 1320 {lab=qb_div}
N 1420 1230 1420 1260 {lab=qc_div}
N 1420 1260 1420 1290 {lab=qc_div}
N 1420 1260 1540 1260 {lab=qc_div}

C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MO10_div L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1600 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1170 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 1200 2 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MO9_div L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {same size as the true driver} 1560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1320 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 1580 1350 2 0 {name=l72 lab=vss}
N 1540 1200 1540 1260 {lab=qc_div}
N 1540 1260 1540 1320 {lab=qc_div}
N 1580 1230 1580 1260 {lab=dnb}
N 1580 1260 1580 1290 {lab=dnb}
N 1580 1260 1700 1260 {lab=dnb}
N 1700 1260 2000 1260 {lab=dnb}
N 1700 1260 1700 1290 {lab=dnb}
C {capa.sym} 1700 1320 0 0 {name=cw_dnb m=1 value=5f}
T {as cw_up} 1720 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1350 0 0 {name=l73 lab=vss}

T {slip flop} 260 1500 0 0 0.3 0.3 {}
N 40 -40 40 1800 {lab=ref}
N 40 1800 280 1800 {lab=ref}
N 560 -40 560 1620 {lab=q_ref}
N 560 1620 560 1860 {lab=q_ref}
N 560 1620 740 1620 {lab=q_ref}
N 560 1860 740 1860 {lab=q_ref}
N 600 960 600 1740 {lab=q_div}
N 600 1740 600 1940 {lab=q_div}
N 600 1740 740 1740 {lab=q_div}
N 600 1940 860 1940 {lab=q_div}
N 860 1940 860 1860 {lab=q_div}
N 860 1860 880 1860 {lab=q_div}

C {sky130_fd_pr/pfet_01v8.sym} 300 1740 0 0 {name=ML6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 340 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1710 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 320 1740 2 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1860 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local clock for the slip flop} 200 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1860 2 0 {name=l76 lab=vss}
C {lab_pin.sym} 320 1890 2 0 {name=l77 lab=vss}
N 280 1740 280 1800 {lab=ref}
N 280 1800 280 1860 {lab=ref}
N 320 1770 320 1800 {lab=refb}
N 320 1800 320 1830 {lab=refb}
N 320 1800 400 1800 {lab=refb}
C {lab_pin.sym} 400 1800 2 0 {name=l78 lab=refb}

C {sky130_fd_pr/pfet_01v8.sym} 760 1620 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {two-high stack} 820 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1590 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 780 1620 2 0 {name=l80 lab=vdd}
N 780 1650 780 1710 {lab=sl}
C {sky130_fd_pr/pfet_01v8.sym} 760 1740 0 0 {name=ML4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML3} 820 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1740 2 0 {name=l81 lab=vdd}
N 780 1770 780 1800 {lab=idle}
N 780 1800 780 1830 {lab=idle}
N 780 1800 920 1800 {lab=idle}
N 920 1800 920 1830 {lab=idle}
N 920 1800 1040 1800 {lab=idle}
C {sky130_fd_pr/nfet_01v8.sym} 760 1860 0 0 {name=ML1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {idle = neither output high} 620 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1860 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 1890 2 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1860 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, slip is not timing critical} 620 2030 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1860 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 920 1890 2 0 {name=l85 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1740 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum pass gate} 1060 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1740 0 0 {name=l86 lab=refb}
C {lab_pin.sym} 1120 1740 2 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1860 0 0 {name=ML7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master pass gate} 1060 1555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1860 0 0 {name=l88 lab=ref}
C {lab_pin.sym} 1120 1860 2 0 {name=l89 lab=vss}
N 1040 1680 1040 1800 {lab=idle}
N 1040 1800 1040 1920 {lab=idle}
N 1040 1680 1120 1680 {lab=idle}
N 1120 1680 1120 1710 {lab=idle}
N 1040 1920 1120 1920 {lab=idle}
N 1120 1920 1120 1890 {lab=idle}
N 1120 1770 1120 1800 {lab=master}
N 1120 1800 1120 1830 {lab=master}
N 1120 1800 1180 1800 {lab=master}
N 1180 1800 1240 1800 {lab=master}
N 1180 1640 1180 1800 {lab=master}
N 1000 1640 1180 1640 {lab=master}
N 1000 1640 1000 2100 {lab=master}
N 1000 2100 1120 2100 {lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 1260 1740 0 0 {name=ML10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1220 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1710 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1280 1740 2 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1860 0 0 {name=ML9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1260 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1860 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 1280 1890 2 0 {name=l93 lab=vss}
N 1240 1740 1240 1800 {lab=master}
N 1240 1800 1240 1860 {lab=master}
N 1280 1770 1280 1800 {lab=masterb}
N 1280 1800 1280 1830 {lab=masterb}
N 1280 1800 1320 1800 {lab=masterb}
N 1320 1800 1440 1800 {lab=masterb}
N 1320 1800 1320 2100 {lab=masterb}
N 1320 2100 1260 2100 {lab=masterb}

C {sky130_fd_pr/pfet_01v8.sym} 1240 2040 0 1 {name=ML12 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback} 1280 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2010 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 2040 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2160 0 1 {name=ML11 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback} 1280 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2160 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1220 2190 0 0 {name=l97 lab=vss}
N 1260 2040 1260 2100 {lab=masterb}
N 1260 2100 1260 2160 {lab=masterb}
N 1220 2070 1220 2100 {lab=masterf}
N 1220 2100 1220 2130 {lab=masterf}
N 1220 2100 1180 2100 {lab=masterf}

C {sky130_fd_pr/pfet_01v8.sym} 1140 2040 0 1 {name=ML14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML13} 1040 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 2040 2 0 {name=l98 lab=ref}
C {lab_pin.sym} 1120 2040 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2160 0 1 {name=ML13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {feedback pass gate, minimum} 1060 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 2160 2 0 {name=l100 lab=refb}
C {lab_pin.sym} 1120 2160 0 0 {name=l101 lab=vss}
N 1180 1980 1180 2100 {lab=masterf}
N 1180 2100 1180 2220 {lab=masterf}
N 1180 1980 1120 1980 {lab=masterf}
N 1120 1980 1120 2010 {lab=masterf}
N 1180 2220 1120 2220 {lab=masterf}
N 1120 2220 1120 2190 {lab=masterf}
N 1120 2070 1120 2100 {lab=master}
N 1120 2100 1120 2130 {lab=master}

C {sky130_fd_pr/pfet_01v8.sym} 1500 1740 0 0 {name=ML16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum pass gate} 1460 1555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1740 0 0 {name=l102 lab=ref}
C {lab_pin.sym} 1520 1740 2 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1860 0 0 {name=ML15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave pass gate} 1460 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1860 0 0 {name=l104 lab=refb}
C {lab_pin.sym} 1520 1860 2 0 {name=l105 lab=vss}
N 1440 1680 1440 1800 {lab=masterb}
N 1440 1800 1440 1920 {lab=masterb}
N 1440 1680 1520 1680 {lab=masterb}
N 1520 1680 1520 1710 {lab=masterb}
N 1440 1920 1520 1920 {lab=masterb}
N 1520 1920 1520 1890 {lab=masterb}
N 1520 1770 1520 1800 {lab=slave}
N 1520 1800 1520 1830 {lab=slave}
N 1520 1800 1580 1800 {lab=slave}
N 1580 1800 1640 1800 {lab=slave}
N 1580 1640 1580 1800 {lab=slave}
N 1400 1640 1580 1640 {lab=slave}
N 1400 1640 1400 2100 {lab=slave}
N 1400 2100 1520 2100 {lab=slave}

C {sky130_fd_pr/pfet_01v8.sym} 1660 1740 0 0 {name=ML18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1620 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1710 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1680 1740 2 0 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1860 0 0 {name=ML17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1660 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1860 2 0 {name=l108 lab=vss}
C {lab_pin.sym} 1680 1890 2 0 {name=l109 lab=vss}
N 1640 1740 1640 1800 {lab=slave}
N 1640 1800 1640 1860 {lab=slave}
N 1680 1770 1680 1800 {lab=slaveb}
N 1680 1800 1680 1830 {lab=slaveb}
N 1680 1800 1720 1800 {lab=slaveb}
N 1720 1800 1800 1800 {lab=slaveb}
N 1720 1800 1720 2100 {lab=slaveb}
N 1720 2100 1660 2100 {lab=slaveb}

C {sky130_fd_pr/pfet_01v8.sym} 1640 2040 0 1 {name=ML20 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak feedback} 1680 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2010 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 2040 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2160 0 1 {name=ML19 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak feedback} 1680 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2160 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1620 2190 0 0 {name=l113 lab=vss}
N 1660 2040 1660 2100 {lab=slaveb}
N 1660 2100 1660 2160 {lab=slaveb}
N 1620 2070 1620 2100 {lab=slavef}
N 1620 2100 1620 2130 {lab=slavef}
N 1620 2100 1580 2100 {lab=slavef}

C {sky130_fd_pr/pfet_01v8.sym} 1540 2040 0 1 {name=ML22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as ML21} 1440 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 2040 2 0 {name=l114 lab=refb}
C {lab_pin.sym} 1520 2040 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2160 0 1 {name=ML21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {feedback pass gate, minimum} 1460 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 2160 2 0 {name=l116 lab=ref}
C {lab_pin.sym} 1520 2160 0 0 {name=l117 lab=vss}
N 1580 1980 1580 2100 {lab=slavef}
N 1580 2100 1580 2220 {lab=slavef}
N 1580 1980 1520 1980 {lab=slavef}
N 1520 1980 1520 2010 {lab=slavef}
N 1580 2220 1520 2220 {lab=slavef}
N 1520 2220 1520 2190 {lab=slavef}
N 1520 2070 1520 2100 {lab=slave}
N 1520 2100 1520 2130 {lab=slave}

C {sky130_fd_pr/pfet_01v8.sym} 1820 1740 0 0 {name=ML24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS width} 1860 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1710 2 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1840 1740 2 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1860 0 0 {name=ML23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slip is high when up or dn was high at the falling edge of ref} 1760 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1860 2 0 {name=l120 lab=vss}
C {lab_pin.sym} 1840 1890 2 0 {name=l121 lab=vss}
N 1800 1740 1800 1800 {lab=slaveb}
N 1800 1800 1800 1860 {lab=slaveb}
N 1840 1770 1840 1800 {lab=slip}
N 1840 1800 1840 1830 {lab=slip}
N 1840 1800 2000 1800 {lab=slip}
