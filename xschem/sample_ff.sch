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
T {INPUT AND CLOCK} 40 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 110 0 0 {name=l1 lab=d}
C {lab_pin.sym} 200 110 0 1 {name=l2 lab=a}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 220 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MCP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=MCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 110 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 460 110 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 220 0 0 {name=l8 lab=vss}
T {MASTER} 600 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 110 0 0 {name=MT1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 110 0 0 {name=MT1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 50 0 0 {name=l9 lab=a}
C {lab_pin.sym} 960 170 0 1 {name=l10 lab=m1}
C {lab_pin.sym} 620 110 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 820 110 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 710 110 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 910 110 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=MM1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MM1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 110 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 1200 110 0 1 {name=l16 lab=m2}
C {lab_pin.sym} 1040 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 60 0 0 {name=MF1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 160 0 0 {name=MF1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 110 0 0 {name=l19 lab=m2}
C {lab_pin.sym} 1460 110 0 1 {name=l20 lab=m3}
C {lab_pin.sym} 1300 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1300 220 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 110 0 0 {name=MTF1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 110 0 0 {name=MTF1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 50 0 0 {name=l23 lab=m3}
C {lab_pin.sym} 1920 170 0 1 {name=l24 lab=m1}
C {lab_pin.sym} 1580 110 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 1780 110 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 1670 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1870 110 0 1 {name=l28 lab=vdd}
T {SLAVE} 40 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 610 0 0 {name=MT2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 610 0 0 {name=MT2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 550 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 400 670 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 60 610 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 260 610 0 0 {name=l32 lab=clkb}
C {lab_pin.sym} 150 610 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 350 610 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 560 0 0 {name=MS1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 660 0 0 {name=MS1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 610 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 640 610 0 1 {name=l36 lab=s2}
C {lab_pin.sym} 480 500 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=MF2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MF2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 610 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 900 610 0 1 {name=l40 lab=s3}
C {lab_pin.sym} 740 500 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 610 0 0 {name=MTF2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 610 0 0 {name=MTF2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 550 0 0 {name=l43 lab=s3}
C {lab_pin.sym} 1360 670 0 1 {name=l44 lab=s1}
C {lab_pin.sym} 1020 610 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 1220 610 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1110 610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1310 610 0 1 {name=l48 lab=vdd}
T {OUTPUT} 1440 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 560 0 0 {name=MQP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MQN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 610 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 1600 610 0 1 {name=l50 lab=q}
C {lab_pin.sym} 1440 500 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1440 720 0 0 {name=l52 lab=vss}
N 40 0 120 0 {}
N 40 110 80 110 {}
N 40 220 120 220 {}
N 80 60 80 110 {}
N 80 110 80 160 {}
N 120 0 120 30 {}
N 120 0 170 0 {}
N 120 60 170 60 {}
N 170 0 170 60 {}
N 120 90 120 110 {}
N 120 110 120 130 {}
N 120 110 200 110 {}
N 120 160 170 160 {}
N 120 190 120 220 {}
N 120 220 170 220 {}
N 170 160 170 220 {}
N 300 0 380 0 {}
N 300 110 340 110 {}
N 300 220 380 220 {}
N 340 60 340 110 {}
N 340 110 340 160 {}
N 380 0 380 30 {}
N 380 0 430 0 {}
N 380 60 430 60 {}
N 430 0 430 60 {}
N 380 90 380 110 {}
N 380 110 380 130 {}
N 380 110 460 110 {}
N 380 160 430 160 {}
N 380 190 380 220 {}
N 380 220 430 220 {}
N 430 160 430 220 {}
N 600 50 680 50 {}
N 680 50 680 80 {}
N 680 50 880 50 {}
N 880 50 880 80 {}
N 680 140 680 170 {}
N 680 170 880 170 {}
N 880 140 880 170 {}
N 880 170 960 170 {}
N 620 110 640 110 {}
N 820 110 840 110 {}
N 680 110 710 110 {}
N 880 110 910 110 {}
N 1040 0 1120 0 {}
N 1040 110 1080 110 {}
N 1040 220 1120 220 {}
N 1080 60 1080 110 {}
N 1080 110 1080 160 {}
N 1120 0 1120 30 {}
N 1120 0 1170 0 {}
N 1120 60 1170 60 {}
N 1170 0 1170 60 {}
N 1120 90 1120 110 {}
N 1120 110 1120 130 {}
N 1120 110 1200 110 {}
N 1120 160 1170 160 {}
N 1120 190 1120 220 {}
N 1120 220 1170 220 {}
N 1170 160 1170 220 {}
N 1300 0 1380 0 {}
N 1300 110 1340 110 {}
N 1300 220 1380 220 {}
N 1340 60 1340 110 {}
N 1340 110 1340 160 {}
N 1380 0 1380 30 {}
N 1380 0 1430 0 {}
N 1380 60 1430 60 {}
N 1430 0 1430 60 {}
N 1380 90 1380 110 {}
N 1380 110 1380 130 {}
N 1380 110 1460 110 {}
N 1380 160 1430 160 {}
N 1380 190 1380 220 {}
N 1380 220 1430 220 {}
N 1430 160 1430 220 {}
N 1560 50 1640 50 {}
N 1640 50 1640 80 {}
N 1640 50 1840 50 {}
N 1840 50 1840 80 {}
N 1640 140 1640 170 {}
N 1640 170 1840 170 {}
N 1840 140 1840 170 {}
N 1840 170 1920 170 {}
N 1580 110 1600 110 {}
N 1780 110 1800 110 {}
N 1640 110 1670 110 {}
N 1840 110 1870 110 {}
N 40 550 120 550 {}
N 120 550 120 580 {}
N 120 550 320 550 {}
N 320 550 320 580 {}
N 120 640 120 670 {}
N 120 670 320 670 {}
N 320 640 320 670 {}
N 320 670 400 670 {}
N 60 610 80 610 {}
N 260 610 280 610 {}
N 120 610 150 610 {}
N 320 610 350 610 {}
N 480 500 560 500 {}
N 480 610 520 610 {}
N 480 720 560 720 {}
N 520 560 520 610 {}
N 520 610 520 660 {}
N 560 500 560 530 {}
N 560 500 610 500 {}
N 560 560 610 560 {}
N 610 500 610 560 {}
N 560 590 560 610 {}
N 560 610 560 630 {}
N 560 610 640 610 {}
N 560 660 610 660 {}
N 560 690 560 720 {}
N 560 720 610 720 {}
N 610 660 610 720 {}
N 740 500 820 500 {}
N 740 610 780 610 {}
N 740 720 820 720 {}
N 780 560 780 610 {}
N 780 610 780 660 {}
N 820 500 820 530 {}
N 820 500 870 500 {}
N 820 560 870 560 {}
N 870 500 870 560 {}
N 820 590 820 610 {}
N 820 610 820 630 {}
N 820 610 900 610 {}
N 820 660 870 660 {}
N 820 690 820 720 {}
N 820 720 870 720 {}
N 870 660 870 720 {}
N 1000 550 1080 550 {}
N 1080 550 1080 580 {}
N 1080 550 1280 550 {}
N 1280 550 1280 580 {}
N 1080 640 1080 670 {}
N 1080 670 1280 670 {}
N 1280 640 1280 670 {}
N 1280 670 1360 670 {}
N 1020 610 1040 610 {}
N 1220 610 1240 610 {}
N 1080 610 1110 610 {}
N 1280 610 1310 610 {}
N 1440 500 1520 500 {}
N 1440 610 1480 610 {}
N 1440 720 1520 720 {}
N 1480 560 1480 610 {}
N 1480 610 1480 660 {}
N 1520 500 1520 530 {}
N 1520 500 1570 500 {}
N 1520 560 1570 560 {}
N 1570 500 1570 560 {}
N 1520 590 1520 610 {}
N 1520 610 1520 630 {}
N 1520 610 1600 610 {}
N 1520 660 1570 660 {}
N 1520 690 1520 720 {}
N 1520 720 1570 720 {}
N 1570 660 1570 720 {}
