v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
refmux.sch  Glitch-free reference multiplexer
------------------------------------------------------------} -1700 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1700 200 0 0 {name=p1 lab=ref_a}
C {ipin.sym} -1700 240 0 0 {name=p2 lab=ref_b}
C {ipin.sym} -1700 560 0 0 {name=p3 lab=sel}
C {ipin.sym} -1700 860 0 0 {name=p4 lab=ref_lost}
C {ipin.sym} -1700 280 0 0 {name=p8 lab=rst}
C {opin.sym} 5840 760 0 0 {name=p5 lab=ref}
C {iopin.sym} -1700 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1700 -60 0 1 {name=p7 lab=vss}

T {pick = sel XOR ref_lost} -1460 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 500 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1380 500 0 1 {name=l2 lab=vdd}
T {minimum, P twice N} -1460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 620 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 620 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1380 650 0 1 {name=l4 lab=vss}
T {minimum, P twice N} -1460 670 0 0 0.2 0.2 {}
N -1700 560 -1420 560 {lab=sel}
N -1420 500 -1420 560 {lab=sel}
N -1420 560 -1420 620 {lab=sel}
N -1380 530 -1380 560 {lab=sel_b}
N -1380 560 -1380 590 {lab=sel_b}
N -1380 560 -980 560 {lab=sel_b}

C {sky130_fd_pr/pfet_01v8.sym} -1400 800 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 770 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1380 800 0 1 {name=l6 lab=vdd}
T {minimum, P twice N} -1360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 920 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 920 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -1380 950 0 1 {name=l8 lab=vss}
T {minimum, P twice N} -1460 970 0 0 0.2 0.2 {}
N -1700 860 -1420 860 {lab=ref_lost}
N -1420 800 -1420 860 {lab=ref_lost}
N -1420 860 -1420 920 {lab=ref_lost}
N -1380 830 -1380 860 {lab=lost_b}
N -1380 860 -1380 890 {lab=lost_b}
N -1380 860 -1100 860 {lab=lost_b}
N -1460 860 -1460 710 {lab=ref_lost}
N -1460 710 -1060 710 {lab=ref_lost}

C {sky130_fd_pr/pfet_01v8.sym} -1000 500 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 500 0 1 {name=l9 lab=vdd}
T {minimum transmission gate} -1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 620 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 620 0 1 {name=l10 lab=vss}
T {minimum transmission gate} -900 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 800 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 800 0 1 {name=l11 lab=vdd}
T {minimum transmission gate} -900 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 920 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 920 0 1 {name=l12 lab=vss}
T {minimum transmission gate} -1060 970 0 0 0.2 0.2 {}
N -980 530 -980 560 {lab=sel_b}
N -980 560 -980 590 {lab=sel_b}
N -980 830 -980 860 {lab=sel}
N -980 860 -980 890 {lab=sel}
C {lab_pin.sym} -980 860 0 0 {name=l13 lab=sel}
N -1100 500 -1100 920 {lab=lost_b}
N -1100 500 -1020 500 {lab=lost_b}
N -1100 920 -1020 920 {lab=lost_b}
N -1060 620 -1060 800 {lab=ref_lost}
N -1060 620 -1020 620 {lab=ref_lost}
N -1060 800 -1020 800 {lab=ref_lost}
N -980 470 -920 470 {lab=pick_i}
N -920 470 -920 560 {lab=pick_i}
N -920 560 -920 950 {lab=pick_i}
N -980 650 -920 650 {lab=pick_i}
N -980 770 -920 770 {lab=pick_i}
N -980 950 -920 950 {lab=pick_i}
N -920 560 -780 560 {lab=pick_i}

C {sky130_fd_pr/pfet_01v8.sym} -760 500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 470 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -740 500 0 1 {name=l15 lab=vdd}
T {minimum, P twice N} -820 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 620 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 620 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -740 650 0 1 {name=l17 lab=vss}
T {minimum, P twice N} -820 670 0 0 0.2 0.2 {}
N -780 500 -780 560 {lab=pick_i}
N -780 560 -780 620 {lab=pick_i}
N -740 530 -740 560 {lab=pick_b}
N -740 560 -740 590 {lab=pick_b}
N -740 560 -680 560 {lab=pick_b}
N -680 560 -620 560 {lab=pick_b}
N -680 -440 -680 560 {lab=pick_b}
N -680 560 -680 960 {lab=pick_b}

C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -580 500 0 1 {name=l19 lab=vdd}
T {minimum, P twice N} -620 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 620 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 620 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -580 650 0 1 {name=l21 lab=vss}
T {minimum, P twice N} -620 710 0 0 0.2 0.2 {}
N -620 500 -620 560 {lab=pick_b}
N -620 560 -620 620 {lab=pick_b}
N -580 530 -580 560 {lab=pick}
N -580 560 -580 590 {lab=pick}
N -580 560 -520 560 {lab=pick}
N -520 -400 -520 560 {lab=pick}
N -520 560 -520 1000 {lab=pick}

T {pick and pick_b to both sides} -500 -600 0 0 0.3 0.3 {}
N -520 -400 2900 -400 {lab=pick}
N -680 -440 -60 -440 {lab=pick_b}
N -520 1000 -60 1000 {lab=pick}
N -680 960 2900 960 {lab=pick_b}

