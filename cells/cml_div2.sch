v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_div2.sch  CML master-slave divide-by-2
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ckp}
T {AC coupling, 200 fF, the tank common mode moves with corner} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=ckn}
T {AC coupling} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vck}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=ckp}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=vss}
T {20k gate bias, high-pass near 40 MHz} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l8 lab=vck}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vss}
T {gate bias} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=vck}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=vss}
T {clock bias at 0.66 vdd keeps the tail saturated at crossover} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 lab=vck}
C {lab_pin.sym} 2000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=vss}
T {divider draws 32 uA} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {50 uA diode, wide for a low tail saturation voltage} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MMT L=0.5 W=8 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=tail_m}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {tail x16, 0.75 mA a latch} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MMC1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=st_m}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=tail_m}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {clock switch, steers fully at the least tank swing} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MMC2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=sh_m}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=tail_m}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {clock switch} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MMD1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=mn}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=st_m}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vss}
T {track pair, wide for gm at 0.4 mA} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MMD2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=mp}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=st_m}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vss}
T {track pair} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MMH1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=mn}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=mp}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=sh_m}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {hold pair, estimated gm R near 2} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MMH2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=mp}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=sh_m}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
T {hold pair} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RM1 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=vss}
T {load 700 ohm, 0.5 V swing a side} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 600 0 0 {name=RM2 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l53 lab=mn}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=vss}
T {load} 1240 540 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=cw_mp m=1 value=3f}
C {lab_pin.sym} 1600 570 0 0 {name=l55 lab=mp}
C {lab_pin.sym} 1600 630 0 0 {name=l56 lab=vss}
T {latch output route} 1640 540 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=cw_mn m=1 value=3f}
C {lab_pin.sym} 2000 570 0 0 {name=l57 lab=mn}
C {lab_pin.sym} 2000 630 0 0 {name=l58 lab=vss}
T {latch output route} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MST L=0.5 W=8 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=tail_s}
C {lab_pin.sym} -20 900 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=vss}
T {tail x16, 0.75 mA a latch} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSC1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l63 lab=st_s}
C {lab_pin.sym} 380 900 0 0 {name=l64 lab=ckn}
C {lab_pin.sym} 420 930 0 0 {name=l65 lab=tail_s}
C {lab_pin.sym} 420 900 0 0 {name=l66 lab=vss}
T {clock switch, steers fully at the least tank swing} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSC2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l67 lab=sh_s}
C {lab_pin.sym} 780 900 0 0 {name=l68 lab=ckp}
C {lab_pin.sym} 820 930 0 0 {name=l69 lab=tail_s}
C {lab_pin.sym} 820 900 0 0 {name=l70 lab=vss}
T {clock switch} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSD1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1180 900 0 0 {name=l72 lab=mp}
C {lab_pin.sym} 1220 930 0 0 {name=l73 lab=st_s}
C {lab_pin.sym} 1220 900 0 0 {name=l74 lab=vss}
T {track pair, wide for gm at 0.4 mA} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSD2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1580 900 0 0 {name=l76 lab=mn}
C {lab_pin.sym} 1620 930 0 0 {name=l77 lab=st_s}
C {lab_pin.sym} 1620 900 0 0 {name=l78 lab=vss}
T {track pair} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MSH1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1980 900 0 0 {name=l80 lab=outp}
C {lab_pin.sym} 2020 930 0 0 {name=l81 lab=sh_s}
C {lab_pin.sym} 2020 900 0 0 {name=l82 lab=vss}
T {hold pair, estimated gm R near 2} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSH2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l83 lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=outn}
C {lab_pin.sym} 20 1230 0 0 {name=l85 lab=sh_s}
C {lab_pin.sym} 20 1200 0 0 {name=l86 lab=vss}
T {hold pair} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1200 0 0 {name=RS1 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 400 1230 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 380 1200 0 0 {name=l89 lab=vss}
T {load 700 ohm, 0.5 V swing a side} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=RS2 L=1.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 800 1230 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 780 1200 0 0 {name=l92 lab=vss}
T {load} 840 1140 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=cw_outp m=1 value=5f}
C {lab_pin.sym} 1200 1170 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 1200 1230 0 0 {name=l94 lab=vss}
T {latch output route} 1240 1140 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=cw_outn m=1 value=5f}
C {lab_pin.sym} 1600 1170 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1600 1230 0 0 {name=l96 lab=vss}
T {latch output route} 1640 1140 0 0 0.2 0.2 {}
