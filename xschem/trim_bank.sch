v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=trimb0}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=trimb1}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=trimb2}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=trimb3}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=trimb4}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=trimb5}
C {iopin.sym} -220 -60 0 0 {name=p7 lab=node}
C {iopin.sym} -220 -40 0 0 {name=p8 lab=vss}
T {TRIM BANK} -300 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*1]u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 3 1 {name=l1 lab=trimb0}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=node}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 1 1 {name=l3 lab=trimb0}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*2]u)"
ng="2"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -30 180 -50 {}
C {lab_pin.sym} 180 -50 3 1 {name=l5 lab=trimb1}
N 140 0 120 0 {}
C {lab_pin.sym} 120 0 0 0 {name=l6 lab=node}
N 180 30 180 50 {}
C {lab_pin.sym} 180 50 1 1 {name=l7 lab=trimb1}
N 180 0 200 0 {}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*4]u)"
ng="4"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 -30 340 -50 {}
C {lab_pin.sym} 340 -50 3 1 {name=l9 lab=trimb2}
N 300 0 280 0 {}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=node}
N 340 30 340 50 {}
C {lab_pin.sym} 340 50 1 1 {name=l11 lab=trimb2}
N 340 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*8]u)"
ng="8"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -30 500 -50 {}
C {lab_pin.sym} 500 -50 3 1 {name=l13 lab=trimb3}
N 460 0 440 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l14 lab=node}
N 500 30 500 50 {}
C {lab_pin.sym} 500 50 1 1 {name=l15 lab=trimb3}
N 500 0 520 0 {}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M4
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*16]u)"
ng="16"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 -30 660 -50 {}
C {lab_pin.sym} 660 -50 3 1 {name=l17 lab=trimb4}
N 620 0 600 0 {}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=node}
N 660 30 660 50 {}
C {lab_pin.sym} 660 50 1 1 {name=l19 lab=trimb4}
N 660 0 680 0 {}
C {lab_pin.sym} 680 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5
l="tcleval($tdc(trim_l)u)"
w="tcleval([expr $tdc(trim_unit_w)*32]u)"
ng="32"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {}
C {lab_pin.sym} 820 -50 3 1 {name=l21 lab=trimb5}
N 780 0 760 0 {}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=node}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 1 1 {name=l23 lab=trimb5}
N 820 0 840 0 {}
C {lab_pin.sym} 840 0 0 1 {name=l24 lab=vss}
