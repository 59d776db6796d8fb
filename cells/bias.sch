v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  Constant-gm core, tail and pump references
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {opin.sym} 800 100 0 0 {name=p1 lab=ib_div1}
C {opin.sym} 1000 100 0 0 {name=p2 lab=ib_div2}
C {opin.sym} 1200 100 0 0 {name=p3 lab=ib_c2c}
C {opin.sym} 1400 100 0 0 {name=p5 lab=ib_pk}
C {opin.sym} 2960 60 0 0 {name=p6 lab=ib_tail}
C {opin.sym} 4540 40 0 0 {name=p7 lab=ib_cp}
C {opin.sym} 4740 40 0 0 {name=p8 lab=ib_clk}
C {iopin.sym} -300 -260 0 1 {name=p9 lab=vdd}
C {iopin.sym} -300 600 0 1 {name=p10 lab=vss}

T {supply rail} -300 -300 0 0 0.3 0.3 {}
N -300 -260 5100 -260 {lab=vdd}

T {core start-up} -300 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -60 0 0 {name=RSU W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
T {1.5 uA pull-up; a weak PMOS here let the core rest at 1 uA at ss and -40 C} -400 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -60 0 0 {name=l1 lab=vss}
N -200 -260 -200 -90 {lab=vdd}
N -200 -30 -200 60 {lab=su}
N -200 60 -200 170 {lab=su}
C {lab_pin.sym} -200 60 0 0 {name=l2 lab=su}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 200 0 1 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, clears su below the working nb at ss and -40 C} -400 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -200 230 0 0 {name=l4 lab=vss}
N -160 200 -160 140 {lab=nb}
N -160 140 200 140 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -60 60 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls pb down; a kick from pb into nb clamped the two and stalled the core} -120 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 60 2 0 {name=l5 lab=vss}
C {lab_pin.sym} -40 90 2 0 {name=l6 lab=vss}
N -200 60 -80 60 {lab=su}
N -40 30 -40 -20 {lab=pb}
N -40 -20 460 -20 {lab=pb}

T {constant-gm core} 200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 1 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core mirror, W/L 8/2 keeps the overdrive low} 120 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -100 0 0 {name=l7 lab=vdd}
N 200 -260 200 -130 {lab=vdd}
N 200 -70 200 140 {lab=nb}
N 200 140 200 170 {lab=nb}
N 200 140 240 140 {lab=nb}
N 240 140 240 200 {lab=nb}
C {lab_pin.sym} 240 140 2 0 {name=l8 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 1 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {core diode, L = 2 for matching} 120 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 200 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=vss}
N 240 200 460 200 {lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core diode} 520 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -100 2 0 {name=l11 lab=vdd}
N 500 -260 500 -130 {lab=vdd}
N 240 -100 460 -100 {lab=pb}
N 460 -100 460 -20 {lab=pb}
N 460 -20 500 -20 {lab=pb}
N 500 -70 500 -20 {lab=pb}
N 500 -20 500 170 {lab=pb}
C {lab_pin.sym} 460 -20 0 0 {name=l12 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {4 x MN1, K = 4} 520 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 200 2 0 {name=l13 lab=vss}
N 500 230 500 260 {lab=ns}
C {lab_pin.sym} 500 260 2 0 {name=l14 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 500 290 0 0 {name=RS W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
T {sets the core current, 10 uA at tt} 520 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 320 0 0 {name=l16 lab=vss}

T {constant-gm outputs, 5 x core unit, 50 uA each} 700 -440 0 0 0.3 0.3 {}
N 500 -20 680 -20 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MO_div1 L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit} 740 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -100 2 0 {name=l17 lab=vdd}
N 720 -260 720 -130 {lab=vdd}
N 680 -100 680 -20 {lab=pb}
N 720 -70 720 100 {lab=ib_div1}
N 720 100 800 100 {lab=ib_div1}
N 720 100 720 160 {lab=ib_div1}
C {capa.sym} 720 190 0 0 {name=cw_ib_div1 m=1 value=20f}
T {route to the receiving cell} 740 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 220 0 0 {name=l18 lab=vss}
N 680 -20 880 -20 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MO_div2 L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit} 940 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -100 2 0 {name=l19 lab=vdd}
N 920 -260 920 -130 {lab=vdd}
N 880 -100 880 -20 {lab=pb}
N 920 -70 920 100 {lab=ib_div2}
N 920 100 1000 100 {lab=ib_div2}
N 920 100 920 160 {lab=ib_div2}
C {capa.sym} 920 190 0 0 {name=cw_ib_div2 m=1 value=20f}
T {route} 940 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 220 0 0 {name=l20 lab=vss}
N 880 -20 1080 -20 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MO_c2c L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit} 1140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -100 2 0 {name=l21 lab=vdd}
N 1120 -260 1120 -130 {lab=vdd}
N 1080 -100 1080 -20 {lab=pb}
N 1120 -70 1120 100 {lab=ib_c2c}
N 1120 100 1200 100 {lab=ib_c2c}
N 1120 100 1120 160 {lab=ib_c2c}
C {capa.sym} 1120 190 0 0 {name=cw_ib_c2c m=1 value=20f}
T {route} 1140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 220 0 0 {name=l22 lab=vss}
N 1080 -20 1280 -20 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MO_pk L=2 W=8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
T {5 x core unit} 1340 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 2 0 {name=l25 lab=vdd}
N 1320 -260 1320 -130 {lab=vdd}
N 1280 -100 1280 -20 {lab=pb}
N 1320 -70 1320 100 {lab=ib_pk}
N 1320 100 1400 100 {lab=ib_pk}
N 1320 100 1320 160 {lab=ib_pk}
C {capa.sym} 1320 190 0 0 {name=cw_ib_pk m=1 value=20f}
T {route} 1340 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 220 0 0 {name=l26 lab=vss}

