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
T {INPUT} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=d}
C {lab_pin.sym} 360 -30 0 1 {name=l6 lab=db}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=db}
C {lab_pin.sym} 600 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 600 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=dbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=db}
C {lab_pin.sym} 840 -30 0 1 {name=l14 lab=dbb}
C {lab_pin.sym} 840 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 840 30 0 1 {name=l16 lab=vss}
T {SENSE AMPLIFIER} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 0 {name=MT
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MIS
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l21 lab=dbb}
C {lab_pin.sym} 360 170 0 1 {name=l22 lab=xs}
C {lab_pin.sym} 360 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 360 230 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MIR
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l25 lab=db}
C {lab_pin.sym} 600 170 0 1 {name=l26 lab=xr}
C {lab_pin.sym} 600 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 600 230 0 1 {name=l28 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MSH
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 840 170 0 1 {name=l30 lab=xs}
C {lab_pin.sym} 840 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 840 230 0 1 {name=l32 lab=xr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNS
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 1080 170 0 1 {name=l34 lab=sb}
C {lab_pin.sym} 1080 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1080 230 0 1 {name=l36 lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MNR
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 1320 170 0 1 {name=l38 lab=rb}
C {lab_pin.sym} 1320 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l40 lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=MPS
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 200 0 0 {name=l41 lab=rb}
C {lab_pin.sym} 1560 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1560 200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1560 230 0 1 {name=l44 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 200 0 0 {name=MPR
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 200 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 1800 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1800 200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1800 230 0 1 {name=l48 lab=rb}
T {PRECHARGE} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 400 0 0 {name=MCS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 120 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 120 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l52 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 400 0 0 {name=MCR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 360 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 360 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 360 430 0 1 {name=l56 lab=rb}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MCXS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 600 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 600 400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 600 430 0 1 {name=l60 lab=xs}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=MCXR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 840 370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 840 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 840 430 0 1 {name=l64 lab=xr}
T {SR LATCH} 0 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 600 0 0 {name=MQAP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 120 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 630 0 1 {name=l68 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=MQBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 360 570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 360 600 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 360 630 0 1 {name=l72 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MQAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 600 570 0 1 {name=l74 lab=mq}
C {lab_pin.sym} 600 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 600 630 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=MQBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 840 570 0 1 {name=l78 lab=q}
C {lab_pin.sym} 840 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 840 630 0 1 {name=l80 lab=mq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MRAP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 600 0 0 {name=l81 lab=rb}
C {lab_pin.sym} 1080 570 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1080 600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1080 630 0 1 {name=l84 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=MRBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1320 570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l88 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=MRAN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 600 0 0 {name=l89 lab=rb}
C {lab_pin.sym} 1560 570 0 1 {name=l90 lab=mqb}
C {lab_pin.sym} 1560 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1560 630 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 600 0 0 {name=MRBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 600 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1800 570 0 1 {name=l94 lab=qb}
C {lab_pin.sym} 1800 600 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1800 630 0 1 {name=l96 lab=mqb}
N 20 0 -20 0 {}
N 60 -30 120 -30 {}
N 60 0 120 0 {}
N 60 30 120 30 {}
N 260 0 220 0 {}
N 300 -30 360 -30 {}
N 300 0 360 0 {}
N 300 30 360 30 {}
N 500 0 460 0 {}
N 540 -30 600 -30 {}
N 540 0 600 0 {}
N 540 30 600 30 {}
N 740 0 700 0 {}
N 780 -30 840 -30 {}
N 780 0 840 0 {}
N 780 30 840 30 {}
N 20 200 -20 200 {}
N 60 170 120 170 {}
N 60 200 120 200 {}
N 60 230 120 230 {}
N 260 200 220 200 {}
N 300 170 360 170 {}
N 300 200 360 200 {}
N 300 230 360 230 {}
N 500 200 460 200 {}
N 540 170 600 170 {}
N 540 200 600 200 {}
N 540 230 600 230 {}
N 740 200 700 200 {}
N 780 170 840 170 {}
N 780 200 840 200 {}
N 780 230 840 230 {}
N 980 200 940 200 {}
N 1020 170 1080 170 {}
N 1020 200 1080 200 {}
N 1020 230 1080 230 {}
N 1220 200 1180 200 {}
N 1260 170 1320 170 {}
N 1260 200 1320 200 {}
N 1260 230 1320 230 {}
N 1460 200 1420 200 {}
N 1500 170 1560 170 {}
N 1500 200 1560 200 {}
N 1500 230 1560 230 {}
N 1700 200 1660 200 {}
N 1740 170 1800 170 {}
N 1740 200 1800 200 {}
N 1740 230 1800 230 {}
N 20 400 -20 400 {}
N 60 370 120 370 {}
N 60 400 120 400 {}
N 60 430 120 430 {}
N 260 400 220 400 {}
N 300 370 360 370 {}
N 300 400 360 400 {}
N 300 430 360 430 {}
N 500 400 460 400 {}
N 540 370 600 370 {}
N 540 400 600 400 {}
N 540 430 600 430 {}
N 740 400 700 400 {}
N 780 370 840 370 {}
N 780 400 840 400 {}
N 780 430 840 430 {}
N 20 600 -20 600 {}
N 60 570 120 570 {}
N 60 600 120 600 {}
N 60 630 120 630 {}
N 260 600 220 600 {}
N 300 570 360 570 {}
N 300 600 360 600 {}
N 300 630 360 630 {}
N 500 600 460 600 {}
N 540 570 600 570 {}
N 540 600 600 600 {}
N 540 630 600 630 {}
N 740 600 700 600 {}
N 780 570 840 570 {}
N 780 600 840 600 {}
N 780 630 840 630 {}
N 980 600 940 600 {}
N 1020 570 1080 570 {}
N 1020 600 1080 600 {}
N 1020 630 1080 630 {}
N 1220 600 1180 600 {}
N 1260 570 1320 570 {}
N 1260 600 1320 600 {}
N 1260 630 1320 630 {}
N 1460 600 1420 600 {}
N 1500 570 1560 570 {}
N 1500 600 1560 600 {}
N 1500 630 1560 630 {}
N 1700 600 1660 600 {}
N 1740 570 1800 570 {}
N 1740 600 1800 600 {}
N 1740 630 1800 630 {}
