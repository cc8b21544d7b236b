v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {opin.sym} -220 -140 0 0 {name=p3 lab=q}
C {iopin.sym} -220 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -220 -100 0 0 {name=p5 lab=vss}
T {SAMPLER} -300 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 3 1 {name=l1 lab=vdd}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=a}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=MPA2
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 160 -30 160 -50 {}
C {lab_pin.sym} 160 -50 3 1 {name=l4 lab=vdd}
N 120 0 100 0 {}
C {lab_pin.sym} 100 0 0 0 {name=l5 lab=yb}
N 160 0 180 0 {}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA1
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 100 -40 100 {}
C {lab_pin.sym} -40 100 0 0 {name=l7 lab=yb}
N 20 100 40 100 {}
C {lab_pin.sym} 40 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA2
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 200 -40 200 {}
C {lab_pin.sym} -40 200 0 0 {name=l9 lab=a}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 1 1 {name=l10 lab=vss}
N 20 200 40 200 {}
C {lab_pin.sym} 40 200 0 1 {name=l11 lab=vss}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 160 30 160 50 {}
N 160 50 20 50 {}
N 160 50 200 50 {}
C {lab_pin.sym} 200 50 0 1 {name=l12 lab=ya}
N 20 130 20 150 {}
N 20 150 20 170 {}
N 20 150 60 150 {}
C {lab_pin.sym} 60 150 0 1 {name=l13 lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPB1
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 -30 340 -50 {}
C {lab_pin.sym} 340 -50 3 1 {name=l14 lab=vdd}
N 300 0 280 0 {}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=b}
N 340 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPB2
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -30 480 -50 {}
C {lab_pin.sym} 480 -50 3 1 {name=l17 lab=vdd}
N 440 0 420 0 {}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=ya}
N 480 0 500 0 {}
C {lab_pin.sym} 500 0 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MNB1
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 100 280 100 {}
C {lab_pin.sym} 280 100 0 0 {name=l20 lab=ya}
N 340 100 360 100 {}
C {lab_pin.sym} 360 100 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNB2
l="tcleval($tdc(nand_l)u)"
w="tcleval($tdc(nand_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 200 280 200 {}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=b}
N 340 230 340 250 {}
C {lab_pin.sym} 340 250 1 1 {name=l23 lab=vss}
N 340 200 360 200 {}
C {lab_pin.sym} 360 200 0 1 {name=l24 lab=vss}
N 340 30 340 50 {}
N 340 50 340 70 {}
N 480 30 480 50 {}
N 480 50 340 50 {}
N 480 50 520 50 {}
C {lab_pin.sym} 520 50 0 1 {name=l25 lab=yb}
N 340 130 340 150 {}
N 340 150 340 170 {}
N 340 150 380 150 {}
C {lab_pin.sym} 380 150 0 1 {name=l26 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MQP
l="tcleval($tdc(out_l)u)"
w="tcleval($tdc(out_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -30 720 -50 {}
C {lab_pin.sym} 720 -50 3 1 {name=l27 lab=vdd}
N 720 0 740 0 {}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MQN
l="tcleval($tdc(out_l)u)"
w="tcleval($tdc(out_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 130 720 150 {}
C {lab_pin.sym} 720 150 1 1 {name=l29 lab=vss}
N 720 100 740 100 {}
C {lab_pin.sym} 740 100 0 1 {name=l30 lab=vss}
N 720 30 720 50 {}
N 720 50 720 70 {}
N 720 50 760 50 {}
N 680 0 680 50 {}
N 680 50 680 100 {}
N 640 50 680 50 {}
C {lab_pin.sym} 640 50 0 0 {name=l31 lab=ya}
C {lab_pin.sym} 760 50 0 1 {name=l32 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MQBP
l="tcleval($tdc(out_l)u)"
w="tcleval($tdc(out_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 920 -50 {}
C {lab_pin.sym} 920 -50 3 1 {name=l33 lab=vdd}
N 920 0 940 0 {}
C {lab_pin.sym} 940 0 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MQBN
l="tcleval($tdc(out_l)u)"
w="tcleval($tdc(out_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 130 920 150 {}
C {lab_pin.sym} 920 150 1 1 {name=l35 lab=vss}
N 920 100 940 100 {}
C {lab_pin.sym} 940 100 0 1 {name=l36 lab=vss}
N 920 30 920 50 {}
N 920 50 920 70 {}
N 920 50 960 50 {}
N 880 0 880 50 {}
N 880 50 880 100 {}
N 840 50 880 50 {}
C {lab_pin.sym} 840 50 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 960 50 0 1 {name=l38 lab=qb}
T {qb balances the load on yb} 860 -120 0 0 0.3 0.3 {}
