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
pfd_flop.sym  Detector flop, data tied high, with reset
------------------------------------------------------------} -60 -200 0 0 0.2 0.2 {hide=true}
T {spice_primitive keeps the .subckt of pfd_flop out of every parent's netlist.
signoff joins build/sch/pfd_flop.spice to the parents, which must not define it again.} -60 -140 0 0 0.2 0.2 {hide=true}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -60 -50 -50 -40 {}
L 4 -60 -30 -50 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -40 -60 -40 {}
T {clk} -45 -46 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rst dir=in}
L 4 -80 40 -60 40 {}
T {rst} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
L 4 60 -40 80 -40 {}
T {q} 55 -46 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {@symname} -35 -14 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
