v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rdcb0}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=rdcb1}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=rdcb2}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=rdcb3}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=rdcb4}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=rdcb5}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=rdcb6}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=rdcb7}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=rdcb8}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=rdcb9}
C {opin.sym} -320 -160 0 0 {name=p12 lab=out}
C {iopin.sym} -320 -140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -320 -120 0 0 {name=p14 lab=vss}
T {DELAY CELLS} 40 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MA1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MA1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MB1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MB1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MA2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=MB2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MA3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MA3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MB3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=MA4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=MA4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=MB4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=MB4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MA5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MA5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MB5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 100 0 0 {name=MB5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 50 0 0 {name=l1 lab=in}
C {lab_pin.sym} 200 50 3 1 {name=l2 lab=c1}
C {lab_pin.sym} 360 50 3 1 {name=l3 lab=d1}
C {lab_pin.sym} 520 50 3 1 {name=l4 lab=c2}
C {lab_pin.sym} 680 50 3 1 {name=l5 lab=d2}
C {lab_pin.sym} 840 50 3 1 {name=l6 lab=c3}
C {lab_pin.sym} 1000 50 3 1 {name=l7 lab=d3}
C {lab_pin.sym} 1160 50 3 1 {name=l8 lab=c4}
C {lab_pin.sym} 1320 50 3 1 {name=l9 lab=d4}
C {lab_pin.sym} 1480 50 3 1 {name=l10 lab=c5}
C {lab_pin.sym} 1640 50 0 1 {name=l11 lab=out}
C {lab_pin.sym} 40 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 40 160 0 0 {name=l13 lab=vss}
T {BIT LOADS} 40 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 420 0 0 {name=ML0
l=0.23u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 370 3 1 {name=l14 lab=rdcb0}
C {lab_pin.sym} 140 470 1 1 {name=l15 lab=rdcb0}
C {lab_pin.sym} 70 420 0 0 {name=l16 lab=c1}
C {lab_pin.sym} 170 420 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=ML1
l=0.23u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 370 3 1 {name=l18 lab=rdcb1}
C {lab_pin.sym} 300 470 1 1 {name=l19 lab=rdcb1}
C {lab_pin.sym} 230 420 0 0 {name=l20 lab=c1}
C {lab_pin.sym} 330 420 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 420 0 0 {name=ML2
l=0.23u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 370 3 1 {name=l22 lab=rdcb2}
C {lab_pin.sym} 460 470 1 1 {name=l23 lab=rdcb2}
C {lab_pin.sym} 390 420 0 0 {name=l24 lab=c1}
C {lab_pin.sym} 490 420 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=ML3
l=0.23u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 3 1 {name=l26 lab=rdcb3}
C {lab_pin.sym} 620 470 1 1 {name=l27 lab=rdcb3}
C {lab_pin.sym} 550 420 0 0 {name=l28 lab=c1}
C {lab_pin.sym} 650 420 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=ML4
l=0.23u
w=4.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 370 3 1 {name=l30 lab=rdcb4}
C {lab_pin.sym} 780 470 1 1 {name=l31 lab=rdcb4}
C {lab_pin.sym} 710 420 0 0 {name=l32 lab=c1}
C {lab_pin.sym} 810 420 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 420 0 0 {name=ML5
l=0.23u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 370 3 1 {name=l34 lab=rdcb5}
C {lab_pin.sym} 940 470 1 1 {name=l35 lab=rdcb5}
C {lab_pin.sym} 870 420 0 0 {name=l36 lab=c1}
C {lab_pin.sym} 970 420 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=ML6
l=0.35u
w=3.18u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 370 3 1 {name=l38 lab=rdcb6}
C {lab_pin.sym} 1100 470 1 1 {name=l39 lab=rdcb6}
C {lab_pin.sym} 1030 420 0 0 {name=l40 lab=c2}
C {lab_pin.sym} 1130 420 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 420 0 0 {name=ML7
l=0.35u
w=6.69u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 370 3 1 {name=l42 lab=rdcb7}
C {lab_pin.sym} 1260 470 1 1 {name=l43 lab=rdcb7}
C {lab_pin.sym} 1190 420 0 0 {name=l44 lab=c2}
C {lab_pin.sym} 1290 420 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=ML8
l=0.35u
w=13.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 3 1 {name=l46 lab=rdcb8}
C {lab_pin.sym} 1420 470 1 1 {name=l47 lab=rdcb8}
C {lab_pin.sym} 1350 420 0 0 {name=l48 lab=c3}
C {lab_pin.sym} 1450 420 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=ML9A
l=0.35u
w=13.32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 370 3 1 {name=l50 lab=rdcb9}
C {lab_pin.sym} 1580 470 1 1 {name=l51 lab=rdcb9}
C {lab_pin.sym} 1510 420 0 0 {name=l52 lab=c4}
C {lab_pin.sym} 1610 420 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 420 0 0 {name=ML9B
l=0.35u
w=13.32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 370 3 1 {name=l54 lab=rdcb9}
C {lab_pin.sym} 1740 470 1 1 {name=l55 lab=rdcb9}
C {lab_pin.sym} 1670 420 0 0 {name=l56 lab=c5}
C {lab_pin.sym} 1770 420 0 1 {name=l57 lab=vss}
N 40 -60 120 -60 {}
N 40 50 80 50 {}
N 40 160 120 160 {}
N 70 420 100 420 {}
N 80 0 80 50 {}
N 80 50 80 100 {}
N 120 -60 120 -30 {}
N 120 -60 170 -60 {}
N 120 0 170 0 {}
N 120 30 120 50 {}
N 120 50 120 70 {}
N 120 50 200 50 {}
N 120 100 170 100 {}
N 120 130 120 160 {}
N 120 160 170 160 {}
N 140 370 140 390 {}
N 140 420 170 420 {}
N 140 450 140 470 {}
N 170 -60 170 0 {}
N 170 -60 200 -60 {}
N 170 100 170 160 {}
N 170 160 200 160 {}
N 200 -60 280 -60 {}
N 200 50 240 50 {}
N 200 160 280 160 {}
N 230 420 260 420 {}
N 240 0 240 50 {}
N 240 50 240 100 {}
N 280 -60 280 -30 {}
N 280 -60 330 -60 {}
N 280 0 330 0 {}
N 280 30 280 50 {}
N 280 50 280 70 {}
N 280 50 360 50 {}
N 280 100 330 100 {}
N 280 130 280 160 {}
N 280 160 330 160 {}
N 300 370 300 390 {}
N 300 420 330 420 {}
N 300 450 300 470 {}
N 330 -60 330 0 {}
N 330 -60 360 -60 {}
N 330 100 330 160 {}
N 330 160 360 160 {}
N 360 -60 440 -60 {}
N 360 50 400 50 {}
N 360 160 440 160 {}
N 390 420 420 420 {}
N 400 0 400 50 {}
N 400 50 400 100 {}
N 440 -60 440 -30 {}
N 440 -60 490 -60 {}
N 440 0 490 0 {}
N 440 30 440 50 {}
N 440 50 440 70 {}
N 440 50 520 50 {}
N 440 100 490 100 {}
N 440 130 440 160 {}
N 440 160 490 160 {}
N 460 370 460 390 {}
N 460 420 490 420 {}
N 460 450 460 470 {}
N 490 -60 490 0 {}
N 490 -60 520 -60 {}
N 490 100 490 160 {}
N 490 160 520 160 {}
N 520 -60 600 -60 {}
N 520 50 560 50 {}
N 520 160 600 160 {}
N 550 420 580 420 {}
N 560 0 560 50 {}
N 560 50 560 100 {}
N 600 -60 600 -30 {}
N 600 -60 650 -60 {}
N 600 0 650 0 {}
N 600 30 600 50 {}
N 600 50 600 70 {}
N 600 50 680 50 {}
N 600 100 650 100 {}
N 600 130 600 160 {}
N 600 160 650 160 {}
N 620 370 620 390 {}
N 620 420 650 420 {}
N 620 450 620 470 {}
N 650 -60 650 0 {}
N 650 -60 680 -60 {}
N 650 100 650 160 {}
N 650 160 680 160 {}
N 680 -60 760 -60 {}
N 680 50 720 50 {}
N 680 160 760 160 {}
N 710 420 740 420 {}
N 720 0 720 50 {}
N 720 50 720 100 {}
N 760 -60 760 -30 {}
N 760 -60 810 -60 {}
N 760 0 810 0 {}
N 760 30 760 50 {}
N 760 50 760 70 {}
N 760 50 840 50 {}
N 760 100 810 100 {}
N 760 130 760 160 {}
N 760 160 810 160 {}
N 780 370 780 390 {}
N 780 420 810 420 {}
N 780 450 780 470 {}
N 810 -60 810 0 {}
N 810 -60 840 -60 {}
N 810 100 810 160 {}
N 810 160 840 160 {}
N 840 -60 920 -60 {}
N 840 50 880 50 {}
N 840 160 920 160 {}
N 870 420 900 420 {}
N 880 0 880 50 {}
N 880 50 880 100 {}
N 920 -60 920 -30 {}
N 920 -60 970 -60 {}
N 920 0 970 0 {}
N 920 30 920 50 {}
N 920 50 920 70 {}
N 920 50 1000 50 {}
N 920 100 970 100 {}
N 920 130 920 160 {}
N 920 160 970 160 {}
N 940 370 940 390 {}
N 940 420 970 420 {}
N 940 450 940 470 {}
N 970 -60 970 0 {}
N 970 -60 1000 -60 {}
N 970 100 970 160 {}
N 970 160 1000 160 {}
N 1000 -60 1080 -60 {}
N 1000 50 1040 50 {}
N 1000 160 1080 160 {}
N 1030 420 1060 420 {}
N 1040 0 1040 50 {}
N 1040 50 1040 100 {}
N 1080 -60 1080 -30 {}
N 1080 -60 1130 -60 {}
N 1080 0 1130 0 {}
N 1080 30 1080 50 {}
N 1080 50 1080 70 {}
N 1080 50 1160 50 {}
N 1080 100 1130 100 {}
N 1080 130 1080 160 {}
N 1080 160 1130 160 {}
N 1100 370 1100 390 {}
N 1100 420 1130 420 {}
N 1100 450 1100 470 {}
N 1130 -60 1130 0 {}
N 1130 -60 1160 -60 {}
N 1130 100 1130 160 {}
N 1130 160 1160 160 {}
N 1160 -60 1240 -60 {}
N 1160 50 1200 50 {}
N 1160 160 1240 160 {}
N 1190 420 1220 420 {}
N 1200 0 1200 50 {}
N 1200 50 1200 100 {}
N 1240 -60 1240 -30 {}
N 1240 -60 1290 -60 {}
N 1240 0 1290 0 {}
N 1240 30 1240 50 {}
N 1240 50 1240 70 {}
N 1240 50 1320 50 {}
N 1240 100 1290 100 {}
N 1240 130 1240 160 {}
N 1240 160 1290 160 {}
N 1260 370 1260 390 {}
N 1260 420 1290 420 {}
N 1260 450 1260 470 {}
N 1290 -60 1290 0 {}
N 1290 -60 1320 -60 {}
N 1290 100 1290 160 {}
N 1290 160 1320 160 {}
N 1320 -60 1400 -60 {}
N 1320 50 1360 50 {}
N 1320 160 1400 160 {}
N 1350 420 1380 420 {}
N 1360 0 1360 50 {}
N 1360 50 1360 100 {}
N 1400 -60 1400 -30 {}
N 1400 -60 1450 -60 {}
N 1400 0 1450 0 {}
N 1400 30 1400 50 {}
N 1400 50 1400 70 {}
N 1400 50 1480 50 {}
N 1400 100 1450 100 {}
N 1400 130 1400 160 {}
N 1400 160 1450 160 {}
N 1420 370 1420 390 {}
N 1420 420 1450 420 {}
N 1420 450 1420 470 {}
N 1450 -60 1450 0 {}
N 1450 -60 1480 -60 {}
N 1450 100 1450 160 {}
N 1450 160 1480 160 {}
N 1480 -60 1560 -60 {}
N 1480 50 1520 50 {}
N 1480 160 1560 160 {}
N 1510 420 1540 420 {}
N 1520 0 1520 50 {}
N 1520 50 1520 100 {}
N 1560 -60 1560 -30 {}
N 1560 -60 1610 -60 {}
N 1560 0 1610 0 {}
N 1560 30 1560 50 {}
N 1560 50 1560 70 {}
N 1560 50 1640 50 {}
N 1560 100 1610 100 {}
N 1560 130 1560 160 {}
N 1560 160 1610 160 {}
N 1580 370 1580 390 {}
N 1580 420 1610 420 {}
N 1580 450 1580 470 {}
N 1610 -60 1610 0 {}
N 1610 -60 1640 -60 {}
N 1610 100 1610 160 {}
N 1610 160 1640 160 {}
N 1670 420 1700 420 {}
N 1740 370 1740 390 {}
N 1740 420 1770 420 {}
N 1740 450 1740 470 {}
