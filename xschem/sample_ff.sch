v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=clk}
C {opin.sym} -320 -160 0 0 {name=p3 lab=q}
C {iopin.sym} -320 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -320 -120 0 0 {name=p5 lab=vss}
T {FIRST STAGE} 40 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 50 60 0 0 {name=l1 lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 50 160 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 110 0 0 {name=l3 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 50 280 0 0 {name=l4 lab=d}
C {lab_pin.sym} 40 0 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 40 340 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 210 220 0 1 {name=l7 lab=x}
T {SECOND STAGE} 390 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 60 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 180 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 180 0 0 {name=l9 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 280 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 280 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 470 230 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 390 0 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 390 340 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 560 120 0 1 {name=l14 lab=y}
T {THIRD STAGE} 740 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 750 60 0 0 {name=l15 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 750 180 0 0 {name=l16 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 750 280 0 0 {name=l17 lab=y}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=n3}
C {lab_pin.sym} 740 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 740 340 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 910 120 0 1 {name=l21 lab=z}
T {OUTPUT} 1090 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 60 0 0 {name=MQP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 160 0 0 {name=MQN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 110 0 0 {name=l22 lab=z}
C {lab_pin.sym} 1310 110 0 1 {name=l23 lab=q}
C {lab_pin.sym} 1150 0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1150 220 0 0 {name=l25 lab=vss}
N 40 0 120 0 {}
N 40 340 120 340 {}
N 50 60 80 60 {}
N 50 160 80 160 {}
N 50 280 80 280 {}
N 120 0 120 30 {}
N 120 0 150 0 {}
N 120 60 150 60 {}
N 120 90 120 110 {}
N 120 110 120 130 {}
N 120 160 150 160 {}
N 120 190 120 220 {}
N 120 220 120 250 {}
N 120 220 210 220 {}
N 120 280 150 280 {}
N 120 310 120 340 {}
N 120 340 150 340 {}
N 150 0 150 60 {}
N 150 60 150 160 {}
N 150 280 150 340 {}
N 390 0 470 0 {}
N 390 340 470 340 {}
N 400 60 430 60 {}
N 400 180 430 180 {}
N 400 280 430 280 {}
N 470 0 470 30 {}
N 470 0 500 0 {}
N 470 60 500 60 {}
N 470 90 470 120 {}
N 470 120 470 150 {}
N 470 120 560 120 {}
N 470 180 500 180 {}
N 470 210 470 230 {}
N 470 230 470 250 {}
N 470 280 500 280 {}
N 470 310 470 340 {}
N 470 340 500 340 {}
N 500 0 500 60 {}
N 500 180 500 280 {}
N 500 280 500 340 {}
N 740 0 820 0 {}
N 740 340 820 340 {}
N 750 60 780 60 {}
N 750 180 780 180 {}
N 750 280 780 280 {}
N 820 0 820 30 {}
N 820 0 850 0 {}
N 820 60 850 60 {}
N 820 90 820 120 {}
N 820 120 820 150 {}
N 820 120 910 120 {}
N 820 180 850 180 {}
N 820 210 820 230 {}
N 820 230 820 250 {}
N 820 280 850 280 {}
N 820 310 820 340 {}
N 820 340 850 340 {}
N 850 0 850 60 {}
N 850 180 850 280 {}
N 850 280 850 340 {}
N 1150 0 1230 0 {}
N 1150 110 1190 110 {}
N 1150 220 1230 220 {}
N 1190 60 1190 110 {}
N 1190 110 1190 160 {}
N 1230 0 1230 30 {}
N 1230 0 1280 0 {}
N 1230 60 1280 60 {}
N 1230 90 1230 110 {}
N 1230 110 1230 130 {}
N 1230 110 1310 110 {}
N 1230 160 1280 160 {}
N 1230 190 1230 220 {}
N 1230 220 1280 220 {}
N 1280 0 1280 60 {}
N 1280 0 1310 0 {}
N 1280 160 1280 220 {}
N 1280 220 1310 220 {}
