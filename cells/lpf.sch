v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf.sch  Second-order passive loop filter
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vctrl}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=preset}
C {iopin.sym} 0 1100 0 1 {name=p2 lab=vss}

T {control input} 0 -100 0 0 0.3 0.3 {}
N 0 0 300 0 {lab=vctrl}
N 300 0 500 0 {lab=vctrl}

T {shunt C2} 240 -60 0 0 0.3 0.3 {}
N 300 0 300 100 {lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 130 0 0 {name=C2 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
T {0.30 pF, slows the step of a long pulse; larger costs
margin at slow. MB's drain adds the other 11 fF} 100 180 0 0 0.2 0.2 {}
N 300 160 300 220 {lab=vss}
C {lab_pin.sym} 300 220 0 0 {name=l1 lab=vss}

T {zero resistor R1} 460 -60 0 0 0.3 0.3 {}
N 500 0 500 70 {lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R1 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {3.82 kohm, one body of the unit that bias repeats for ib_cp, so Icp x R1 tracks} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l2 lab=vss}
N 500 130 500 200 {lab=zero}
N 500 200 500 270 {lab=zero}
C {lab_pin.sym} 500 200 0 0 {name=l7 lab=zero}
T {named because the benches set its initial voltage} 520 210 0 0 0.2 0.2 {}

T {preset bypass of R1} 1000 -260 0 0 0.3 0.3 {}
N 0 -200 1100 -200 {lab=preset}
N 1100 -200 1100 100 {lab=preset}
N 1040 100 1100 100 {lab=preset}
N 500 0 1000 0 {lab=vctrl}
N 1000 0 1000 70 {lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 1 {name=MB L=0.15 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.46 kohm at 0.9 V at tt, 1.3 kohm at slow, a third of
R1 at slow, so C1 settles with vctrl. Off in lock with
Vds near 0, so it adds junction leakage only} 1120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 100 0 0 {name=l8 lab=vss}
N 1000 130 1000 200 {lab=zero}
N 500 200 1000 200 {lab=zero}

T {integrating C1, 56 units} 600 1000 0 0 0.3 0.3 {}
T {99.1 pF at tt for C1 / C2 near 33 with the VCO load; 29.6 um is the generator's largest side} 600 1040 0 0 0.2 0.2 {}
N 500 270 600 270 {lab=zero}
N 600 270 700 270 {lab=zero}
N 700 270 800 270 {lab=zero}
N 800 270 900 270 {lab=zero}
N 900 270 1000 270 {lab=zero}
N 1000 270 1100 270 {lab=zero}
N 1100 270 1200 270 {lab=zero}
N 1200 270 1300 270 {lab=zero}
N 1300 270 1400 270 {lab=zero}
N 1400 270 1500 270 {lab=zero}
N 1500 270 1600 270 {lab=zero}
N 1600 270 1700 270 {lab=zero}
N 1700 270 1800 270 {lab=zero}
N 1800 270 1900 270 {lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
N 600 330 700 330 {lab=vss}
N 700 330 800 330 {lab=vss}
N 800 330 900 330 {lab=vss}
N 900 330 1000 330 {lab=vss}
N 1000 330 1100 330 {lab=vss}
N 1100 330 1200 330 {lab=vss}
N 1200 330 1300 330 {lab=vss}
N 1300 330 1400 330 {lab=vss}
N 1400 330 1500 330 {lab=vss}
N 1500 330 1600 330 {lab=vss}
N 1600 330 1700 330 {lab=vss}
N 1700 330 1800 330 {lab=vss}
N 1800 330 1900 330 {lab=vss}
N 1900 330 2000 330 {lab=vss}
C {lab_pin.sym} 2000 330 0 1 {name=l3 lab=vss}

N 500 270 500 470 {lab=zero}
N 500 470 600 470 {lab=zero}
N 600 470 700 470 {lab=zero}
N 700 470 800 470 {lab=zero}
N 800 470 900 470 {lab=zero}
N 900 470 1000 470 {lab=zero}
N 1000 470 1100 470 {lab=zero}
N 1100 470 1200 470 {lab=zero}
N 1200 470 1300 470 {lab=zero}
N 1300 470 1400 470 {lab=zero}
N 1400 470 1500 470 {lab=zero}
N 1500 470 1600 470 {lab=zero}
N 1600 470 1700 470 {lab=zero}
N 1700 470 1800 470 {lab=zero}
N 1800 470 1900 470 {lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=C1_26 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1_27 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=C1_28 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
N 600 530 700 530 {lab=vss}
N 700 530 800 530 {lab=vss}
N 800 530 900 530 {lab=vss}
N 900 530 1000 530 {lab=vss}
N 1000 530 1100 530 {lab=vss}
N 1100 530 1200 530 {lab=vss}
N 1200 530 1300 530 {lab=vss}
N 1300 530 1400 530 {lab=vss}
N 1400 530 1500 530 {lab=vss}
N 1500 530 1600 530 {lab=vss}
N 1600 530 1700 530 {lab=vss}
N 1700 530 1800 530 {lab=vss}
N 1800 530 1900 530 {lab=vss}
N 1900 530 2000 530 {lab=vss}
C {lab_pin.sym} 2000 530 0 1 {name=l4 lab=vss}

N 500 470 500 670 {lab=zero}
N 500 670 600 670 {lab=zero}
N 600 670 700 670 {lab=zero}
N 700 670 800 670 {lab=zero}
N 800 670 900 670 {lab=zero}
N 900 670 1000 670 {lab=zero}
N 1000 670 1100 670 {lab=zero}
N 1100 670 1200 670 {lab=zero}
N 1200 670 1300 670 {lab=zero}
N 1300 670 1400 670 {lab=zero}
N 1400 670 1500 670 {lab=zero}
N 1500 670 1600 670 {lab=zero}
N 1600 670 1700 670 {lab=zero}
N 1700 670 1800 670 {lab=zero}
N 1800 670 1900 670 {lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C1_29 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=C1_30 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C1_31 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C1_32 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C1_33 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=C1_34 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C1_35 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=C1_36 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=C1_37 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=C1_38 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C1_39 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=C1_40 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=C1_41 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=C1_42 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
N 600 730 700 730 {lab=vss}
N 700 730 800 730 {lab=vss}
N 800 730 900 730 {lab=vss}
N 900 730 1000 730 {lab=vss}
N 1000 730 1100 730 {lab=vss}
N 1100 730 1200 730 {lab=vss}
N 1200 730 1300 730 {lab=vss}
N 1300 730 1400 730 {lab=vss}
N 1400 730 1500 730 {lab=vss}
N 1500 730 1600 730 {lab=vss}
N 1600 730 1700 730 {lab=vss}
N 1700 730 1800 730 {lab=vss}
N 1800 730 1900 730 {lab=vss}
N 1900 730 2000 730 {lab=vss}
C {lab_pin.sym} 2000 730 0 1 {name=l5 lab=vss}

N 500 670 500 870 {lab=zero}
N 500 870 600 870 {lab=zero}
N 600 870 700 870 {lab=zero}
N 700 870 800 870 {lab=zero}
N 800 870 900 870 {lab=zero}
N 900 870 1000 870 {lab=zero}
N 1000 870 1100 870 {lab=zero}
N 1100 870 1200 870 {lab=zero}
N 1200 870 1300 870 {lab=zero}
N 1300 870 1400 870 {lab=zero}
N 1400 870 1500 870 {lab=zero}
N 1500 870 1600 870 {lab=zero}
N 1600 870 1700 870 {lab=zero}
N 1700 870 1800 870 {lab=zero}
N 1800 870 1900 870 {lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C1_43 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=C1_44 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C1_45 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C1_46 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C1_47 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=C1_48 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C1_49 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=C1_50 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=C1_51 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=C1_52 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=C1_53 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=C1_54 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=C1_55 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 900 0 0 {name=C1_56 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
N 600 930 700 930 {lab=vss}
N 700 930 800 930 {lab=vss}
N 800 930 900 930 {lab=vss}
N 900 930 1000 930 {lab=vss}
N 1000 930 1100 930 {lab=vss}
N 1100 930 1200 930 {lab=vss}
N 1200 930 1300 930 {lab=vss}
N 1300 930 1400 930 {lab=vss}
N 1400 930 1500 930 {lab=vss}
N 1500 930 1600 930 {lab=vss}
N 1600 930 1700 930 {lab=vss}
N 1700 930 1800 930 {lab=vss}
N 1800 930 1900 930 {lab=vss}
N 1900 930 2000 930 {lab=vss}
C {lab_pin.sym} 2000 930 0 1 {name=l6 lab=vss}
