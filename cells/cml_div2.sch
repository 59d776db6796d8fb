v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_div2.sch  CML master-slave divide-by-2
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 480 0 0 {name=p2 lab=inn}
C {opin.sym} 1840 80 0 0 {name=p3 lab=outp}
C {opin.sym} 1720 110 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 600 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -80 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 760 0 1 {name=p7 lab=vss}
N -400 -80 460 -80 {lab=vdd}
N 460 -80 600 -80 {lab=vdd}
N 600 -80 1160 -80 {lab=vdd}
N 1160 -80 1300 -80 {lab=vdd}

T {clock coupling and bias} -300 60 0 0 0.3 0.3 {}
N -400 160 -270 160 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 160 3 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF, about 13 % loss into the clock gates} -320 100 0 0 0.2 0.2 {}
N -210 160 -80 160 {lab=ckp}
N -80 160 -80 230 {lab=ckp}
N -80 160 100 160 {lab=ckp}
C {lab_pin.sym} 100 160 0 1 {name=l1 lab=ckp}
N 100 160 100 300 {lab=ckp}
N 100 300 540 300 {lab=ckp}
N 540 300 1400 300 {lab=ckp}

C {sky130_fd_pr/res_high_po_0p35.sym} -80 260 2 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 260 0 1 {name=l2 lab=vss}
T {20k, high-pass near 40 MHz} -40 220 0 0 0.2 0.2 {}
N -80 290 -80 320 {lab=vck}
N -80 320 -80 350 {lab=vck}
N -160 320 -80 320 {lab=vck}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 380 0 0 {name=R2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 380 0 0 {name=l3 lab=vss}
T {as R1} -40 370 0 0 0.2 0.2 {}
N -80 410 -80 480 {lab=ckn}

C {sky130_fd_pr/res_high_po_0p35.sym} -160 260 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -160 230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -180 260 0 0 {name=l5 lab=vss}
T {vck at 0.66 vdd keeps the tail saturated at crossover} -400 200 0 0 0.2 0.2 {}
N -160 290 -160 320 {lab=vck}
C {lab_pin.sym} -160 320 0 0 {name=l6 lab=vck}
N -160 320 -160 350 {lab=vck}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 380 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -180 380 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -160 410 0 0 {name=l8 lab=vss}
T {divider draws 32 uA} -400 420 0 0 0.2 0.2 {}

N -400 480 -270 480 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 480 3 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {as C1} -260 500 0 0 0.2 0.2 {}
N -210 480 -80 480 {lab=ckn}
N -80 480 120 480 {lab=ckn}
C {lab_pin.sym} 120 480 0 1 {name=l9 lab=ckn}
N 120 480 120 320 {lab=ckn}
N 120 320 700 320 {lab=ckn}
N 700 320 1240 320 {lab=ckn}

T {master latch} 440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 0 0 0 {name=RM2 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=vss}
T {as RM1} 380 -60 0 0 0.2 0.2 {}
N 460 -80 460 -30 {lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RM1 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {700 ohm, 0.5 V swing a side} 620 -60 0 0 0.2 0.2 {}
N 600 -80 600 -30 {lab=vdd}

N 460 30 460 80 {lab=mn}
C {lab_pin.sym} 460 80 0 0 {name=l12 lab=mn}
N 460 80 460 170 {lab=mn}
N 460 80 520 80 {lab=mn}
N 520 80 760 80 {lab=mn}
N 760 80 760 170 {lab=mn}
N 760 80 840 80 {lab=mn}
N 840 80 840 200 {lab=mn}
N 840 200 860 200 {lab=mn}
N 840 80 1100 80 {lab=mn}
N 1100 80 1100 200 {lab=mn}
N 1100 200 1120 200 {lab=mn}
C {capa.sym} 520 110 0 0 {name=cw_mn m=1 value=3f}
C {lab_pin.sym} 520 140 0 0 {name=l13 lab=vss}
T {route estimate} 490 150 0 0 0.15 0.15 {}

N 600 30 600 110 {lab=mp}
C {lab_pin.sym} 600 110 0 0 {name=l14 lab=mp}
N 600 110 600 170 {lab=mp}
N 600 110 650 110 {lab=mp}
N 650 110 700 110 {lab=mp}
N 700 110 900 110 {lab=mp}
N 900 110 900 170 {lab=mp}
N 700 110 700 200 {lab=mp}
N 700 200 720 200 {lab=mp}
N 900 110 1080 110 {lab=mp}
N 1080 110 1080 150 {lab=mp}
N 1080 150 1240 150 {lab=mp}
N 1240 150 1240 200 {lab=mp}
N 1240 200 1260 200 {lab=mp}
C {capa.sym} 650 140 0 0 {name=cw_mp m=1 value=3f}
C {lab_pin.sym} 650 170 0 0 {name=l15 lab=vss}
T {route estimate} 620 180 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MMD1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 200 0 1 {name=l16 lab=vss}
T {track pair, wide for gm at 0.4 mA} 340 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 200 0 0 {name=l17 lab=outn}
N 400 200 420 200 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=MMD2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 200 0 1 {name=l18 lab=vss}
T {as MMD1} 610 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 200 0 0 {name=l19 lab=outp}
N 540 200 560 200 {lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MMH1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 1 {name=l20 lab=vss}
T {hold pair, estimated gm R near 2} 720 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MMH2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 200 0 1 {name=l21 lab=vss}
T {as MMH1} 910 220 0 0 0.15 0.15 {}

N 460 230 460 260 {lab=st_m}
N 460 260 600 260 {lab=st_m}
C {lab_pin.sym} 460 260 0 0 {name=l22 lab=st_m}
N 600 230 600 260 {lab=st_m}
N 600 260 600 330 {lab=st_m}
N 760 230 760 260 {lab=sh_m}
N 760 260 900 260 {lab=sh_m}
C {lab_pin.sym} 900 260 0 1 {name=l23 lab=sh_m}
N 900 230 900 260 {lab=sh_m}
N 760 260 760 330 {lab=sh_m}

C {sky130_fd_pr/nfet_01v8.sym} 580 360 0 0 {name=MMC1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 360 0 1 {name=l24 lab=vss}
T {clock pair, steers fully at the least tank swing} 400 440 0 0 0.15 0.15 {}
N 540 300 540 360 {lab=ckp}
N 540 360 560 360 {lab=ckp}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MMC2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 360 0 1 {name=l25 lab=vss}
T {as MMC1} 780 380 0 0 0.15 0.15 {}
N 700 320 700 360 {lab=ckn}
N 700 360 720 360 {lab=ckn}

N 600 390 600 420 {lab=tail_m}
N 600 420 680 420 {lab=tail_m}
N 680 420 760 420 {lab=tail_m}
N 760 390 760 420 {lab=tail_m}
N 680 420 680 490 {lab=tail_m}
C {lab_pin.sym} 680 420 0 1 {name=l26 lab=tail_m}
C {sky130_fd_pr/nfet_01v8.sym} 660 520 0 0 {name=MMT L=0.5 W=8 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 520 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 680 550 0 1 {name=l28 lab=vss}
T {16 x M1, 0.75 mA a latch} 700 490 0 0 0.15 0.15 {}
N 620 520 640 520 {lab=ibias}
N 620 520 620 600 {lab=ibias}

T {slave latch} 1140 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 0 0 0 {name=RS1 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 0 0 0 {name=l29 lab=vss}
T {as RM1} 1080 -60 0 0 0.2 0.2 {}
N 1160 -80 1160 -30 {lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=RS2 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=vss}
T {as RM1} 1320 -60 0 0 0.2 0.2 {}
N 1300 -80 1300 -30 {lab=vdd}

N 1160 30 1160 80 {lab=outp}
N 1160 80 1160 170 {lab=outp}
N 1160 80 1460 80 {lab=outp}
N 1460 80 1460 170 {lab=outp}
N 1460 80 1540 80 {lab=outp}
N 1540 80 1540 200 {lab=outp}
N 1540 200 1560 200 {lab=outp}
N 1540 80 1780 80 {lab=outp}
N 1780 80 1840 80 {lab=outp}
C {capa.sym} 1780 110 0 0 {name=cw_outp m=1 value=5f}
C {lab_pin.sym} 1780 140 0 0 {name=l31 lab=vss}
T {route to the next stage} 1800 120 0 0 0.15 0.15 {}

N 1300 30 1300 110 {lab=outn}
N 1300 110 1300 170 {lab=outn}
N 1300 110 1400 110 {lab=outn}
N 1400 110 1600 110 {lab=outn}
N 1600 110 1600 170 {lab=outn}
N 1400 110 1400 200 {lab=outn}
N 1400 200 1420 200 {lab=outn}
N 1600 110 1660 110 {lab=outn}
N 1660 110 1720 110 {lab=outn}
C {capa.sym} 1660 140 0 0 {name=cw_outn m=1 value=5f}
C {lab_pin.sym} 1660 170 0 0 {name=l32 lab=vss}
T {route to the next stage} 1620 190 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MSD2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 200 0 1 {name=l33 lab=vss}
T {as MMD1} 1050 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MSD1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 200 0 1 {name=l34 lab=vss}
T {as MMD1} 1310 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MSH2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 200 0 1 {name=l35 lab=vss}
T {as MMH1} 1470 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 0 {name=MSH1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 200 0 1 {name=l36 lab=vss}
T {as MMH1} 1610 220 0 0 0.15 0.15 {}

N 1160 230 1160 260 {lab=st_s}
N 1160 260 1300 260 {lab=st_s}
C {lab_pin.sym} 1160 260 0 0 {name=l37 lab=st_s}
N 1300 230 1300 260 {lab=st_s}
N 1300 260 1300 330 {lab=st_s}
N 1460 230 1460 260 {lab=sh_s}
N 1460 260 1600 260 {lab=sh_s}
C {lab_pin.sym} 1600 260 0 1 {name=l38 lab=sh_s}
N 1600 230 1600 260 {lab=sh_s}
N 1460 260 1460 330 {lab=sh_s}

C {sky130_fd_pr/nfet_01v8.sym} 1280 360 0 0 {name=MSC1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 360 0 1 {name=l39 lab=vss}
T {as MMC1} 1310 380 0 0 0.15 0.15 {}
N 1240 320 1240 360 {lab=ckn}
N 1240 360 1260 360 {lab=ckn}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MSC2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 360 0 1 {name=l40 lab=vss}
T {as MMC1} 1470 380 0 0 0.15 0.15 {}
N 1400 300 1400 360 {lab=ckp}
N 1400 360 1420 360 {lab=ckp}

N 1300 390 1300 420 {lab=tail_s}
N 1300 420 1380 420 {lab=tail_s}
N 1380 420 1460 420 {lab=tail_s}
N 1460 390 1460 420 {lab=tail_s}
N 1380 420 1380 490 {lab=tail_s}
C {lab_pin.sym} 1380 420 0 1 {name=l41 lab=tail_s}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MST L=0.5 W=8 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 520 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1380 550 0 1 {name=l43 lab=vss}
T {as MMT} 1400 490 0 0 0.15 0.15 {}
N 1320 520 1340 520 {lab=ibias}
N 1320 520 1320 600 {lab=ibias}

T {tail mirror} 200 560 0 0 0.3 0.3 {}
N -400 600 280 600 {lab=ibias}
N 280 600 340 600 {lab=ibias}
N 340 600 620 600 {lab=ibias}
N 620 600 1320 600 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 1 {name=M1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 680 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 280 710 0 0 {name=l45 lab=vss}
T {50 uA diode, wide for a low tail saturation voltage} 360 660 0 0 0.2 0.2 {}
N 280 600 280 650 {lab=ibias}
N 320 680 340 680 {lab=ibias}
N 340 600 340 680 {lab=ibias}
