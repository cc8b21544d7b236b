v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=b}
C {opin.sym} -220 -60 0 0 {name=p3 lab=q}
C {iopin.sym} -220 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -220 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPA2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 140 0 120 0 {}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=yb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 100 -40 100 {}
C {lab_pin.sym} -40 100 0 0 {name=l3 lab=yb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 200 -40 200 {}
C {lab_pin.sym} -40 200 0 0 {name=l4 lab=a}
N 20 -30 20 -60 {}
N 20 0 70 0 {}
N 70 0 70 -60 {}
N 180 -30 180 -60 {}
N 180 0 230 0 {}
N 230 0 230 -60 {}
N 20 230 20 260 {}
N 20 100 70 100 {}
N 70 100 70 200 {}
N 70 200 70 260 {}
N 20 200 70 200 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 180 30 180 50 {}
N 180 50 20 50 {}
N 180 50 260 50 {}
C {lab_pin.sym} 260 50 0 1 {name=l5 lab=ya}
N 20 130 20 150 {}
N 20 150 20 170 {}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 0 360 0 {}
C {lab_pin.sym} 360 0 0 0 {name=l7 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MPB2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 0 520 0 {}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=ya}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNB1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 100 360 100 {}
C {lab_pin.sym} 360 100 0 0 {name=l9 lab=ya}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNB2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 200 360 200 {}
C {lab_pin.sym} 360 200 0 0 {name=l10 lab=b}
N 420 -30 420 -60 {}
N 420 0 470 0 {}
N 470 0 470 -60 {}
N 580 -30 580 -60 {}
N 580 0 630 0 {}
N 630 0 630 -60 {}
N 420 230 420 260 {}
N 420 100 470 100 {}
N 470 100 470 200 {}
N 470 200 470 260 {}
N 420 200 470 200 {}
N 420 30 420 50 {}
N 420 50 420 70 {}
N 580 30 580 50 {}
N 580 50 420 50 {}
N 580 50 660 50 {}
C {lab_pin.sym} 660 50 0 1 {name=l11 lab=yb}
N 420 130 420 150 {}
N 420 150 420 170 {}
C {lab_pin.sym} 420 150 0 0 {name=l12 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MQP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=MQN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 -30 880 -60 {}
N 880 0 930 0 {}
N 930 0 930 -60 {}
N 880 130 880 160 {}
N 880 100 930 100 {}
N 930 100 930 160 {}
N 880 30 880 50 {}
N 880 50 880 70 {}
N 880 50 960 50 {}
N 840 0 840 50 {}
N 840 50 840 100 {}
N 800 50 840 50 {}
C {lab_pin.sym} 800 50 0 0 {name=l13 lab=ya}
C {lab_pin.sym} 960 50 0 1 {name=l14 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MQBP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MQBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -30 1120 -60 {}
N 1120 0 1170 0 {}
N 1170 0 1170 -60 {}
N 1120 130 1120 160 {}
N 1120 100 1170 100 {}
N 1170 100 1170 160 {}
N 1120 30 1120 50 {}
N 1120 50 1120 70 {}
N 1120 50 1200 50 {}
N 1080 0 1080 50 {}
N 1080 50 1080 100 {}
N 1040 50 1080 50 {}
C {lab_pin.sym} 1040 50 0 0 {name=l15 lab=yb}
C {lab_pin.sym} 1200 50 0 1 {name=l16 lab=qb}
T {qb balances the load on yb} 1040 220 0 0 0.3 0.3 {}
N 0 -60 20 -60 {}
N 20 -60 70 -60 {}
N 70 -60 180 -60 {}
N 180 -60 230 -60 {}
N 230 -60 420 -60 {}
N 420 -60 470 -60 {}
N 470 -60 580 -60 {}
N 580 -60 630 -60 {}
N 630 -60 880 -60 {}
N 880 -60 930 -60 {}
N 930 -60 1120 -60 {}
N 1120 -60 1170 -60 {}
C {lab_pin.sym} 0 -60 0 0 {name=l17 lab=vdd}
N 860 160 880 160 {}
N 880 160 930 160 {}
N 930 160 1120 160 {}
N 1120 160 1170 160 {}
C {lab_pin.sym} 860 160 0 0 {name=l18 lab=vss}
N 0 260 20 260 {}
N 20 260 70 260 {}
N 70 260 420 260 {}
N 420 260 470 260 {}
C {lab_pin.sym} 0 260 0 0 {name=l19 lab=vss}
