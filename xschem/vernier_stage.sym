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
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=s_in dir=in}
L 4 -90 -70 -70 -70 {}
T {s_in} -65 -76 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=f_in dir=in}
L 4 -90 -50 -70 -50 {}
T {f_in} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=trimb0 dir=in}
L 4 -90 -30 -70 -30 {}
T {trimb0} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=trimb1 dir=in}
L 4 -90 -10 -70 -10 {}
T {trimb1} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=trimb2 dir=in}
L 4 -90 10 -70 10 {}
T {trimb2} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=trimb3 dir=in}
L 4 -90 30 -70 30 {}
T {trimb3} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=trimb4 dir=in}
L 4 -90 50 -70 50 {}
T {trimb4} -65 44 0 0 0.2 0.2 {}
B 5 -92.5 67.5 -87.5 72.5 {name=trimb5 dir=in}
L 4 -90 70 -70 70 {}
T {trimb5} -65 64 0 0 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=s_out dir=out}
L 4 90 -70 70 -70 {}
T {s_out} 65 -76 0 1 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=f_out dir=out}
L 4 90 -50 70 -50 {}
T {f_out} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=q dir=out}
L 4 90 -30 70 -30 {}
T {q} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vdd dir=inout}
L 4 90 -10 70 -10 {}
T {vdd} 65 -16 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=vss dir=inout}
L 4 90 10 70 10 {}
T {vss} 65 4 0 1 0.2 0.2 {}
T {@symname} -70 -120 0 0 0.3 0.3 {}
T {@name} -70 95 0 0 0.3 0.3 {}
