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
T {SLOW CHAIN} 60 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MS1P
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(slow_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -30 120 -50 {}
C {lab_pin.sym} 120 -50 3 1 {name=l1 lab=vdd}
N 120 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MS1N
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(slow_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 130 120 150 {}
C {lab_pin.sym} 120 150 1 1 {name=l3 lab=vss}
N 120 100 140 100 {}
C {lab_pin.sym} 140 100 0 1 {name=l4 lab=vss}
N 120 30 120 50 {}
N 120 50 120 70 {}
N 120 50 160 50 {}
N 80 0 80 50 {}
N 80 50 80 100 {}
N 40 50 80 50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MS2P
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(slow_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 240 -30 240 -50 {}
C {lab_pin.sym} 240 -50 3 1 {name=l5 lab=vdd}
N 240 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=MS2N
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(slow_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 240 130 240 150 {}
C {lab_pin.sym} 240 150 1 1 {name=l7 lab=vss}
N 240 100 260 100 {}
C {lab_pin.sym} 260 100 0 1 {name=l8 lab=vss}
N 240 30 240 50 {}
N 240 50 240 70 {}
N 240 50 280 50 {}
N 200 0 200 50 {}
N 200 50 200 100 {}
N 160 50 200 50 {}
C {lab_pin.sym} 40 50 0 0 {name=l9 lab=s_in}
C {lab_pin.sym} 160 50 3 1 {name=l10 lab=s_mid}
C {lab_pin.sym} 280 50 0 1 {name=l11 lab=s_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 50 0 0 {name=MSL
l="tcleval($tdc(slow_load_l)u)"
w="tcleval($tdc(slow_load_w)u)"
ng="tcleval($tdc(slow_load_ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 20 460 0 {}
C {lab_pin.sym} 460 0 3 1 {name=l12 lab=vss}
N 420 50 400 50 {}
C {lab_pin.sym} 400 50 0 0 {name=l13 lab=s_mid}
N 460 80 460 100 {}
C {lab_pin.sym} 460 100 1 1 {name=l14 lab=vss}
N 460 50 480 50 {}
C {lab_pin.sym} 480 50 0 1 {name=l15 lab=vss}
T {slow load} 380 -70 0 0 0.3 0.3 {}
T {FAST CHAIN} 60 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MF1P
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(fast_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 270 120 250 {}
C {lab_pin.sym} 120 250 3 1 {name=l16 lab=vdd}
N 120 300 140 300 {}
C {lab_pin.sym} 140 300 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MF1N
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(fast_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 430 120 450 {}
C {lab_pin.sym} 120 450 1 1 {name=l18 lab=vss}
N 120 400 140 400 {}
C {lab_pin.sym} 140 400 0 1 {name=l19 lab=vss}
N 120 330 120 350 {}
N 120 350 120 370 {}
N 120 350 160 350 {}
N 80 300 80 350 {}
N 80 350 80 400 {}
N 40 350 80 350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MF2P
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(fast_wp)u)"
ng="1"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 240 270 240 250 {}
C {lab_pin.sym} 240 250 3 1 {name=l20 lab=vdd}
N 240 300 260 300 {}
C {lab_pin.sym} 260 300 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=MF2N
l="tcleval($tdc(chain_l)u)"
w="tcleval($tdc(fast_wn)u)"
ng="1"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 240 430 240 450 {}
C {lab_pin.sym} 240 450 1 1 {name=l22 lab=vss}
N 240 400 260 400 {}
C {lab_pin.sym} 260 400 0 1 {name=l23 lab=vss}
N 240 330 240 350 {}
N 240 350 240 370 {}
N 240 350 280 350 {}
N 200 300 200 350 {}
N 200 350 200 400 {}
N 160 350 200 350 {}
C {lab_pin.sym} 40 350 0 0 {name=l24 lab=f_in}
C {lab_pin.sym} 160 350 3 1 {name=l25 lab=f_mid}
C {lab_pin.sym} 280 350 0 1 {name=l26 lab=f_out}
C {trim_bank.sym} 560 350 0 0 {name=xtrim}
N 480 300 460 300 {}
C {lab_pin.sym} 460 300 0 0 {name=l27 lab=trimb0}
N 480 320 460 320 {}
C {lab_pin.sym} 460 320 0 0 {name=l28 lab=trimb1}
N 480 340 460 340 {}
C {lab_pin.sym} 460 340 0 0 {name=l29 lab=trimb2}
N 480 360 460 360 {}
C {lab_pin.sym} 460 360 0 0 {name=l30 lab=trimb3}
N 480 380 460 380 {}
C {lab_pin.sym} 460 380 0 0 {name=l31 lab=trimb4}
N 480 400 460 400 {}
C {lab_pin.sym} 460 400 0 0 {name=l32 lab=trimb5}
N 640 300 660 300 {}
C {lab_pin.sym} 660 300 0 1 {name=l33 lab=f_mid}
N 640 320 660 320 {}
C {lab_pin.sym} 660 320 0 1 {name=l34 lab=vss}
C {sampler.sym} 800 150 0 0 {name=xsamp}
N 730 130 710 130 {}
C {lab_pin.sym} 710 130 0 0 {name=l35 lab=s_out}
N 730 150 710 150 {}
C {lab_pin.sym} 710 150 0 0 {name=l36 lab=f_out}
N 870 130 890 130 {}
C {lab_pin.sym} 890 130 0 1 {name=l37 lab=q}
N 870 150 890 150 {}
C {lab_pin.sym} 890 150 0 1 {name=l38 lab=vdd}
N 870 170 890 170 {}
C {lab_pin.sym} 890 170 0 1 {name=l39 lab=vss}
