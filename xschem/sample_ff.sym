v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=d dir=in}
L 4 -70 -20 -50 -20 {}
T {d} -45 -26 0 0 0.2 0.2 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=clk dir=in}
L 4 -70 0 -50 0 {}
T {clk} -45 -6 0 0 0.2 0.2 {}
B 5 67.5 -22.5 72.5 -17.5 {name=q dir=out}
L 4 70 -20 50 -20 {}
T {q} 45 -26 0 1 0.2 0.2 {}
B 5 67.5 -2.5 72.5 2.5 {name=vdd dir=inout}
L 4 70 0 50 0 {}
T {vdd} 45 -6 0 1 0.2 0.2 {}
B 5 67.5 17.5 72.5 22.5 {name=vss dir=inout}
L 4 70 20 50 20 {}
T {vss} 45 14 0 1 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.3 0.3 {}
T {@name} -50 45 0 0 0.3 0.3 {}
