v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf.sch  Second-order passive loop filter
------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
T {Filter} -600 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R1 W=1.41 L=107.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=vss}
T {25.0 kohm at tt, same width as the R1 copies in bias, retune by L} -160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l4 lab=zero}
C {lab_pin.sym} 200 130 0 0 {name=l5 lab=vss}
T {8.24 pF, about 2.0 fF per square um} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C2 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 600 130 0 0 {name=l7 lab=vss}
T {0.631 pF, C1/C2 = 13 for 60 degrees} 640 140 0 0 0.2 0.2 {}