T {tail leg, 0.347 vdd over RVR1 + RVR2} 1860 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -60 0 0 {name=RA W=0.69 L=1596 model=res_high_po spiceprefix=X mult=1}
T {divider top} 1720 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -60 0 0 {name=l27 lab=vss}
N 1900 -260 1900 -90 {lab=vdd}
N 1900 -30 1900 40 {lab=vref}
N 1900 40 1900 110 {lab=vref}
C {lab_pin.sym} 1900 40 0 0 {name=l28 lab=vref}
C {sky130_fd_pr/res_high_po.sym} 1900 140 0 0 {name=RB W=0.69 L=848 model=res_high_po spiceprefix=X mult=1}
T {divider bottom, vref = 0.347 vdd, 1.5 uA} 1700 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 140 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1900 170 0 0 {name=l30 lab=vss}
N 1280 -20 2160 -20 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -100 0 0 {name=MT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier tail, 2.5 uA} 2220 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -100 2 0 {name=l31 lab=vdd}
N 2200 -260 2200 -130 {lab=vdd}
N 2160 -100 2160 -20 {lab=pb}
N 2200 -70 2200 0 {lab=tail}
N 2140 0 2200 0 {lab=tail}
N 2200 0 2260 0 {lab=tail}
N 2140 0 2140 10 {lab=tail}
N 2260 0 2260 10 {lab=tail}
C {lab_pin.sym} 2200 0 0 0 {name=l32 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 40 0 0 {name=MI2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair} 1960 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 40 2 0 {name=l33 lab=vdd}
N 1900 40 2100 40 {lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 40 0 1 {name=MI1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair, regular PMOS runs out of headroom at ss and -40 C} 2200 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 40 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 130 0 1 {name=ML2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load} 2080 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2140 160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 130 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load} 2240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 130 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 2260 160 2 0 {name=l38 lab=vss}
N 2140 70 2140 85 {lab=og}
N 2140 85 2140 100 {lab=og}
N 2260 70 2260 85 {lab=oa}
N 2260 85 2260 100 {lab=oa}
N 2220 85 2260 85 {lab=oa}
N 2220 85 2220 130 {lab=oa}
N 2180 130 2220 130 {lab=oa}
C {lab_pin.sym} 2260 85 2 0 {name=l39 lab=oa}
N 2140 85 2060 85 {lab=og}
N 2060 85 2060 320 {lab=og}
N 2060 320 2400 320 {lab=og}
C {lab_pin.sym} 2060 320 0 0 {name=l40 lab=og}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -100 0 0 {name=MPP L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass device, 8 uA at a Vsd close to the output's} 2460 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 -100 2 0 {name=l41 lab=vdd}
N 2440 -260 2440 -130 {lab=vdd}
N 2400 320 2400 -100 {lab=og}
N 2440 -70 2440 40 {lab=vr}
N 2300 40 2440 40 {lab=vr}
N 2440 40 2440 110 {lab=vr}
C {lab_pin.sym} 2440 40 2 0 {name=l42 lab=vr}
C {sky130_fd_pr/res_high_po.sym} 2440 140 0 0 {name=RVR1 W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
T {38.6 kohm, vref over 77 kohm sets 8 uA at tt} 2470 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 140 0 0 {name=l43 lab=vss}
N 2440 170 2440 200 {lab=vmid}
N 2440 200 2440 230 {lab=vmid}
C {lab_pin.sym} 2440 200 2 0 {name=l44 lab=vmid}
C {sky130_fd_pr/res_high_po.sym} 2440 260 0 0 {name=RVR2 W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
T {second half of the tail leg resistor} 2470 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 260 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2440 290 2 0 {name=l46 lab=vss}
N 2400 320 2540 320 {lab=og}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 290 2 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {dominant pole of the tail leg} 2470 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 260 2 0 {name=l47 lab=vdd}
N 2540 320 2620 320 {lab=og}
N 2620 320 2620 -100 {lab=og}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -100 0 0 {name=MO_tail L=2 W=10 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 x pass device, 16 uA, the V/R share of ib_tail} 2660 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 -100 2 0 {name=l48 lab=vdd}
N 2660 -260 2660 -130 {lab=vdd}
N 2660 -70 2660 60 {lab=ib_tail}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -100 0 0 {name=MO_tailg L=2 W=7 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 x 7/2 on the core mirror, 35 uA of ib_tail. V/R alone fell 21 % at slow, where the tank needs about its tt current} 2700 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 -100 2 0 {name=l49 lab=vdd}
N 2860 -260 2860 -130 {lab=vdd}
N 2160 -20 2820 -20 {lab=pb}
N 2820 -100 2820 -20 {lab=pb}
N 2860 -70 2860 60 {lab=ib_tail}
N 2660 60 2760 60 {lab=ib_tail}
N 2760 60 2860 60 {lab=ib_tail}
N 2760 60 2760 100 {lab=ib_tail}
N 2860 60 2960 60 {lab=ib_tail}
C {capa.sym} 2760 130 0 0 {name=cw_ib_tail m=1 value=20f}
T {route to the receiving cell} 2780 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 160 0 0 {name=l50 lab=vss}

T {pump leg, bandgap current over five R1 units} 3200 -440 0 0 0.3 0.3 {}
N 2820 -20 3000 -20 {lab=pb}
N 3000 -20 3000 -220 {lab=pb}
N 3000 -220 3900 -220 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -100 0 0 {name=MGA L=4 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {branch A, 6.7 uA, L = 4 halves the mirror error of 10/2} 3040 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 -100 2 0 {name=l51 lab=vdd}
N 3300 -260 3300 -130 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -100 0 0 {name=MGB L=4 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {branch B, 6.7 uA, unit of MO_cp} 3520 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 -100 2 0 {name=l52 lab=vdd}
N 3500 -260 3500 -130 {lab=vdd}
N 3260 -170 3460 -170 {lab=bg}
N 3260 -170 3260 -100 {lab=bg}
N 3460 -170 3460 -100 {lab=bg}
N 3460 -170 4200 -170 {lab=bg}
N 3300 -70 3300 60 {lab=ea}
N 3300 60 3300 260 {lab=ea}
N 3300 260 3300 530 {lab=ea}
N 3200 60 3300 60 {lab=ea}
N 3200 60 3200 170 {lab=ea}
C {lab_pin.sym} 3200 60 0 0 {name=l53 lab=ea}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RCA W=1.41 L=906.4 model=res_high_po spiceprefix=X mult=1}
T {CTAT share, R1 width. 10 % above RCB so that ea > eb
while the pnps are off, leaving the working point as the only balance.} 2900 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 3200 230 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 3280 560 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 3180 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 560 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3300 590 0 0 {name=l57 lab=vss}
N 3500 -70 3500 0 {lab=eb}
N 3500 0 3500 110 {lab=eb}
N 3500 0 3600 0 {lab=eb}
N 3600 0 3600 170 {lab=eb}
N 3600 0 3800 0 {lab=eb}
C {lab_pin.sym} 3500 0 0 0 {name=l58 lab=eb}
C {sky130_fd_pr/res_high_po.sym} 3500 140 0 0 {name=RP1 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {PTAT share, dVBE / RP, RP = five lpf R1 units} 3380 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 140 0 0 {name=l59 lab=vss}
N 3500 170 3500 190 {lab=rp1}
C {lab_pin.sym} 3500 170 2 0 {name=l60 lab=rp1}
C {sky130_fd_pr/res_high_po.sym} 3500 220 0 0 {name=RP2 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 3400 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 220 0 0 {name=l61 lab=vss}
N 3500 250 3500 270 {lab=rp2}
C {lab_pin.sym} 3500 250 2 0 {name=l62 lab=rp2}
C {sky130_fd_pr/res_high_po.sym} 3500 300 0 0 {name=RP3 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 3400 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 300 0 0 {name=l63 lab=vss}
N 3500 330 3500 350 {lab=rp3}
C {lab_pin.sym} 3500 330 2 0 {name=l64 lab=rp3}
C {sky130_fd_pr/res_high_po.sym} 3500 380 0 0 {name=RP4 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 3400 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 380 0 0 {name=l65 lab=vss}
N 3500 410 3500 430 {lab=rp4}
C {lab_pin.sym} 3500 410 2 0 {name=l66 lab=rp4}
C {sky130_fd_pr/res_high_po.sym} 3500 460 0 0 {name=RP5 W=1.41 L=15.40 model=res_high_po spiceprefix=X mult=1}
T {R1 unit} 3400 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 460 0 0 {name=l67 lab=vss}
N 3500 490 3500 530 {lab=qe}
C {lab_pin.sym} 3500 490 2 0 {name=l68 lab=qe}
C {sky130_fd_pr/pnp_05v5.sym} 3480 560 0 0 {name=QB model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
T {8 x QA, dVBE = Vt ln 8} 3520 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 560 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 3500 590 2 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 200 0 0 {name=RCB W=1.41 L=824 model=res_high_po spiceprefix=X mult=1}
T {CTAT share, R1 width, set with RP for the flattest Icp x R1.
RCA, RCB and RP all at 0.75 of the 5.10 kohm build, so the ratios hold.} 3620 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 200 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3600 230 2 0 {name=l72 lab=vss}

T {pump leg amplifier} 3800 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -100 0 0 {name=MGT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {amplifier tail, 2.5 uA} 3960 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3940 -100 2 0 {name=l73 lab=vdd}
N 3940 -260 3940 -130 {lab=vdd}
N 3900 -220 3900 -100 {lab=pb}
N 3940 -70 3940 -50 {lab=gtail}
N 3840 -50 3940 -50 {lab=gtail}
N 3940 -50 4040 -50 {lab=gtail}
N 3840 -50 3840 -30 {lab=gtail}
N 4040 -50 4040 30 {lab=gtail}
C {lab_pin.sym} 3940 -50 2 0 {name=l74 lab=gtail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 0 0 0 {name=MGI1 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT, VBE plus a regular Vsg exceeds 1.71 V at -40 C.
20/8 because each mV of offset moves Icp by 0.8 %.} 3700 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 0 2 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 60 0 0 {name=MGI2 L=8 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair, 20/8} 4060 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 60 2 0 {name=l76 lab=vdd}
N 3300 60 4000 60 {lab=ea}
C {sky130_fd_pr/nfet_01v8.sym} 3860 160 0 1 {name=MGL1 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load, 8/8 so its mismatch stays under the pair's} 3700 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 3840 160 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 3840 190 0 0 {name=l78 lab=vss}
N 3840 30 3840 100 {lab=goa}
N 3840 100 3840 130 {lab=goa}
N 3840 100 3880 100 {lab=goa}
N 3880 100 3880 160 {lab=goa}
C {lab_pin.sym} 3840 100 0 0 {name=l79 lab=goa}
C {sky130_fd_pr/nfet_01v8.sym} 4020 160 0 0 {name=MGL2 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load, 8/8} 4060 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 160 2 0 {name=l80 lab=vss}
C {lab_pin.sym} 4040 190 2 0 {name=l81 lab=vss}
N 3880 160 4000 160 {lab=goa}
N 4040 90 4040 110 {lab=bg}
N 4040 110 4040 130 {lab=bg}
N 4040 110 4200 110 {lab=bg}
N 4200 110 4200 -170 {lab=bg}
C {lab_pin.sym} 4200 110 2 0 {name=l82 lab=bg}
N 4200 110 4300 110 {lab=bg}
N 4300 110 4300 120 {lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 150 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {dominant pole of the pump leg} 4320 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 4300 180 0 0 {name=l83 lab=vdd}

T {pump output} 4360 -440 0 0 0.3 0.3 {}
N 4200 -170 4400 -170 {lab=bg}
N 4400 -170 4400 -100 {lab=bg}
C {sky130_fd_pr/pfet_01v8.sym} 4420 -100 0 0 {name=MO_cp L=4 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
T {10 x MGB, 67 uA} 4460 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4440 -100 2 0 {name=l84 lab=vdd}
N 4440 -260 4440 -130 {lab=vdd}
N 4440 -70 4440 40 {lab=ib_cp}
N 4440 40 4540 40 {lab=ib_cp}
N 4440 40 4440 70 {lab=ib_cp}
C {capa.sym} 4440 100 0 0 {name=cw_ib_cp m=1 value=20f}
T {route to the receiving cell} 4460 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4440 130 0 0 {name=l85 lab=vss}

T {output buffer reference} 4580 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 -100 0 0 {name=MO_clk L=4 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 x MGB, 13.4 uA. Follows 1 / R like the buffer's loads, so its swing holds at the crossings} 4560 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 4640 -100 2 0 {name=l96 lab=vdd}
N 4640 -260 4640 -130 {lab=vdd}
N 4600 -170 4600 -100 {lab=bg}
N 4640 -70 4640 40 {lab=ib_clk}
N 4640 40 4740 40 {lab=ib_clk}
N 4640 40 4640 70 {lab=ib_clk}
C {capa.sym} 4640 100 0 0 {name=cw_ib_clk m=1 value=20f}
T {route to the buffer} 4660 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4640 130 0 0 {name=l97 lab=vss}

T {pump leg start-up} 4860 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5020 -100 0 0 {name=MGU1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, two L = 10 halves as in the core} 5060 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 5040 -100 2 0 {name=l86 lab=vdd}
C {lab_pin.sym} 5000 -100 0 0 {name=l87 lab=vss}
N 5040 -260 5040 -130 {lab=vdd}
N 5040 -70 5040 -50 {lab=gm1}
N 5040 -50 5040 -30 {lab=gm1}
C {lab_pin.sym} 5040 -50 2 0 {name=l88 lab=gm1}
C {sky130_fd_pr/pfet_01v8.sym} 5020 0 0 0 {name=MGU2 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second half of the pull-up} 5060 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5040 0 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 5000 0 0 0 {name=l90 lab=vss}
N 5040 30 5040 70 {lab=gsu}
N 5040 70 5040 100 {lab=gsu}
N 4900 70 5040 70 {lab=gsu}
N 4900 70 4900 130 {lab=gsu}
C {lab_pin.sym} 5040 70 2 0 {name=l91 lab=gsu}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5020 130 0 0 {name=MGN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT, on at the 0.5 V VBE of 125 C} 5060 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 5040 130 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 5040 160 2 0 {name=l93 lab=vss}
N 3300 260 5000 260 {lab=ea}
N 5000 260 5000 130 {lab=ea}
C {sky130_fd_pr/nfet_01v8.sym} 4880 130 0 1 {name=MGK L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {kick, weak so the amplifier overrides it} 4700 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4860 130 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 4860 160 0 0 {name=l95 lab=vss}
N 4400 -170 4600 -170 {lab=bg}
N 4600 -170 4860 -170 {lab=bg}
N 4860 -170 4860 100 {lab=bg}
