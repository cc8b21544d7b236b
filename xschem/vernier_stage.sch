v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=s_in}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=f_in}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=trimb0}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=trimb1}
C {ipin.sym} -400 0 0 0 {name=p5 lab=trimb2}
C {ipin.sym} -400 20 0 0 {name=p6 lab=trimb3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=trimb4}
C {ipin.sym} -400 60 0 0 {name=p8 lab=trimb5}
C {opin.sym} -320 80 0 0 {name=p9 lab=s_out}
C {opin.sym} -320 100 0 0 {name=p10 lab=f_out}
C {opin.sym} -320 120 0 0 {name=p11 lab=q}
C {iopin.sym} -320 140 0 0 {name=p12 lab=vdd}
C {iopin.sym} -320 160 0 0 {name=p13 lab=vss}
T {SLOW CHAIN} 40 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MS1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MS1N
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -30 120 -60 {}
N 120 0 170 0 {}
N 170 0 170 -60 {}
N 120 130 120 160 {}
N 120 100 170 100 {}
N 170 100 170 160 {}
N 120 30 120 50 {}
N 120 50 120 70 {}
N 120 50 200 50 {}
N 80 0 80 50 {}
N 80 50 80 100 {}
N 40 50 80 50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MS2P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MS2N
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -30 280 -60 {}
N 280 0 330 0 {}
N 330 0 330 -60 {}
N 280 130 280 160 {}
N 280 100 330 100 {}
N 330 100 330 160 {}
N 280 30 280 50 {}
N 280 50 280 70 {}
N 280 50 360 50 {}
N 240 0 240 50 {}
N 240 50 240 100 {}
N 200 50 240 50 {}
C {lab_pin.sym} 40 50 0 0 {name=l1 lab=s_in}
C {lab_pin.sym} 200 50 3 1 {name=l2 lab=s_mid}
C {lab_pin.sym} 360 50 0 1 {name=l3 lab=s_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 50 0 0 {name=MSL
l=0.35u
w=4.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 20 540 0 {}
C {lab_pin.sym} 540 0 3 1 {name=l4 lab=vss}
N 500 50 480 50 {}
C {lab_pin.sym} 480 50 0 0 {name=l5 lab=s_mid}
N 540 80 540 160 {}
N 540 50 590 50 {}
N 590 50 590 160 {}
T {slow load} 470 -40 0 0 0.3 0.3 {}
T {FAST CHAIN} 40 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MF1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MF1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 290 120 260 {}
N 120 320 170 320 {}
N 170 320 170 260 {}
N 120 450 120 480 {}
N 120 420 170 420 {}
N 170 420 170 480 {}
N 120 350 120 370 {}
N 120 370 120 390 {}
N 120 370 200 370 {}
N 80 320 80 370 {}
N 80 370 80 420 {}
N 40 370 80 370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=MF2P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=MF2N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 290 280 260 {}
N 280 320 330 320 {}
N 330 320 330 260 {}
N 280 450 280 480 {}
N 280 420 330 420 {}
N 330 420 330 480 {}
N 280 350 280 370 {}
N 280 370 280 390 {}
N 280 370 360 370 {}
N 240 320 240 370 {}
N 240 370 240 420 {}
N 200 370 240 370 {}
C {lab_pin.sym} 40 370 0 0 {name=l6 lab=f_in}
C {lab_pin.sym} 200 370 3 1 {name=l7 lab=f_mid}
C {lab_pin.sym} 360 370 0 1 {name=l8 lab=f_out}
C {trim_bank.sym} 620 420 0 0 {name=xtrim}
N 540 370 520 370 {}
C {lab_pin.sym} 520 370 0 0 {name=l9 lab=trimb0}
N 540 390 520 390 {}
C {lab_pin.sym} 520 390 0 0 {name=l10 lab=trimb1}
N 540 410 520 410 {}
C {lab_pin.sym} 520 410 0 0 {name=l11 lab=trimb2}
N 540 430 520 430 {}
C {lab_pin.sym} 520 430 0 0 {name=l12 lab=trimb3}
N 540 450 520 450 {}
C {lab_pin.sym} 520 450 0 0 {name=l13 lab=trimb4}
N 540 470 520 470 {}
C {lab_pin.sym} 520 470 0 0 {name=l14 lab=trimb5}
N 700 370 720 370 {}
C {lab_pin.sym} 720 370 0 1 {name=l15 lab=f_mid}
N 700 390 720 390 {}
C {lab_pin.sym} 720 390 0 1 {name=l16 lab=vss}
C {sampler.sym} 860 160 0 0 {name=xsamp}
N 790 140 770 140 {}
C {lab_pin.sym} 770 140 0 0 {name=l17 lab=s_out}
N 790 160 770 160 {}
C {lab_pin.sym} 770 160 0 0 {name=l18 lab=f_out}
N 930 140 950 140 {}
C {lab_pin.sym} 950 140 0 1 {name=l19 lab=q}
N 930 160 950 160 {}
C {lab_pin.sym} 950 160 0 1 {name=l20 lab=vdd}
N 930 180 950 180 {}
C {lab_pin.sym} 950 180 0 1 {name=l21 lab=vss}
N 100 -60 120 -60 {}
N 120 -60 170 -60 {}
N 170 -60 280 -60 {}
N 280 -60 330 -60 {}
C {lab_pin.sym} 100 -60 0 0 {name=l22 lab=vdd}
N 100 260 120 260 {}
N 120 260 170 260 {}
N 170 260 280 260 {}
N 280 260 330 260 {}
C {lab_pin.sym} 100 260 0 0 {name=l23 lab=vdd}
N 100 160 120 160 {}
N 120 160 170 160 {}
N 170 160 280 160 {}
N 280 160 330 160 {}
N 330 160 540 160 {}
N 540 160 590 160 {}
C {lab_pin.sym} 100 160 0 0 {name=l24 lab=vss}
N 100 480 120 480 {}
N 120 480 170 480 {}
N 170 480 280 480 {}
N 280 480 330 480 {}
C {lab_pin.sym} 100 480 0 0 {name=l25 lab=vss}
