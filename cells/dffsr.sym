v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
T {------------------------------------------------------------
dffsr.sym  Static flip-flop with set and reset
------------------------------------------------------------} -80 -240 0 0 0.2 0.2 {hide=true}
T {spice_primitive keeps the .subckt of dffsr out of every parent's netlist.
signoff joins build/sch/dffsr.spice to the parents, which must not define it again.} -80 -180 0 0 0.2 0.2 {hide=true}
L 4 -80 -100 80 -100 {}
L 4 -80 120 80 120 {}
L 4 -80 -100 -80 120 {}
L 4 80 -100 80 120 {}
L 4 -80 -90 -70 -80 {}
L 4 -80 -70 -70 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
L 4 -100 -80 -80 -80 {}
T {clk} -65 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk_b dir=in}
L 4 -100 -60 -80 -60 {}
T {clk_b} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
L 4 -100 -20 -80 -20 {}
T {d} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=set dir=in}
L 4 -100 20 -80 20 {}
T {set} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=set_b dir=in}
L 4 -100 40 -80 40 {}
T {set_b} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=rst dir=in}
L 4 -100 80 -80 80 {}
T {rst} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rst_b dir=in}
L 4 -100 100 -80 100 {}
T {rst_b} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=q dir=out}
L 4 80 -80 100 -80 {}
T {q} 75 -86 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 5 106 0 0 0.15 0.15 {}
T {@symname} -25 -14 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
