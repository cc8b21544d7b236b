v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=trimb0}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=trimb1}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=trimb2}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=trimb3}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=trimb4}
C {ipin.sym} -300 0 0 0 {name=p6 lab=trimb5}
C {iopin.sym} -220 20 0 0 {name=p7 lab=node}
C {iopin.sym} -220 40 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0
l=0.29u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 3 1 {name=l1 lab=trimb0}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 1 1 {name=l2 lab=trimb0}
N 20 0 70 0 {}
N 70 0 70 -110 {}
N -20 0 -20 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M1
l=0.29u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -30 200 -50 {}
C {lab_pin.sym} 200 -50 3 1 {name=l3 lab=trimb1}
N 200 30 200 50 {}
C {lab_pin.sym} 200 50 1 1 {name=l4 lab=trimb1}
N 200 0 250 0 {}
N 250 0 250 -110 {}
N 160 0 160 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=0.29u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -30 380 -50 {}
C {lab_pin.sym} 380 -50 3 1 {name=l5 lab=trimb2}
N 380 30 380 50 {}
C {lab_pin.sym} 380 50 1 1 {name=l6 lab=trimb2}
N 380 0 430 0 {}
N 430 0 430 -110 {}
N 340 0 340 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M3
l=0.29u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 560 -30 560 -50 {}
C {lab_pin.sym} 560 -50 3 1 {name=l7 lab=trimb3}
N 560 30 560 50 {}
C {lab_pin.sym} 560 50 1 1 {name=l8 lab=trimb3}
N 560 0 610 0 {}
N 610 0 610 -110 {}
N 520 0 520 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4
l=0.29u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -30 740 -50 {}
C {lab_pin.sym} 740 -50 3 1 {name=l9 lab=trimb4}
N 740 30 740 50 {}
C {lab_pin.sym} 740 50 1 1 {name=l10 lab=trimb4}
N 740 0 790 0 {}
N 790 0 790 -110 {}
N 700 0 700 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M5
l=0.29u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -30 920 -50 {}
C {lab_pin.sym} 920 -50 3 1 {name=l11 lab=trimb5}
N 920 30 920 50 {}
C {lab_pin.sym} 920 50 1 1 {name=l12 lab=trimb5}
N 920 0 970 0 {}
N 970 0 970 -110 {}
N 880 0 880 120 {}
N -40 120 -20 120 {}
N -20 120 160 120 {}
N 160 120 340 120 {}
N 340 120 520 120 {}
N 520 120 700 120 {}
N 700 120 880 120 {}
C {lab_pin.sym} -40 120 0 0 {name=l13 lab=node}
N 50 -110 70 -110 {}
N 70 -110 250 -110 {}
N 250 -110 430 -110 {}
N 430 -110 610 -110 {}
N 610 -110 790 -110 {}
N 790 -110 970 -110 {}
C {lab_pin.sym} 50 -110 0 0 {name=l14 lab=vss}
