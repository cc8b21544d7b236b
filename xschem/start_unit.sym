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
L 4 -90 -90 90 -90 {}
L 4 90 -90 90 90 {}
L 4 90 90 -90 90 {}
L 4 -90 90 -90 -90 {}
B 5 -112.5 -72.5 -107.5 -67.5 {name=start dir=in}
L 4 -110 -70 -90 -70 {}
T {start} -85 -76 0 0 0.2 0.2 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=stop dir=in}
L 4 -110 -50 -90 -50 {}
T {stop} -85 -56 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=cal dir=in}
L 4 -110 -30 -90 -30 {}
T {cal} -85 -36 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=rdc_cal dir=in}
L 4 -110 -10 -90 -10 {}
T {rdc_cal} -85 -16 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=cal_edge dir=in}
L 4 -110 10 -90 10 {}
T {cal_edge} -85 4 0 0 0.2 0.2 {}
B 5 -112.5 27.5 -107.5 32.5 {name=clear dir=in}
L 4 -110 30 -90 30 {}
T {clear} -85 24 0 0 0.2 0.2 {}
B 5 -112.5 47.5 -107.5 52.5 {name=sample_clk dir=in}
L 4 -110 50 -90 50 {}
T {sample_clk} -85 44 0 0 0.2 0.2 {}
B 5 -112.5 67.5 -107.5 72.5 {name=rdc_out dir=in}
L 4 -110 70 -90 70 {}
T {rdc_out} -85 64 0 0 0.2 0.2 {}
B 5 107.5 -72.5 112.5 -67.5 {name=rdc_in dir=out}
L 4 110 -70 90 -70 {}
T {rdc_in} 85 -76 0 1 0.2 0.2 {}
B 5 107.5 -52.5 112.5 -47.5 {name=s_out dir=out}
L 4 110 -50 90 -50 {}
T {s_out} 85 -56 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=f_out dir=out}
L 4 110 -30 90 -30 {}
T {f_out} 85 -36 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=cal_start_q dir=out}
L 4 110 -10 90 -10 {}
T {cal_start_q} 85 -16 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=cal_stop_q dir=out}
L 4 110 10 90 10 {}
T {cal_stop_q} 85 4 0 1 0.2 0.2 {}
B 5 107.5 27.5 112.5 32.5 {name=vdd dir=inout}
L 4 110 30 90 30 {}
T {vdd} 85 24 0 1 0.2 0.2 {}
B 5 107.5 47.5 112.5 52.5 {name=vss dir=inout}
L 4 110 50 90 50 {}
T {vss} 85 44 0 1 0.2 0.2 {}
T {@symname} -90 -120 0 0 0.3 0.3 {}
T {@name} -90 95 0 0 0.3 0.3 {}
