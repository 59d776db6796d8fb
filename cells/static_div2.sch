v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
static_div2.sch  Static divide-by-2 for clk_logic
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 220 -40 0 0 {name=p1 lab=clk}
C {ipin.sym} 220 40 0 0 {name=p2 lab=rst}
C {opin.sym} 640 -40 0 0 {name=p3 lab=q}
C {opin.sym} 640 40 0 0 {name=p4 lab=qb}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p6 lab=vss}

C {dff.sym} 400 0 0 0 {name=x1}
T {qb fed back, toggles on each rising clk} 440 -120 0 0 0.2 0.2 {}
N 220 -40 320 -40 {lab=clk}
N 220 40 320 40 {lab=rst}
N 400 -80 400 -120 {lab=vdd}
C {lab_pin.sym} 400 -120 0 0 {name=l1 lab=vdd}
N 400 80 400 120 {lab=vss}
C {lab_pin.sym} 400 120 0 0 {name=l2 lab=vss}
N 480 -40 640 -40 {lab=q}
N 480 40 520 40 {lab=qb}
N 520 40 640 40 {lab=qb}
N 520 40 520 240 {lab=qb}
N 520 240 140 240 {lab=qb}
N 140 240 140 0 {lab=qb}
N 140 0 320 0 {lab=qb}
