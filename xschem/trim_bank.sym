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
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 77.5 -52.5 82.5 -47.5 {name=node dir=inout}
L 4 80 -50 60 -50 {}
T {node} 55 -56 0 1 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trimb0 dir=in}
L 4 -80 -50 -60 -50 {}
T {trimb0} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trimb1 dir=in}
L 4 -80 -30 -60 -30 {}
T {trimb1} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trimb2 dir=in}
L 4 -80 -10 -60 -10 {}
T {trimb2} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=trimb3 dir=in}
L 4 -80 10 -60 10 {}
T {trimb3} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=trimb4 dir=in}
L 4 -80 30 -60 30 {}
T {trimb4} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=trimb5 dir=in}
L 4 -80 50 -60 50 {}
T {trimb5} -55 44 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
L 4 80 -30 60 -30 {}
T {vss} 55 -36 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.3 0.3 {}
