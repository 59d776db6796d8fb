v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_buf.sch  Two-stage CML output buffer
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {AC coupling, the tank common mode moves with corner} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CAN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {AC coupling} 560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RGP W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
T {gate bias, high-pass near 40 MHz} 1060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 980 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RGN W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
T {gate bias} 1560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l8 lab=gn}
C {lab_pin.sym} 1500 30 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RBT W=0.69 L=150 model=res_high_po spiceprefix=X mult=1}
T {vb = 0.6 vdd} 2060 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vb}
C {lab_pin.sym} 1980 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RBB W=0.69 L=225 model=res_high_po spiceprefix=X mult=1}
T {10 uA in the divider} 2560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -30 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 2500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {holds vb against the gate kickback} 60 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MB0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {receiving diode, 50 uA, wide for a low tail saturation voltage} 560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 480 400 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 520 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
T {first stage tail} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 980 400 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1020 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=86 model=nfet_01v8 spiceprefix=X}
T {second stage tail} 1560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 1480 400 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1520 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M1P L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switches fully at the least tank swing} 2060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l31 lab=an}
C {lab_pin.sym} 1980 400 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 2020 430 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 2020 400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M1N L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {first pair} 2560 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 370 0 0 {name=l35 lab=ap}
C {lab_pin.sym} 2480 400 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 2520 430 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 2520 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R1P W=4 L=10 model=res_high_po spiceprefix=X mult=1}
T {first load, pole above 6 GHz} 60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=ap}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R1N W=4 L=10 model=res_high_po spiceprefix=X mult=1}
T {first load} 560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 770 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 500 830 0 0 {name=l43 lab=an}
C {lab_pin.sym} 480 800 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=M2P L=0.15 W=28 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {second pair, LVT for tail headroom at slow} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l46 lab=ap}
C {lab_pin.sym} 1020 830 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 1020 800 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M2N L=0.15 W=28 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {second pair} 1560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 770 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1480 800 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1520 830 0 0 {name=l51 lab=t2}
C {lab_pin.sym} 1520 800 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=R2P W=20 L=12 model=res_high_po spiceprefix=X mult=1}
T {output load, W 20 for the 2.3 mA it carries} 2060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2000 830 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1980 800 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 800 0 0 {name=R2N W=20 L=12 model=res_high_po spiceprefix=X mult=1}
T {output load} 2560 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 770 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2500 830 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 2480 800 0 0 {name=l58 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw_ap m=1 value=5f}
T {first to second stage} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l59 lab=ap}
C {lab_pin.sym} 0 1230 0 0 {name=l60 lab=vss}
C {capa.sym} 500 1200 0 0 {name=cw_an m=1 value=5f}
T {first to second stage} 560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1170 0 0 {name=l61 lab=an}
C {lab_pin.sym} 500 1230 0 0 {name=l62 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=cw_outp m=1 value=20f}
T {route to the converter pin} 1060 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1170 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1000 1230 0 0 {name=l64 lab=vss}
C {capa.sym} 1500 1200 0 0 {name=cw_outn m=1 value=20f}
T {route to the converter pin} 1560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1500 1230 0 0 {name=l66 lab=vss}