T {side A: set, clear and synchroniser of ref_a} -100 -860 0 0 0.4 0.4 {}
T {reset sets side A when A is picked} -100 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M319 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=vdd}
T {minimum, P twice N} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=M320 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l25 lab=vdd}
T {minimum, P twice N} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M317 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l26 lab=vss}
T {series N doubled} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 210 0 0 {name=M318 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vss}
T {series N doubled} 60 250 0 0 0.2 0.2 {}
N -100 60 -20 60 {lab=rst}
C {lab_pin.sym} -100 60 0 0 {name=l29 lab=rst}
N -20 0 -20 60 {lab=rst}
N -20 60 -20 120 {lab=rst}
N -60 -440 -60 210 {lab=pick_b}
N -60 210 -20 210 {lab=pick_b}
N 100 0 100 -60 {lab=pick_b}
N 100 -60 -60 -60 {lab=pick_b}
N 20 30 20 60 {lab=set_a_b}
N 20 60 20 90 {lab=set_a_b}
N 20 60 140 60 {lab=set_a_b}
N 140 30 140 60 {lab=set_a_b}
N 20 150 20 180 {lab=set_a_nx}
N 140 60 200 60 {lab=set_a_b}
N 200 60 260 60 {lab=set_a_b}
N 200 60 200 440 {lab=set_a_b}

C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=M322 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l31 lab=vdd}
T {minimum, P twice N} 240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 120 0 0 {name=M321 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 300 150 0 1 {name=l33 lab=vss}
T {minimum, P twice N} 240 180 0 0 0.2 0.2 {}
N 260 0 260 60 {lab=set_a_b}
N 260 60 260 120 {lab=set_a_b}
N 300 30 300 60 {lab=set_a}
N 300 60 300 90 {lab=set_a}
N 300 60 340 60 {lab=set_a}
N 340 60 340 400 {lab=set_a}

T {ref_b timer runs while B is picked and A still enabled} 480 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M199 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l35 lab=vdd}
T {minimum, P twice N} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M200 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l37 lab=vdd}
T {minimum, P twice N} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M197 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l38 lab=vss}
T {series N doubled} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 210 0 0 {name=M198 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l40 lab=vss}
T {series N doubled} 660 250 0 0 0.2 0.2 {}
N 500 -400 500 60 {lab=pick}
N 500 60 580 60 {lab=pick}
N 580 0 580 60 {lab=pick}
N 580 60 580 120 {lab=pick}
N 540 -60 540 210 {lab=en_a}
C {lab_pin.sym} 540 -60 0 0 {name=l41 lab=en_a}
N 540 210 580 210 {lab=en_a}
N 700 0 700 -60 {lab=en_a}
N 700 -60 540 -60 {lab=en_a}
N 620 30 620 60 {lab=wait_b_b}
N 620 60 620 90 {lab=wait_b_b}
N 620 60 740 60 {lab=wait_b_b}
N 740 30 740 60 {lab=wait_b_b}
N 620 150 620 180 {lab=wtb_x}
N 740 60 780 60 {lab=wait_b_b}
N 780 60 780 300 {lab=wait_b_b}
N 780 300 1820 300 {lab=wait_b_b}

T {starvation timer on ref_b, clears side A at four edges} 820 -620 0 0 0.3 0.3 {}
C {dff.sym} 1000 100 0 0 {name=xtb0}
T {bit 0, toggles on ref_b} 900 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 20 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1000 180 0 1 {name=l43 lab=vss}
N 840 60 920 60 {lab=ref_b}
C {lab_pin.sym} 840 60 0 0 {name=l44 lab=ref_b}
C {noconn.sym} 1080 60 0 1 {name=l45}
N 860 300 860 140 {lab=wait_b_b}
N 860 140 920 140 {lab=wait_b_b}
N 1080 140 1140 140 {lab=tb0_nq}
N 1140 140 1140 240 {lab=tb0_nq}
N 1140 240 890 240 {lab=tb0_nq}
N 890 240 890 100 {lab=tb0_nq}
N 890 100 920 100 {lab=tb0_nq}
N 1140 140 1260 140 {lab=tb0_nq}
N 1260 140 1260 60 {lab=tb0_nq}
N 1260 60 1400 60 {lab=tb0_nq}

C {dff.sym} 1480 100 0 0 {name=xtb1}
T {bit 1, toggles as bit 0 falls} 1380 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 20 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1480 180 0 1 {name=l47 lab=vss}
C {noconn.sym} 1560 60 0 1 {name=l48}
N 1340 300 1340 140 {lab=wait_b_b}
N 1340 140 1400 140 {lab=wait_b_b}
N 1560 140 1620 140 {lab=tb1_nq}
N 1620 140 1620 240 {lab=tb1_nq}
N 1620 240 1370 240 {lab=tb1_nq}
N 1370 240 1370 100 {lab=tb1_nq}
N 1370 100 1400 100 {lab=tb1_nq}
N 1620 140 1740 140 {lab=tb1_nq}
N 1740 140 1740 60 {lab=tb1_nq}
N 1740 60 1880 60 {lab=tb1_nq}

C {dff.sym} 1960 100 0 0 {name=xtb2}
T {bit 2, its q clears side A} 1860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 20 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1960 180 0 1 {name=l50 lab=vss}
N 1820 300 1820 140 {lab=wait_b_b}
N 1820 140 1880 140 {lab=wait_b_b}
N 2040 140 2100 140 {lab=tb2_nq}
N 2100 140 2100 240 {lab=tb2_nq}
N 2100 240 1850 240 {lab=tb2_nq}
N 1850 240 1850 100 {lab=tb2_nq}
N 1850 100 1880 100 {lab=tb2_nq}
N 2040 60 2340 60 {lab=tb2_q}

