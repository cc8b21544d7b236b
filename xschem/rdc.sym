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
L 4 -70 -120 70 -120 {}
L 4 70 -120 70 120 {}
L 4 70 120 -70 120 {}
L 4 -70 120 -70 -120 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=in dir=in}
L 4 -90 -100 -70 -100 {}
T {in} -65 -106 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=rdcb0 dir=in}
L 4 -90 -80 -70 -80 {}
T {rdcb0} -65 -86 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=rdcb1 dir=in}
L 4 -90 -60 -70 -60 {}
T {rdcb1} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=rdcb2 dir=in}
L 4 -90 -40 -70 -40 {}
T {rdcb2} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=rdcb3 dir=in}
L 4 -90 -20 -70 -20 {}
T {rdcb3} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=rdcb4 dir=in}
L 4 -90 0 -70 0 {}
T {rdcb4} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=rdcb5 dir=in}
L 4 -90 20 -70 20 {}
T {rdcb5} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=rdcb6 dir=in}
L 4 -90 40 -70 40 {}
T {rdcb6} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=rdcb7 dir=in}
L 4 -90 60 -70 60 {}
T {rdcb7} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=rdcb8 dir=in}
L 4 -90 80 -70 80 {}
T {rdcb8} -65 74 0 0 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=rdcb9 dir=in}
L 4 -90 100 -70 100 {}
T {rdcb9} -65 94 0 0 0.2 0.2 {}
B 5 87.5 -102.5 92.5 -97.5 {name=out dir=out}
L 4 90 -100 70 -100 {}
T {out} 65 -106 0 1 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=vdd dir=inout}
L 4 90 -80 70 -80 {}
T {vdd} 65 -86 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vss dir=inout}
L 4 90 -60 70 -60 {}
T {vss} 65 -66 0 1 0.2 0.2 {}
T {@symname} -70 -150 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.3 0.3 {}