T {clear side A from the timer, or in reset when B is picked} 2200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M274 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=vdd}
T {series P at three times N} 2360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 90 0 0 {name=M297 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l53 lab=vdd}
T {series P at three times N} 2160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 90 0 0 {name=M298 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 90 0 1 {name=l54 lab=vdd}
T {series P at three times N} 2520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 210 0 0 {name=M299 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l55 lab=vss}
T {series N doubled} 2160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M300 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 300 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2420 330 0 1 {name=l57 lab=vss}
T {series N doubled} 2160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 210 0 0 {name=M273 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 210 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2540 240 0 1 {name=l59 lab=vss}
T {minimum, kill_a from the timer or rst} 2520 380 0 0 0.2 0.2 {}
N 2380 0 2340 0 {lab=tb2_q}
N 2340 0 2340 360 {lab=tb2_q}
N 2340 360 2500 360 {lab=tb2_q}
N 2500 360 2500 210 {lab=tb2_q}
N 2260 150 2380 150 {lab=rst}
C {lab_pin.sym} 2260 150 0 0 {name=l60 lab=rst}
N 2380 90 2380 150 {lab=rst}
N 2380 150 2380 210 {lab=rst}
N 2300 -400 2300 300 {lab=pick}
N 2300 300 2380 300 {lab=pick}
N 2500 90 2500 -60 {lab=pick}
N 2500 -60 2300 -60 {lab=pick}
N 2420 30 2420 60 {lab=kill_a_px}
N 2420 60 2540 60 {lab=kill_a_px}
N 2420 120 2420 150 {lab=kill_a_b}
N 2420 150 2540 150 {lab=kill_a_b}
N 2540 120 2540 150 {lab=kill_a_b}
N 2420 150 2420 180 {lab=kill_a_b}
N 2540 150 2540 180 {lab=kill_a_b}
N 2420 240 2420 270 {lab=kill_a_nx}
N 2540 150 2600 150 {lab=kill_a_b}
N 2600 150 2600 60 {lab=kill_a_b}
N 2600 60 2660 60 {lab=kill_a_b}
N 2600 150 2600 520 {lab=kill_a_b}
N 2600 520 3940 520 {lab=kill_a_b}

C {sky130_fd_pr/pfet_01v8.sym} 2680 0 0 0 {name=M276 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2700 0 0 1 {name=l62 lab=vdd}
T {minimum, P twice N} 2640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 120 0 0 {name=M275 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 120 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2700 150 0 1 {name=l64 lab=vss}
T {minimum, P twice N} 2640 180 0 0 0.2 0.2 {}
N 2660 0 2660 60 {lab=kill_a_b}
N 2660 60 2660 120 {lab=kill_a_b}
N 2700 30 2700 60 {lab=kill_a}
N 2700 60 2700 90 {lab=kill_a}
N 2700 60 2740 60 {lab=kill_a}
N 2740 60 2740 480 {lab=kill_a}
N 2740 480 3960 480 {lab=kill_a}

T {A requests when picked and B disabled} 2820 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 0 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2980 0 0 1 {name=l66 lab=vdd}
T {series P at three times N} 2920 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 90 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 90 0 1 {name=l67 lab=vdd}
T {series P at three times N} 3000 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 210 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 210 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2980 240 0 1 {name=l69 lab=vss}
T {minimum, P twice N} 2900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 210 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 210 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 3100 240 0 1 {name=l71 lab=vss}
T {minimum, P twice N} 3040 300 0 0 0.2 0.2 {}
N 2940 0 2900 0 {lab=pick}
N 2900 -400 2900 270 {lab=pick}
N 2900 270 3060 270 {lab=pick}
N 3060 270 3060 210 {lab=pick}
N 2820 150 2940 150 {lab=en_b}
C {lab_pin.sym} 2820 150 0 0 {name=l72 lab=en_b}
N 2940 90 2940 150 {lab=en_b}
N 2940 150 2940 210 {lab=en_b}
N 2980 30 2980 60 {lab=ra_x}
N 2980 120 2980 150 {lab=want_a}
N 2980 150 2980 180 {lab=want_a}
N 2980 150 3100 150 {lab=want_a}
N 3100 150 3100 180 {lab=want_a}
N 3100 150 3140 150 {lab=want_a}
N 3140 150 3140 330 {lab=want_a}
N 3140 330 3360 330 {lab=want_a}
N 3360 330 3360 80 {lab=want_a}
N 3360 80 3460 80 {lab=want_a}

T {synchroniser on the rising and enable on the falling edge of ref_a} 3200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l74 lab=vdd}
T {minimum, local clock phase} 3200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 120 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 120 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3260 150 0 1 {name=l76 lab=vss}
T {minimum, local clock phase} 3200 180 0 0 0.2 0.2 {}
N 3180 60 3220 60 {lab=ref_a}
C {lab_pin.sym} 3180 60 0 0 {name=l77 lab=ref_a}
N 3220 0 3220 60 {lab=ref_a}
N 3220 60 3220 120 {lab=ref_a}
N 3260 30 3260 60 {lab=sa_ckb}
N 3260 60 3260 90 {lab=sa_ckb}
N 3260 60 3300 60 {lab=sa_ckb}
N 3300 60 3300 40 {lab=sa_ckb}
N 3300 40 3460 40 {lab=sa_ckb}

C {dffsr.sym} 3560 100 0 0 {name=xsa}
C {lab_pin.sym} 3560 -20 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 3560 240 0 1 {name=l79 lab=vss}
N 3400 20 3460 20 {lab=ref_a}
C {lab_pin.sym} 3400 20 0 0 {name=l80 lab=ref_a}
N 3440 400 3440 120 {lab=set_a}
N 3440 120 3460 120 {lab=set_a}
N 3420 440 3420 140 {lab=set_a_b}
N 3420 140 3460 140 {lab=set_a_b}
N 3400 480 3400 180 {lab=kill_a}
N 3400 180 3460 180 {lab=kill_a}
N 3380 520 3380 200 {lab=kill_a_b}
N 3380 200 3460 200 {lab=kill_a_b}
N 3660 20 3700 20 {lab=sa_q}
N 3700 20 3700 330 {lab=sa_q}
N 3700 330 3920 330 {lab=sa_q}
N 3920 330 3920 80 {lab=sa_q}
N 3920 80 4020 80 {lab=sa_q}

C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3820 0 0 1 {name=l82 lab=vdd}
T {minimum, local clock phase} 3760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 120 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 120 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3820 150 0 1 {name=l84 lab=vss}
T {minimum, local clock phase} 3760 180 0 0 0.2 0.2 {}
N 3740 60 3780 60 {lab=ref_a}
C {lab_pin.sym} 3740 60 0 0 {name=l85 lab=ref_a}
N 3780 0 3780 60 {lab=ref_a}
N 3780 60 3780 120 {lab=ref_a}
N 3820 30 3820 60 {lab=ea_ckb}
N 3820 60 3820 90 {lab=ea_ckb}
N 3820 60 3860 60 {lab=ea_ckb}
N 3860 60 3860 20 {lab=ea_ckb}
N 3860 20 4020 20 {lab=ea_ckb}

C {dffsr.sym} 4120 100 0 0 {name=xea}
T {clock phases swapped} 4040 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4120 -20 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 4120 240 0 1 {name=l87 lab=vss}
N 3960 40 4020 40 {lab=ref_a}
C {lab_pin.sym} 3960 40 0 0 {name=l88 lab=ref_a}
N 4000 400 4000 120 {lab=set_a}
N 4000 120 4020 120 {lab=set_a}
N 3980 440 3980 140 {lab=set_a_b}
N 3980 140 4020 140 {lab=set_a_b}
N 3960 480 3960 180 {lab=kill_a}
N 3960 180 4020 180 {lab=kill_a}
N 3940 520 3940 200 {lab=kill_a_b}
N 3940 200 4020 200 {lab=kill_a_b}
N 340 400 4000 400 {lab=set_a}
N 200 440 3980 440 {lab=set_a_b}

C {sky130_fd_pr/pfet_01v8.sym} 4360 0 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4380 0 0 1 {name=l90 lab=vdd}
T {minimum, P twice N} 4320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 120 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 120 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4380 150 0 1 {name=l92 lab=vss}
T {minimum, P twice N} 4320 180 0 0 0.2 0.2 {}
N 4220 20 4280 20 {lab=ea_q}
N 4280 20 4280 60 {lab=ea_q}
N 4280 60 4340 60 {lab=ea_q}
N 4340 0 4340 60 {lab=ea_q}
N 4340 60 4340 120 {lab=ea_q}
N 4380 30 4380 60 {lab=en_a_n}
N 4380 60 4380 90 {lab=en_a_n}
N 4380 60 4460 60 {lab=en_a_n}

C {sky130_fd_pr/pfet_01v8.sym} 4480 0 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4500 0 0 1 {name=l94 lab=vdd}
T {minimum, P twice N} 4440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 120 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 120 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4500 150 0 1 {name=l96 lab=vss}
T {minimum, P twice N} 4440 220 0 0 0.2 0.2 {}
N 4460 0 4460 60 {lab=en_a_n}
N 4460 60 4460 120 {lab=en_a_n}
N 4500 30 4500 60 {lab=en_a}
N 4500 60 4500 90 {lab=en_a}
N 4500 60 4540 60 {lab=en_a}
N 4540 60 4540 -60 {lab=en_a}
N 4540 -60 4660 -60 {lab=en_a}
C {lab_pin.sym} 4540 -60 0 0 {name=l97 lab=en_a}

T {ref_a gated by its enable} 4620 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 0 0 0 {name=M279 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 4740 0 0 1 {name=l99 lab=vdd}
T {minimum, P twice N} 4680 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 0 0 0 {name=M280 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4860 0 0 1 {name=l101 lab=vdd}
T {minimum, P twice N} 4820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 120 0 0 {name=M277 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 120 0 1 {name=l102 lab=vss}
T {series N doubled} 4780 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 210 0 0 {name=M278 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 210 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 4740 240 0 1 {name=l104 lab=vss}
T {series N doubled} 4780 250 0 0 0.2 0.2 {}
N 4620 60 4700 60 {lab=ref_a}
C {lab_pin.sym} 4620 60 0 0 {name=l105 lab=ref_a}
N 4700 0 4700 60 {lab=ref_a}
N 4700 60 4700 120 {lab=ref_a}
N 4660 -60 4660 210 {lab=en_a}
N 4660 210 4700 210 {lab=en_a}
N 4820 0 4820 -60 {lab=en_a}
N 4820 -60 4660 -60 {lab=en_a}
N 4740 30 4740 60 {lab=gate_a}
N 4740 60 4740 90 {lab=gate_a}
N 4740 60 4860 60 {lab=gate_a}
N 4860 30 4860 60 {lab=gate_a}
N 4740 150 4740 180 {lab=ga_x}
N 4860 60 4900 60 {lab=gate_a}
N 4900 60 4900 760 {lab=gate_a}
N 4900 760 5180 760 {lab=gate_a}

T {side B: set, clear and synchroniser of ref_b} -100 1040 0 0 0.4 0.4 {}
T {reset sets side B when B is picked} -100 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M325 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l107 lab=vdd}
T {minimum, P twice N} -40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1400 0 0 {name=M326 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1370 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 140 1400 0 1 {name=l109 lab=vdd}
T {minimum, P twice N} 160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=M323 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l110 lab=vss}
T {series N doubled} 60 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1610 0 0 {name=M324 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1640 0 1 {name=l112 lab=vss}
T {series N doubled} 60 1650 0 0 0.2 0.2 {}
N -100 1460 -20 1460 {lab=rst}
C {lab_pin.sym} -100 1460 0 0 {name=l113 lab=rst}
N -20 1400 -20 1460 {lab=rst}
N -20 1460 -20 1520 {lab=rst}
N -60 1000 -60 1610 {lab=pick}
N -60 1610 -20 1610 {lab=pick}
N 100 1400 100 1340 {lab=pick}
N 100 1340 -60 1340 {lab=pick}
N 20 1430 20 1460 {lab=set_b_b}
N 20 1460 20 1490 {lab=set_b_b}
N 20 1460 140 1460 {lab=set_b_b}
N 140 1430 140 1460 {lab=set_b_b}
N 20 1550 20 1580 {lab=set_b_nx}
N 140 1460 200 1460 {lab=set_b_b}
N 200 1460 260 1460 {lab=set_b_b}
N 200 1460 200 1840 {lab=set_b_b}

C {sky130_fd_pr/pfet_01v8.sym} 280 1400 0 0 {name=M328 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 300 1400 0 1 {name=l115 lab=vdd}
T {minimum, P twice N} 240 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1520 0 0 {name=M327 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1520 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 300 1550 0 1 {name=l117 lab=vss}
T {minimum, P twice N} 240 1580 0 0 0.2 0.2 {}
N 260 1400 260 1460 {lab=set_b_b}
N 260 1460 260 1520 {lab=set_b_b}
N 300 1430 300 1460 {lab=set_b}
N 300 1460 300 1490 {lab=set_b}
N 300 1460 340 1460 {lab=set_b}
N 340 1460 340 1800 {lab=set_b}

T {ref_a timer runs while A is picked and B still enabled} 480 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M119 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 620 1400 0 1 {name=l119 lab=vdd}
T {minimum, P twice N} 560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M120 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 740 1400 0 1 {name=l121 lab=vdd}
T {minimum, P twice N} 760 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=M117 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1520 0 1 {name=l122 lab=vss}
T {series N doubled} 660 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1610 0 0 {name=M118 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1610 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 620 1640 0 1 {name=l124 lab=vss}
T {series N doubled} 660 1650 0 0 0.2 0.2 {}
N 500 960 500 1460 {lab=pick_b}
N 500 1460 580 1460 {lab=pick_b}
N 580 1400 580 1460 {lab=pick_b}
N 580 1460 580 1520 {lab=pick_b}
N 540 1340 540 1610 {lab=en_b}
C {lab_pin.sym} 540 1340 0 0 {name=l125 lab=en_b}
N 540 1610 580 1610 {lab=en_b}
N 700 1400 700 1340 {lab=en_b}
N 700 1340 540 1340 {lab=en_b}
N 620 1430 620 1460 {lab=wait_a_b}
N 620 1460 620 1490 {lab=wait_a_b}
N 620 1460 740 1460 {lab=wait_a_b}
N 740 1430 740 1460 {lab=wait_a_b}
N 620 1550 620 1580 {lab=wta_x}
N 740 1460 780 1460 {lab=wait_a_b}
N 780 1460 780 1700 {lab=wait_a_b}
N 780 1700 1820 1700 {lab=wait_a_b}

T {starvation timer on ref_a, clears side B at four edges} 820 1120 0 0 0.3 0.3 {}
C {dff.sym} 1000 1500 0 0 {name=xta0}
T {bit 0, toggles on ref_a} 900 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1420 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1000 1580 0 1 {name=l127 lab=vss}
N 840 1460 920 1460 {lab=ref_a}
C {lab_pin.sym} 840 1460 0 0 {name=l128 lab=ref_a}
C {noconn.sym} 1080 1460 0 1 {name=l129}
N 860 1700 860 1540 {lab=wait_a_b}
N 860 1540 920 1540 {lab=wait_a_b}
N 1080 1540 1140 1540 {lab=ta0_nq}
N 1140 1540 1140 1640 {lab=ta0_nq}
N 1140 1640 890 1640 {lab=ta0_nq}
N 890 1640 890 1500 {lab=ta0_nq}
N 890 1500 920 1500 {lab=ta0_nq}
N 1140 1540 1260 1540 {lab=ta0_nq}
N 1260 1540 1260 1460 {lab=ta0_nq}
N 1260 1460 1400 1460 {lab=ta0_nq}

C {dff.sym} 1480 1500 0 0 {name=xta1}
T {bit 1, toggles as bit 0 falls} 1380 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1420 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1480 1580 0 1 {name=l131 lab=vss}
C {noconn.sym} 1560 1460 0 1 {name=l132}
N 1340 1700 1340 1540 {lab=wait_a_b}
N 1340 1540 1400 1540 {lab=wait_a_b}
N 1560 1540 1620 1540 {lab=ta1_nq}
N 1620 1540 1620 1640 {lab=ta1_nq}
N 1620 1640 1370 1640 {lab=ta1_nq}
N 1370 1640 1370 1500 {lab=ta1_nq}
N 1370 1500 1400 1500 {lab=ta1_nq}
N 1620 1540 1740 1540 {lab=ta1_nq}
N 1740 1540 1740 1460 {lab=ta1_nq}
N 1740 1460 1880 1460 {lab=ta1_nq}

C {dff.sym} 1960 1500 0 0 {name=xta2}
T {bit 2, its q clears side B} 1860 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1420 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1960 1580 0 1 {name=l134 lab=vss}
N 1820 1700 1820 1540 {lab=wait_a_b}
N 1820 1540 1880 1540 {lab=wait_a_b}
N 2040 1540 2100 1540 {lab=ta2_nq}
N 2100 1540 2100 1640 {lab=ta2_nq}
N 2100 1640 1850 1640 {lab=ta2_nq}
N 1850 1640 1850 1500 {lab=ta2_nq}
N 1850 1500 1880 1500 {lab=ta2_nq}
N 2040 1460 2340 1460 {lab=ta2_q}

T {clear side B from the timer, or in reset when A is picked} 2200 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M194 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2420 1400 0 1 {name=l136 lab=vdd}
T {series P at three times N} 2360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1490 0 0 {name=M293 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1490 0 1 {name=l137 lab=vdd}
T {series P at three times N} 2160 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1490 0 0 {name=M294 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1490 0 1 {name=l138 lab=vdd}
T {series P at three times N} 2560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1610 0 0 {name=M295 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1610 0 1 {name=l139 lab=vss}
T {series N doubled} 2160 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=M296 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1700 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2420 1730 0 1 {name=l141 lab=vss}
T {series N doubled} 2160 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1610 0 0 {name=M193 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1610 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2540 1640 0 1 {name=l143 lab=vss}
T {minimum, kill_b from the timer or rst} 2520 1780 0 0 0.2 0.2 {}
N 2380 1400 2340 1400 {lab=ta2_q}
N 2340 1400 2340 1760 {lab=ta2_q}
N 2340 1760 2500 1760 {lab=ta2_q}
N 2500 1760 2500 1610 {lab=ta2_q}
N 2260 1550 2380 1550 {lab=rst}
C {lab_pin.sym} 2260 1550 0 0 {name=l144 lab=rst}
N 2380 1490 2380 1550 {lab=rst}
N 2380 1550 2380 1610 {lab=rst}
N 2300 960 2300 1700 {lab=pick_b}
N 2300 1700 2380 1700 {lab=pick_b}
N 2500 1490 2500 1340 {lab=pick_b}
N 2500 1340 2300 1340 {lab=pick_b}
N 2420 1430 2420 1460 {lab=kill_b_px}
N 2420 1460 2540 1460 {lab=kill_b_px}
N 2420 1520 2420 1550 {lab=kill_b_b}
N 2420 1550 2540 1550 {lab=kill_b_b}
N 2540 1520 2540 1550 {lab=kill_b_b}
N 2420 1550 2420 1580 {lab=kill_b_b}
N 2540 1550 2540 1580 {lab=kill_b_b}
N 2420 1640 2420 1670 {lab=kill_b_nx}
N 2540 1550 2600 1550 {lab=kill_b_b}
N 2600 1550 2600 1460 {lab=kill_b_b}
N 2600 1460 2660 1460 {lab=kill_b_b}
N 2600 1550 2600 1920 {lab=kill_b_b}
N 2600 1920 3940 1920 {lab=kill_b_b}

C {sky130_fd_pr/pfet_01v8.sym} 2680 1400 0 0 {name=M196 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2700 1400 0 1 {name=l146 lab=vdd}
T {minimum, P twice N} 2640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1520 0 0 {name=M195 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 1520 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2700 1550 0 1 {name=l148 lab=vss}
T {minimum, P twice N} 2640 1580 0 0 0.2 0.2 {}
N 2660 1400 2660 1460 {lab=kill_b_b}
N 2660 1460 2660 1520 {lab=kill_b_b}
N 2700 1430 2700 1460 {lab=kill_b}
N 2700 1460 2700 1490 {lab=kill_b}
N 2700 1460 2740 1460 {lab=kill_b}
N 2740 1460 2740 1880 {lab=kill_b}
N 2740 1880 3960 1880 {lab=kill_b}

T {B requests when picked and A disabled} 2820 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1400 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1370 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2980 1400 0 1 {name=l150 lab=vdd}
T {series P at three times N} 2920 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1490 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1490 0 1 {name=l151 lab=vdd}
T {series P at three times N} 3000 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1610 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1610 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2980 1640 0 1 {name=l153 lab=vss}
T {minimum, P twice N} 2900 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1610 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1610 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3100 1640 0 1 {name=l155 lab=vss}
T {minimum, P twice N} 3040 1700 0 0 0.2 0.2 {}
N 2940 1400 2900 1400 {lab=pick_b}
N 2900 960 2900 1670 {lab=pick_b}
N 2900 1670 3060 1670 {lab=pick_b}
N 3060 1670 3060 1610 {lab=pick_b}
N 2820 1550 2940 1550 {lab=en_a}
C {lab_pin.sym} 2820 1550 0 0 {name=l156 lab=en_a}
N 2940 1490 2940 1550 {lab=en_a}
N 2940 1550 2940 1610 {lab=en_a}
N 2980 1430 2980 1460 {lab=rb_x}
N 2980 1520 2980 1550 {lab=want_b}
N 2980 1550 2980 1580 {lab=want_b}
N 2980 1550 3100 1550 {lab=want_b}
N 3100 1550 3100 1580 {lab=want_b}
N 3100 1550 3140 1550 {lab=want_b}
N 3140 1550 3140 1730 {lab=want_b}
N 3140 1730 3360 1730 {lab=want_b}
N 3360 1730 3360 1480 {lab=want_b}
N 3360 1480 3460 1480 {lab=want_b}

T {synchroniser on the rising and enable on the falling edge of ref_b} 3200 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1400 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3260 1400 0 1 {name=l158 lab=vdd}
T {minimum, local clock phase} 3200 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1520 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1520 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3260 1550 0 1 {name=l160 lab=vss}
T {minimum, local clock phase} 3200 1580 0 0 0.2 0.2 {}
N 3180 1460 3220 1460 {lab=ref_b}
C {lab_pin.sym} 3180 1460 0 0 {name=l161 lab=ref_b}
N 3220 1400 3220 1460 {lab=ref_b}
N 3220 1460 3220 1520 {lab=ref_b}
N 3260 1430 3260 1460 {lab=sb_ckb}
N 3260 1460 3260 1490 {lab=sb_ckb}
N 3260 1460 3300 1460 {lab=sb_ckb}
N 3300 1460 3300 1440 {lab=sb_ckb}
N 3300 1440 3460 1440 {lab=sb_ckb}

C {dffsr.sym} 3560 1500 0 0 {name=xsb}
C {lab_pin.sym} 3560 1380 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3560 1640 0 1 {name=l163 lab=vss}
N 3400 1420 3460 1420 {lab=ref_b}
C {lab_pin.sym} 3400 1420 0 0 {name=l164 lab=ref_b}
N 3440 1800 3440 1520 {lab=set_b}
N 3440 1520 3460 1520 {lab=set_b}
N 3420 1840 3420 1540 {lab=set_b_b}
N 3420 1540 3460 1540 {lab=set_b_b}
N 3400 1880 3400 1580 {lab=kill_b}
N 3400 1580 3460 1580 {lab=kill_b}
N 3380 1920 3380 1600 {lab=kill_b_b}
N 3380 1600 3460 1600 {lab=kill_b_b}
N 3660 1420 3700 1420 {lab=sb_q}
N 3700 1420 3700 1730 {lab=sb_q}
N 3700 1730 3920 1730 {lab=sb_q}
N 3920 1730 3920 1480 {lab=sb_q}
N 3920 1480 4020 1480 {lab=sb_q}

C {sky130_fd_pr/pfet_01v8.sym} 3800 1400 0 0 {name=M92 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1370 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3820 1400 0 1 {name=l166 lab=vdd}
T {minimum, local clock phase} 3760 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1520 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1520 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3820 1550 0 1 {name=l168 lab=vss}
T {minimum, local clock phase} 3760 1580 0 0 0.2 0.2 {}
N 3740 1460 3780 1460 {lab=ref_b}
C {lab_pin.sym} 3740 1460 0 0 {name=l169 lab=ref_b}
N 3780 1400 3780 1460 {lab=ref_b}
N 3780 1460 3780 1520 {lab=ref_b}
N 3820 1430 3820 1460 {lab=eb_ckb}
N 3820 1460 3820 1490 {lab=eb_ckb}
N 3820 1460 3860 1460 {lab=eb_ckb}
N 3860 1460 3860 1420 {lab=eb_ckb}
N 3860 1420 4020 1420 {lab=eb_ckb}

C {dffsr.sym} 4120 1500 0 0 {name=xeb}
T {clock phases swapped} 4040 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 4120 1380 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 4120 1640 0 1 {name=l171 lab=vss}
N 3960 1440 4020 1440 {lab=ref_b}
C {lab_pin.sym} 3960 1440 0 0 {name=l172 lab=ref_b}
N 4000 1800 4000 1520 {lab=set_b}
N 4000 1520 4020 1520 {lab=set_b}
N 3980 1840 3980 1540 {lab=set_b_b}
N 3980 1540 4020 1540 {lab=set_b_b}
N 3960 1880 3960 1580 {lab=kill_b}
N 3960 1580 4020 1580 {lab=kill_b}
N 3940 1920 3940 1600 {lab=kill_b_b}
N 3940 1600 4020 1600 {lab=kill_b_b}
N 340 1800 4000 1800 {lab=set_b}
N 200 1840 3980 1840 {lab=set_b_b}

C {sky130_fd_pr/pfet_01v8.sym} 4360 1400 0 0 {name=M114 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1370 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 4380 1400 0 1 {name=l174 lab=vdd}
T {minimum, P twice N} 4320 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 1520 0 0 {name=M113 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1520 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4380 1550 0 1 {name=l176 lab=vss}
T {minimum, P twice N} 4320 1580 0 0 0.2 0.2 {}
N 4220 1420 4280 1420 {lab=eb_q}
N 4280 1420 4280 1460 {lab=eb_q}
N 4280 1460 4340 1460 {lab=eb_q}
N 4340 1400 4340 1460 {lab=eb_q}
N 4340 1460 4340 1520 {lab=eb_q}
N 4380 1430 4380 1460 {lab=en_b_n}
N 4380 1460 4380 1490 {lab=en_b_n}
N 4380 1460 4460 1460 {lab=en_b_n}

C {sky130_fd_pr/pfet_01v8.sym} 4480 1400 0 0 {name=M116 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 1370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 4500 1400 0 1 {name=l178 lab=vdd}
T {minimum, P twice N} 4440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 1520 0 0 {name=M115 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 1520 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 4500 1550 0 1 {name=l180 lab=vss}
T {minimum, P twice N} 4440 1620 0 0 0.2 0.2 {}
N 4460 1400 4460 1460 {lab=en_b_n}
N 4460 1460 4460 1520 {lab=en_b_n}
N 4500 1430 4500 1460 {lab=en_b}
N 4500 1460 4500 1490 {lab=en_b}
N 4500 1460 4540 1460 {lab=en_b}
N 4540 1460 4540 1340 {lab=en_b}
N 4540 1340 4660 1340 {lab=en_b}
C {lab_pin.sym} 4540 1340 0 0 {name=l181 lab=en_b}

T {ref_b gated by its enable} 4620 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 1400 0 0 {name=M283 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 1370 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 4740 1400 0 1 {name=l183 lab=vdd}
T {minimum, P twice N} 4680 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1400 0 0 {name=M284 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 1370 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 4860 1400 0 1 {name=l185 lab=vdd}
T {minimum, P twice N} 4880 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 1520 0 0 {name=M281 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 1520 0 1 {name=l186 lab=vss}
T {series N doubled} 4780 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 1610 0 0 {name=M282 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 1610 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4740 1640 0 1 {name=l188 lab=vss}
T {series N doubled} 4780 1650 0 0 0.2 0.2 {}
N 4620 1460 4700 1460 {lab=ref_b}
C {lab_pin.sym} 4620 1460 0 0 {name=l189 lab=ref_b}
N 4700 1400 4700 1460 {lab=ref_b}
N 4700 1460 4700 1520 {lab=ref_b}
N 4660 1340 4660 1610 {lab=en_b}
N 4660 1610 4700 1610 {lab=en_b}
N 4820 1400 4820 1340 {lab=en_b}
N 4820 1340 4660 1340 {lab=en_b}
N 4740 1430 4740 1460 {lab=gate_b}
N 4740 1460 4740 1490 {lab=gate_b}
N 4740 1460 4860 1460 {lab=gate_b}
N 4860 1430 4860 1460 {lab=gate_b}
N 4740 1550 4740 1580 {lab=gb_x}
N 4860 1460 4940 1460 {lab=gate_b}
N 4940 1460 4940 1000 {lab=gate_b}
N 4940 1000 5140 1000 {lab=gate_b}

T {NAND-NAND OR of the gated inputs, then the output drivers} 5100 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 700 0 0 {name=M287 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 670 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 5220 700 0 1 {name=l191 lab=vdd}
T {minimum, P twice N} 5160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5320 700 0 0 {name=M288 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5340 670 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 5340 700 0 1 {name=l193 lab=vdd}
T {minimum, P twice N} 5300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 820 0 0 {name=M285 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 820 0 1 {name=l194 lab=vss}
T {series N doubled} 5260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 910 0 0 {name=M286 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 910 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 5220 940 0 1 {name=l196 lab=vss}
T {series N doubled} 5260 950 0 0 0.2 0.2 {}
N 5180 700 5180 760 {lab=gate_a}
N 5180 760 5180 820 {lab=gate_a}
N 5140 640 5140 1000 {lab=gate_b}
N 5140 910 5180 910 {lab=gate_b}
N 5300 700 5300 640 {lab=gate_b}
N 5300 640 5140 640 {lab=gate_b}
N 5220 730 5220 760 {lab=mux}
N 5220 760 5220 790 {lab=mux}
N 5220 760 5340 760 {lab=mux}
N 5340 730 5340 760 {lab=mux}
N 5220 850 5220 880 {lab=go_x}
N 5340 760 5460 760 {lab=mux}

C {sky130_fd_pr/pfet_01v8.sym} 5480 700 0 0 {name=M290 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5500 670 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 5500 700 0 1 {name=l198 lab=vdd}
T {drives the next block and its wire} 5440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5480 820 0 0 {name=M289 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5500 820 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 5500 850 0 1 {name=l200 lab=vss}
T {drives the next block and its wire} 5440 900 0 0 0.2 0.2 {}
N 5460 700 5460 760 {lab=mux}
N 5460 760 5460 820 {lab=mux}
N 5500 730 5500 760 {lab=mux_b}
N 5500 760 5500 790 {lab=mux_b}
N 5500 760 5600 760 {lab=mux_b}

C {sky130_fd_pr/pfet_01v8.sym} 5620 700 0 0 {name=M292 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5640 670 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 5640 700 0 1 {name=l202 lab=vdd}
T {drives the next block and its wire} 5600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5620 820 0 0 {name=M291 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5640 820 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 5640 850 0 1 {name=l204 lab=vss}
T {drives the next block and its wire} 5600 940 0 0 0.2 0.2 {}
N 5600 700 5600 760 {lab=mux_b}
N 5600 760 5600 820 {lab=mux_b}
N 5640 730 5640 760 {lab=ref}
N 5640 760 5640 790 {lab=ref}
N 5640 760 5760 760 {lab=ref}
N 5760 760 5840 760 {lab=ref}
C {capa.sym} 5760 790 0 0 {name=cw_ref m=1 value=10f}
C {lab_pin.sym} 5760 820 0 1 {name=l205 lab=vss}
T {ref to the PFD and static_div2} 5700 860 0 0 0.2 0.2 {}
