v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=start}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=stop}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=rdc_cal}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=cal_edge}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=clear}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=sample_clk}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=rdc_out}
C {opin.sym} -320 -240 0 0 {name=p9 lab=rdc_in}
C {opin.sym} -320 -220 0 0 {name=p10 lab=s_out}
C {opin.sym} -320 -200 0 0 {name=p11 lab=f_out}
C {opin.sym} -320 -180 0 0 {name=p12 lab=cal_start_q}
C {opin.sym} -320 -160 0 0 {name=p13 lab=cal_stop_q}
C {iopin.sym} -320 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -320 -120 0 0 {name=p15 lab=vss}
T {CALIBRATION GATE} 40 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MGAP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 50 60 0 0 {name=l1 lab=cal_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 60 0 0 {name=MGAP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 230 60 0 0 {name=l2 lab=cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MGAN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 50 180 0 0 {name=l3 lab=cal_edge}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MGAN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 50 280 0 0 {name=l4 lab=cal}
C {lab_pin.sym} 120 230 0 0 {name=l5 lab=g_n}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 40 340 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 390 120 0 1 {name=l8 lab=g_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 110 0 0 {name=l9 lab=g_b}
C {lab_pin.sym} 660 110 0 1 {name=l10 lab=rdc_in}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 60 0 0 {name=MDCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=MDCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 110 0 0 {name=l13 lab=rdc_cal}
C {lab_pin.sym} 960 110 0 1 {name=l14 lab=d0b}
C {lab_pin.sym} 800 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 220 0 0 {name=l16 lab=vss}
T {REPLICA} 40 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 560 0 0 {name=MRA1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MRA1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MRB1P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MRB1N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=MRA2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MRA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 560 0 0 {name=MRB2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 660 0 0 {name=MRB2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 560 0 0 {name=MRA3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 660 0 0 {name=MRA3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MRB3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MRB3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 560 0 0 {name=MRA4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 660 0 0 {name=MRA4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 560 0 0 {name=MRB4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 660 0 0 {name=MRB4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 560 0 0 {name=MRA5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 660 0 0 {name=MRA5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 560 0 0 {name=MRB5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 660 0 0 {name=MRB5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 610 0 0 {name=l17 lab=rep_in}
C {lab_pin.sym} 200 610 3 1 {name=l18 lab=rc1}
C {lab_pin.sym} 360 610 3 1 {name=l19 lab=rd1}
C {lab_pin.sym} 520 610 3 1 {name=l20 lab=rc2}
C {lab_pin.sym} 680 610 3 1 {name=l21 lab=rd2}
C {lab_pin.sym} 840 610 3 1 {name=l22 lab=rc3}
C {lab_pin.sym} 1000 610 3 1 {name=l23 lab=rd3}
C {lab_pin.sym} 1160 610 3 1 {name=l24 lab=rc4}
C {lab_pin.sym} 1320 610 3 1 {name=l25 lab=rd4}
C {lab_pin.sym} 1480 610 3 1 {name=l26 lab=rc5}
C {lab_pin.sym} 1640 610 0 1 {name=l27 lab=rep_out}
C {lab_pin.sym} 40 500 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 40 720 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 870 0 0 {name=MRL1
l=0.23u
w=18.88u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 820 3 1 {name=l30 lab=vdd}
C {lab_pin.sym} 240 920 1 1 {name=l31 lab=vdd}
C {lab_pin.sym} 170 870 0 0 {name=l32 lab=rc1}
C {lab_pin.sym} 270 870 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 870 0 0 {name=MRL2
l=0.35u
w=9.85u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 820 3 1 {name=l34 lab=vdd}
C {lab_pin.sym} 560 920 1 1 {name=l35 lab=vdd}
C {lab_pin.sym} 490 870 0 0 {name=l36 lab=rc2}
C {lab_pin.sym} 590 870 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 870 0 0 {name=MRL3
l=0.35u
w=13.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 820 3 1 {name=l38 lab=vdd}
C {lab_pin.sym} 880 920 1 1 {name=l39 lab=vdd}
C {lab_pin.sym} 810 870 0 0 {name=l40 lab=rc3}
C {lab_pin.sym} 910 870 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 870 0 0 {name=MRL4
l=0.35u
w=13.32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 820 3 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1200 920 1 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1130 870 0 0 {name=l44 lab=rc4}
C {lab_pin.sym} 1230 870 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 870 0 0 {name=MRL5
l=0.35u
w=13.32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 820 3 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1520 920 1 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1450 870 0 0 {name=l48 lab=rc5}
C {lab_pin.sym} 1550 870 0 1 {name=l49 lab=vss}
T {D0 PAIRS} 40 1030 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=MXSP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MXSN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1160 0 0 {name=MESP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=MESN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 1210 0 0 {name=l50 lab=rep_out}
C {lab_pin.sym} 200 1210 3 1 {name=l51 lab=x_s}
C {lab_pin.sym} 360 1210 0 1 {name=l52 lab=e_s}
C {lab_pin.sym} 40 1100 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 40 1320 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1210 0 0 {name=MDS
l=0.35u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1160 3 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 1260 1 1 {name=l56 lab=vss}
C {lab_pin.sym} 470 1210 0 0 {name=l57 lab=x_s}
C {lab_pin.sym} 570 1210 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1160 0 0 {name=MXFP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=MXFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1160 0 0 {name=MEFP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1260 0 0 {name=MEFN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1210 0 0 {name=l59 lab=rdc_out}
C {lab_pin.sym} 900 1210 3 1 {name=l60 lab=x_f}
C {lab_pin.sym} 1060 1210 0 1 {name=l61 lab=e_f}
C {lab_pin.sym} 740 1100 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 740 1320 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1210 0 0 {name=MDF
l=0.35u
w=31.2u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1160 3 1 {name=l64 lab=d0b}
C {lab_pin.sym} 1240 1260 1 1 {name=l65 lab=d0b}
C {lab_pin.sym} 1170 1210 0 0 {name=l66 lab=x_f}
C {lab_pin.sym} 1270 1210 0 1 {name=l67 lab=vss}
T {START BRANCH} 40 1430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MBSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1660 0 0 {name=MBSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 1610 0 0 {name=l68 lab=start}
C {lab_pin.sym} 200 1610 0 1 {name=l69 lab=start_b}
C {lab_pin.sym} 40 1500 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 40 1720 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=MMSP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 350 1560 0 0 {name=l72 lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1660 0 0 {name=MMSP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 350 1660 0 0 {name=l73 lab=start_b}
C {lab_pin.sym} 420 1610 0 0 {name=l74 lab=sm_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1780 0 0 {name=MMSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 1780 0 0 {name=l75 lab=cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1780 0 0 {name=MMSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 530 1780 0 0 {name=l76 lab=start_b}
C {lab_pin.sym} 340 1500 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 340 1840 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 690 1720 0 1 {name=l79 lab=sm}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1560 0 0 {name=MQBSP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 1560 0 0 {name=l80 lab=q_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1660 0 0 {name=MQBSP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 1660 0 0 {name=l81 lab=e_s}
C {lab_pin.sym} 880 1610 0 0 {name=l82 lab=qb_s_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1760 0 0 {name=MQBSP3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 1760 0 0 {name=l83 lab=sm}
C {lab_pin.sym} 880 1710 0 0 {name=l84 lab=qb_s_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1880 0 0 {name=MQBSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 810 1880 0 0 {name=l85 lab=q_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1880 0 0 {name=MQBSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 990 1880 0 0 {name=l86 lab=e_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1880 0 0 {name=MQBSN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 1880 0 0 {name=l87 lab=sm}
C {lab_pin.sym} 800 1500 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 800 1940 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1330 1820 0 1 {name=l90 lab=qb_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MQSP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 1560 0 0 {name=l91 lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1660 0 0 {name=MQSP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 1660 0 0 {name=l92 lab=clear}
C {lab_pin.sym} 1520 1610 0 0 {name=l93 lab=q_s_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=MQSP3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 1760 0 0 {name=l94 lab=qb_s}
C {lab_pin.sym} 1520 1710 0 0 {name=l95 lab=q_s_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1880 0 0 {name=MQSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 1880 0 0 {name=l96 lab=cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1880 0 0 {name=MQSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1630 1880 0 0 {name=l97 lab=clear}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1880 0 0 {name=MQSN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1810 1880 0 0 {name=l98 lab=qb_s}
C {lab_pin.sym} 1440 1500 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1440 1940 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1970 1820 0 1 {name=l101 lab=q_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1560 0 0 {name=MDRSP
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1660 0 0 {name=MDRSN
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1610 0 0 {name=l102 lab=qb_s}
C {lab_pin.sym} 2260 1610 0 1 {name=l103 lab=s_out}
C {lab_pin.sym} 2100 1500 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2100 1720 0 0 {name=l105 lab=vss}
T {STOP BRANCH} 40 2030 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2160 0 0 {name=MBFP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2260 0 0 {name=MBFN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 2210 0 0 {name=l106 lab=stop}
C {lab_pin.sym} 200 2210 0 1 {name=l107 lab=stop_b}
C {lab_pin.sym} 40 2100 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 40 2320 0 0 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2160 0 0 {name=MMFP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 350 2160 0 0 {name=l110 lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2260 0 0 {name=MMFP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 350 2260 0 0 {name=l111 lab=stop_b}
C {lab_pin.sym} 420 2210 0 0 {name=l112 lab=pm_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2380 0 0 {name=MMFN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 2380 0 0 {name=l113 lab=cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2380 0 0 {name=MMFN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 530 2380 0 0 {name=l114 lab=stop_b}
C {lab_pin.sym} 340 2100 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 340 2440 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 690 2320 0 1 {name=l117 lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2160 0 0 {name=MQBFP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 2160 0 0 {name=l118 lab=q_f}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2260 0 0 {name=MQBFP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 2260 0 0 {name=l119 lab=e_f}
C {lab_pin.sym} 880 2210 0 0 {name=l120 lab=qb_f_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2360 0 0 {name=MQBFP3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 810 2360 0 0 {name=l121 lab=pm}
C {lab_pin.sym} 880 2310 0 0 {name=l122 lab=qb_f_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2480 0 0 {name=MQBFN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 810 2480 0 0 {name=l123 lab=q_f}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2480 0 0 {name=MQBFN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 990 2480 0 0 {name=l124 lab=e_f}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2480 0 0 {name=MQBFN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 2480 0 0 {name=l125 lab=pm}
C {lab_pin.sym} 800 2100 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 800 2540 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1330 2420 0 1 {name=l128 lab=qb_f}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2160 0 0 {name=MQFP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 2160 0 0 {name=l129 lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2260 0 0 {name=MQFP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 2260 0 0 {name=l130 lab=clear}
C {lab_pin.sym} 1520 2210 0 0 {name=l131 lab=q_f_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2360 0 0 {name=MQFP3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 2360 0 0 {name=l132 lab=qb_f}
C {lab_pin.sym} 1520 2310 0 0 {name=l133 lab=q_f_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2480 0 0 {name=MQFN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 2480 0 0 {name=l134 lab=cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2480 0 0 {name=MQFN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1630 2480 0 0 {name=l135 lab=clear}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2480 0 0 {name=MQFN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1810 2480 0 0 {name=l136 lab=qb_f}
C {lab_pin.sym} 1440 2100 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1440 2540 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1970 2420 0 1 {name=l139 lab=q_f}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2160 0 0 {name=MDRFP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2260 0 0 {name=MDRFN
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 2210 0 0 {name=l140 lab=qb_f}
C {lab_pin.sym} 2260 2210 0 1 {name=l141 lab=f_out}
C {lab_pin.sym} 2100 2100 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2100 2320 0 0 {name=l143 lab=vss}
T {SAMPLING FLIP-FLOPS} 40 2630 0 0 0.4 0.4 {}
C {sample_ff.sym} 200 2740 0 0 {name=XFS}
C {lab_pin.sym} 110 2720 0 0 {name=l144 lab=s_out}
C {lab_pin.sym} 110 2740 0 0 {name=l145 lab=sample_clk}
C {lab_pin.sym} 290 2720 0 1 {name=l146 lab=cal_start_q}
C {lab_pin.sym} 290 2740 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 290 2760 0 1 {name=l148 lab=vss}
C {sample_ff.sym} 500 2740 0 0 {name=XFF}
C {lab_pin.sym} 410 2720 0 0 {name=l149 lab=f_out}
C {lab_pin.sym} 410 2740 0 0 {name=l150 lab=sample_clk}
C {lab_pin.sym} 590 2720 0 1 {name=l151 lab=cal_stop_q}
C {lab_pin.sym} 590 2740 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 590 2760 0 1 {name=l153 lab=vss}
N 40 0 120 0 {}
N 40 340 120 340 {}
N 40 500 120 500 {}
N 40 610 80 610 {}
N 40 720 120 720 {}
N 40 1100 120 1100 {}
N 40 1210 80 1210 {}
N 40 1320 120 1320 {}
N 40 1500 120 1500 {}
N 40 1610 80 1610 {}
N 40 1720 120 1720 {}
N 40 2100 120 2100 {}
N 40 2210 80 2210 {}
N 40 2320 120 2320 {}
N 50 60 80 60 {}
N 50 180 80 180 {}
N 50 280 80 280 {}
N 80 560 80 610 {}
N 80 610 80 660 {}
N 80 1160 80 1210 {}
N 80 1210 80 1260 {}
N 80 1560 80 1610 {}
N 80 1610 80 1660 {}
N 80 2160 80 2210 {}
N 80 2210 80 2260 {}
N 110 2720 130 2720 {}
N 110 2740 130 2740 {}
N 120 0 120 30 {}
N 120 0 150 0 {}
N 120 60 150 60 {}
N 120 90 120 120 {}
N 120 120 120 150 {}
N 120 120 300 120 {}
N 120 180 150 180 {}
N 120 210 120 230 {}
N 120 230 120 250 {}
N 120 280 150 280 {}
N 120 310 120 340 {}
N 120 340 150 340 {}
N 120 500 120 530 {}
N 120 500 170 500 {}
N 120 560 170 560 {}
N 120 590 120 610 {}
N 120 610 120 630 {}
N 120 610 200 610 {}
N 120 660 170 660 {}
N 120 690 120 720 {}
N 120 720 170 720 {}
N 120 1100 120 1130 {}
N 120 1100 170 1100 {}
N 120 1160 170 1160 {}
N 120 1190 120 1210 {}
N 120 1210 120 1230 {}
N 120 1210 200 1210 {}
N 120 1260 170 1260 {}
N 120 1290 120 1320 {}
N 120 1320 170 1320 {}
N 120 1500 120 1530 {}
N 120 1500 170 1500 {}
N 120 1560 170 1560 {}
N 120 1590 120 1610 {}
N 120 1610 120 1630 {}
N 120 1610 200 1610 {}
N 120 1660 170 1660 {}
N 120 1690 120 1720 {}
N 120 1720 170 1720 {}
N 120 2100 120 2130 {}
N 120 2100 170 2100 {}
N 120 2160 170 2160 {}
N 120 2190 120 2210 {}
N 120 2210 120 2230 {}
N 120 2210 200 2210 {}
N 120 2260 170 2260 {}
N 120 2290 120 2320 {}
N 120 2320 170 2320 {}
N 150 0 150 60 {}
N 150 0 300 0 {}
N 150 180 150 280 {}
N 150 280 150 340 {}
N 150 340 330 340 {}
N 170 500 170 560 {}
N 170 500 200 500 {}
N 170 660 170 720 {}
N 170 720 200 720 {}
N 170 870 200 870 {}
N 170 1100 170 1160 {}
N 170 1100 200 1100 {}
N 170 1260 170 1320 {}
N 170 1320 200 1320 {}
N 170 1500 170 1560 {}
N 170 1500 200 1500 {}
N 170 1660 170 1720 {}
N 170 1720 200 1720 {}
N 170 2100 170 2160 {}
N 170 2100 200 2100 {}
N 170 2260 170 2320 {}
N 170 2320 200 2320 {}
N 200 500 280 500 {}
N 200 610 240 610 {}
N 200 720 280 720 {}
N 200 1100 280 1100 {}
N 200 1210 240 1210 {}
N 200 1320 280 1320 {}
N 230 60 260 60 {}
N 240 560 240 610 {}
N 240 610 240 660 {}
N 240 820 240 840 {}
N 240 870 270 870 {}
N 240 900 240 920 {}
N 240 1160 240 1210 {}
N 240 1210 240 1260 {}
N 270 2720 290 2720 {}
N 270 2740 290 2740 {}
N 270 2760 290 2760 {}
N 280 500 280 530 {}
N 280 500 330 500 {}
N 280 560 330 560 {}
N 280 590 280 610 {}
N 280 610 280 630 {}
N 280 610 360 610 {}
N 280 660 330 660 {}
N 280 690 280 720 {}
N 280 720 330 720 {}
N 280 1100 280 1130 {}
N 280 1100 330 1100 {}
N 280 1160 330 1160 {}
N 280 1190 280 1210 {}
N 280 1210 280 1230 {}
N 280 1210 360 1210 {}
N 280 1260 330 1260 {}
N 280 1290 280 1320 {}
N 280 1320 330 1320 {}
N 300 0 300 30 {}
N 300 0 330 0 {}
N 300 60 330 60 {}
N 300 90 300 120 {}
N 300 120 390 120 {}
N 330 0 330 60 {}
N 330 500 330 560 {}
N 330 500 360 500 {}
N 330 660 330 720 {}
N 330 720 360 720 {}
N 330 1100 330 1160 {}
N 330 1100 360 1100 {}
N 330 1260 330 1320 {}
N 330 1320 360 1320 {}
N 340 1500 420 1500 {}
N 340 1840 420 1840 {}
N 340 2100 420 2100 {}
N 340 2440 420 2440 {}
N 350 1560 380 1560 {}
N 350 1660 380 1660 {}
N 350 1780 380 1780 {}
N 350 2160 380 2160 {}
N 350 2260 380 2260 {}
N 350 2380 380 2380 {}
N 360 500 440 500 {}
N 360 610 400 610 {}
N 360 720 440 720 {}
N 400 560 400 610 {}
N 400 610 400 660 {}
N 410 2720 430 2720 {}
N 410 2740 430 2740 {}
N 420 1500 420 1530 {}
N 420 1500 450 1500 {}
N 420 1560 450 1560 {}
N 420 1590 420 1610 {}
N 420 1610 420 1630 {}
N 420 1660 450 1660 {}
N 420 1690 420 1720 {}
N 420 1720 420 1750 {}
N 420 1720 600 1720 {}
N 420 1780 450 1780 {}
N 420 1810 420 1840 {}
N 420 1840 450 1840 {}
N 420 2100 420 2130 {}
N 420 2100 450 2100 {}
N 420 2160 450 2160 {}
N 420 2190 420 2210 {}
N 420 2210 420 2230 {}
N 420 2260 450 2260 {}
N 420 2290 420 2320 {}
N 420 2320 420 2350 {}
N 420 2320 600 2320 {}
N 420 2380 450 2380 {}
N 420 2410 420 2440 {}
N 420 2440 450 2440 {}
N 440 500 440 530 {}
N 440 500 490 500 {}
N 440 560 490 560 {}
N 440 590 440 610 {}
N 440 610 440 630 {}
N 440 610 520 610 {}
N 440 660 490 660 {}
N 440 690 440 720 {}
N 440 720 490 720 {}
N 450 1500 450 1560 {}
N 450 1560 450 1660 {}
N 450 1780 450 1840 {}
N 450 1840 600 1840 {}
N 450 2100 450 2160 {}
N 450 2160 450 2260 {}
N 450 2380 450 2440 {}
N 450 2440 600 2440 {}
N 470 1210 500 1210 {}
N 490 500 490 560 {}
N 490 500 520 500 {}
N 490 660 490 720 {}
N 490 720 520 720 {}
N 490 870 520 870 {}
N 500 0 580 0 {}
N 500 110 540 110 {}
N 500 220 580 220 {}
N 520 500 600 500 {}
N 520 610 560 610 {}
N 520 720 600 720 {}
N 530 1780 560 1780 {}
N 530 2380 560 2380 {}
N 540 60 540 110 {}
N 540 110 540 160 {}
N 540 1160 540 1180 {}
N 540 1210 570 1210 {}
N 540 1240 540 1260 {}
N 560 560 560 610 {}
N 560 610 560 660 {}
N 560 820 560 840 {}
N 560 870 590 870 {}
N 560 900 560 920 {}
N 570 2720 590 2720 {}
N 570 2740 590 2740 {}
N 570 2760 590 2760 {}
N 580 0 580 30 {}
N 580 0 630 0 {}
N 580 60 630 60 {}
N 580 90 580 110 {}
N 580 110 580 130 {}
N 580 110 660 110 {}
N 580 160 630 160 {}
N 580 190 580 220 {}
N 580 220 630 220 {}
N 600 500 600 530 {}
N 600 500 650 500 {}
N 600 560 650 560 {}
N 600 590 600 610 {}
N 600 610 600 630 {}
N 600 610 680 610 {}
N 600 660 650 660 {}
N 600 690 600 720 {}
N 600 720 650 720 {}
N 600 1720 600 1750 {}
N 600 1720 690 1720 {}
N 600 1780 630 1780 {}
N 600 1810 600 1840 {}
N 600 1840 630 1840 {}
N 600 2320 600 2350 {}
N 600 2320 690 2320 {}
N 600 2380 630 2380 {}
N 600 2410 600 2440 {}
N 600 2440 630 2440 {}
N 630 0 630 60 {}
N 630 0 660 0 {}
N 630 160 630 220 {}
N 630 220 660 220 {}
N 630 1780 630 1840 {}
N 630 2380 630 2440 {}
N 650 500 650 560 {}
N 650 500 680 500 {}
N 650 660 650 720 {}
N 650 720 680 720 {}
N 680 500 760 500 {}
N 680 610 720 610 {}
N 680 720 760 720 {}
N 720 560 720 610 {}
N 720 610 720 660 {}
N 740 1100 820 1100 {}
N 740 1210 780 1210 {}
N 740 1320 820 1320 {}
N 760 500 760 530 {}
N 760 500 810 500 {}
N 760 560 810 560 {}
N 760 590 760 610 {}
N 760 610 760 630 {}
N 760 610 840 610 {}
N 760 660 810 660 {}
N 760 690 760 720 {}
N 760 720 810 720 {}
N 780 1160 780 1210 {}
N 780 1210 780 1260 {}
N 800 0 880 0 {}
N 800 110 840 110 {}
N 800 220 880 220 {}
N 800 1500 880 1500 {}
N 800 1940 880 1940 {}
N 800 2100 880 2100 {}
N 800 2540 880 2540 {}
N 810 500 810 560 {}
N 810 500 840 500 {}
N 810 660 810 720 {}
N 810 720 840 720 {}
N 810 870 840 870 {}
N 810 1560 840 1560 {}
N 810 1660 840 1660 {}
N 810 1760 840 1760 {}
N 810 1880 840 1880 {}
N 810 2160 840 2160 {}
N 810 2260 840 2260 {}
N 810 2360 840 2360 {}
N 810 2480 840 2480 {}
N 820 1100 820 1130 {}
N 820 1100 870 1100 {}
N 820 1160 870 1160 {}
N 820 1190 820 1210 {}
N 820 1210 820 1230 {}
N 820 1210 900 1210 {}
N 820 1260 870 1260 {}
N 820 1290 820 1320 {}
N 820 1320 870 1320 {}
N 840 60 840 110 {}
N 840 110 840 160 {}
N 840 500 920 500 {}
N 840 610 880 610 {}
N 840 720 920 720 {}
N 870 1100 870 1160 {}
N 870 1100 900 1100 {}
N 870 1260 870 1320 {}
N 870 1320 900 1320 {}
N 880 0 880 30 {}
N 880 0 930 0 {}
N 880 60 930 60 {}
N 880 90 880 110 {}
N 880 110 880 130 {}
N 880 110 960 110 {}
N 880 160 930 160 {}
N 880 190 880 220 {}
N 880 220 930 220 {}
N 880 560 880 610 {}
N 880 610 880 660 {}
N 880 820 880 840 {}
N 880 870 910 870 {}
N 880 900 880 920 {}
N 880 1500 880 1530 {}
N 880 1500 910 1500 {}
N 880 1560 910 1560 {}
N 880 1590 880 1610 {}
N 880 1610 880 1630 {}
N 880 1660 910 1660 {}
N 880 1690 880 1710 {}
N 880 1710 880 1730 {}
N 880 1760 910 1760 {}
N 880 1790 880 1820 {}
N 880 1820 880 1850 {}
N 880 1820 1060 1820 {}
N 880 1880 910 1880 {}
N 880 1910 880 1940 {}
N 880 1940 910 1940 {}
N 880 2100 880 2130 {}
N 880 2100 910 2100 {}
N 880 2160 910 2160 {}
N 880 2190 880 2210 {}
N 880 2210 880 2230 {}
N 880 2260 910 2260 {}
N 880 2290 880 2310 {}
N 880 2310 880 2330 {}
N 880 2360 910 2360 {}
N 880 2390 880 2420 {}
N 880 2420 880 2450 {}
N 880 2420 1060 2420 {}
N 880 2480 910 2480 {}
N 880 2510 880 2540 {}
N 880 2540 910 2540 {}
N 900 1100 980 1100 {}
N 900 1210 940 1210 {}
N 900 1320 980 1320 {}
N 910 1500 910 1560 {}
N 910 1560 910 1660 {}
N 910 1660 910 1760 {}
N 910 1880 910 1940 {}
N 910 1940 1060 1940 {}
N 910 2100 910 2160 {}
N 910 2160 910 2260 {}
N 910 2260 910 2360 {}
N 910 2480 910 2540 {}
N 910 2540 1060 2540 {}
N 920 500 920 530 {}
N 920 500 970 500 {}
N 920 560 970 560 {}
N 920 590 920 610 {}
N 920 610 920 630 {}
N 920 610 1000 610 {}
N 920 660 970 660 {}
N 920 690 920 720 {}
N 920 720 970 720 {}
N 930 0 930 60 {}
N 930 0 960 0 {}
N 930 160 930 220 {}
N 930 220 960 220 {}
N 940 1160 940 1210 {}
N 940 1210 940 1260 {}
N 970 500 970 560 {}
N 970 500 1000 500 {}
N 970 660 970 720 {}
N 970 720 1000 720 {}
N 980 1100 980 1130 {}
N 980 1100 1030 1100 {}
N 980 1160 1030 1160 {}
N 980 1190 980 1210 {}
N 980 1210 980 1230 {}
N 980 1210 1060 1210 {}
N 980 1260 1030 1260 {}
N 980 1290 980 1320 {}
N 980 1320 1030 1320 {}
N 990 1880 1020 1880 {}
N 990 2480 1020 2480 {}
N 1000 500 1080 500 {}
N 1000 610 1040 610 {}
N 1000 720 1080 720 {}
N 1030 1100 1030 1160 {}
N 1030 1100 1060 1100 {}
N 1030 1260 1030 1320 {}
N 1030 1320 1060 1320 {}
N 1040 560 1040 610 {}
N 1040 610 1040 660 {}
N 1060 1820 1060 1850 {}
N 1060 1820 1240 1820 {}
N 1060 1880 1090 1880 {}
N 1060 1910 1060 1940 {}
N 1060 1940 1090 1940 {}
N 1060 2420 1060 2450 {}
N 1060 2420 1240 2420 {}
N 1060 2480 1090 2480 {}
N 1060 2510 1060 2540 {}
N 1060 2540 1090 2540 {}
N 1080 500 1080 530 {}
N 1080 500 1130 500 {}
N 1080 560 1130 560 {}
N 1080 590 1080 610 {}
N 1080 610 1080 630 {}
N 1080 610 1160 610 {}
N 1080 660 1130 660 {}
N 1080 690 1080 720 {}
N 1080 720 1130 720 {}
N 1090 1880 1090 1940 {}
N 1090 1940 1240 1940 {}
N 1090 2480 1090 2540 {}
N 1090 2540 1240 2540 {}
N 1130 500 1130 560 {}
N 1130 500 1160 500 {}
N 1130 660 1130 720 {}
N 1130 720 1160 720 {}
N 1130 870 1160 870 {}
N 1160 500 1240 500 {}
N 1160 610 1200 610 {}
N 1160 720 1240 720 {}
N 1170 1210 1200 1210 {}
N 1170 1880 1200 1880 {}
N 1170 2480 1200 2480 {}
N 1200 560 1200 610 {}
N 1200 610 1200 660 {}
N 1200 820 1200 840 {}
N 1200 870 1230 870 {}
N 1200 900 1200 920 {}
N 1240 500 1240 530 {}
N 1240 500 1290 500 {}
N 1240 560 1290 560 {}
N 1240 590 1240 610 {}
N 1240 610 1240 630 {}
N 1240 610 1320 610 {}
N 1240 660 1290 660 {}
N 1240 690 1240 720 {}
N 1240 720 1290 720 {}
N 1240 1160 1240 1180 {}
N 1240 1210 1270 1210 {}
N 1240 1240 1240 1260 {}
N 1240 1820 1240 1850 {}
N 1240 1820 1330 1820 {}
N 1240 1880 1270 1880 {}
N 1240 1910 1240 1940 {}
N 1240 1940 1270 1940 {}
N 1240 2420 1240 2450 {}
N 1240 2420 1330 2420 {}
N 1240 2480 1270 2480 {}
N 1240 2510 1240 2540 {}
N 1240 2540 1270 2540 {}
N 1270 1880 1270 1940 {}
N 1270 2480 1270 2540 {}
N 1290 500 1290 560 {}
N 1290 500 1320 500 {}
N 1290 660 1290 720 {}
N 1290 720 1320 720 {}
N 1320 500 1400 500 {}
N 1320 610 1360 610 {}
N 1320 720 1400 720 {}
N 1360 560 1360 610 {}
N 1360 610 1360 660 {}
N 1400 500 1400 530 {}
N 1400 500 1450 500 {}
N 1400 560 1450 560 {}
N 1400 590 1400 610 {}
N 1400 610 1400 630 {}
N 1400 610 1480 610 {}
N 1400 660 1450 660 {}
N 1400 690 1400 720 {}
N 1400 720 1450 720 {}
N 1440 1500 1520 1500 {}
N 1440 1940 1520 1940 {}
N 1440 2100 1520 2100 {}
N 1440 2540 1520 2540 {}
N 1450 500 1450 560 {}
N 1450 500 1480 500 {}
N 1450 660 1450 720 {}
N 1450 720 1480 720 {}
N 1450 870 1480 870 {}
N 1450 1560 1480 1560 {}
N 1450 1660 1480 1660 {}
N 1450 1760 1480 1760 {}
N 1450 1880 1480 1880 {}
N 1450 2160 1480 2160 {}
N 1450 2260 1480 2260 {}
N 1450 2360 1480 2360 {}
N 1450 2480 1480 2480 {}
N 1480 500 1560 500 {}
N 1480 610 1520 610 {}
N 1480 720 1560 720 {}
N 1520 560 1520 610 {}
N 1520 610 1520 660 {}
N 1520 820 1520 840 {}
N 1520 870 1550 870 {}
N 1520 900 1520 920 {}
N 1520 1500 1520 1530 {}
N 1520 1500 1550 1500 {}
N 1520 1560 1550 1560 {}
N 1520 1590 1520 1610 {}
N 1520 1610 1520 1630 {}
N 1520 1660 1550 1660 {}
N 1520 1690 1520 1710 {}
N 1520 1710 1520 1730 {}
N 1520 1760 1550 1760 {}
N 1520 1790 1520 1820 {}
N 1520 1820 1520 1850 {}
N 1520 1820 1700 1820 {}
N 1520 1880 1550 1880 {}
N 1520 1910 1520 1940 {}
N 1520 1940 1550 1940 {}
N 1520 2100 1520 2130 {}
N 1520 2100 1550 2100 {}
N 1520 2160 1550 2160 {}
N 1520 2190 1520 2210 {}
N 1520 2210 1520 2230 {}
N 1520 2260 1550 2260 {}
N 1520 2290 1520 2310 {}
N 1520 2310 1520 2330 {}
N 1520 2360 1550 2360 {}
N 1520 2390 1520 2420 {}
N 1520 2420 1520 2450 {}
N 1520 2420 1700 2420 {}
N 1520 2480 1550 2480 {}
N 1520 2510 1520 2540 {}
N 1520 2540 1550 2540 {}
N 1550 1500 1550 1560 {}
N 1550 1560 1550 1660 {}
N 1550 1660 1550 1760 {}
N 1550 1880 1550 1940 {}
N 1550 1940 1700 1940 {}
N 1550 2100 1550 2160 {}
N 1550 2160 1550 2260 {}
N 1550 2260 1550 2360 {}
N 1550 2480 1550 2540 {}
N 1550 2540 1700 2540 {}
N 1560 500 1560 530 {}
N 1560 500 1610 500 {}
N 1560 560 1610 560 {}
N 1560 590 1560 610 {}
N 1560 610 1560 630 {}
N 1560 610 1640 610 {}
N 1560 660 1610 660 {}
N 1560 690 1560 720 {}
N 1560 720 1610 720 {}
N 1610 500 1610 560 {}
N 1610 500 1640 500 {}
N 1610 660 1610 720 {}
N 1610 720 1640 720 {}
N 1630 1880 1660 1880 {}
N 1630 2480 1660 2480 {}
N 1700 1820 1700 1850 {}
N 1700 1820 1880 1820 {}
N 1700 1880 1730 1880 {}
N 1700 1910 1700 1940 {}
N 1700 1940 1730 1940 {}
N 1700 2420 1700 2450 {}
N 1700 2420 1880 2420 {}
N 1700 2480 1730 2480 {}
N 1700 2510 1700 2540 {}
N 1700 2540 1730 2540 {}
N 1730 1880 1730 1940 {}
N 1730 1940 1880 1940 {}
N 1730 2480 1730 2540 {}
N 1730 2540 1880 2540 {}
N 1810 1880 1840 1880 {}
N 1810 2480 1840 2480 {}
N 1880 1820 1880 1850 {}
N 1880 1820 1970 1820 {}
N 1880 1880 1910 1880 {}
N 1880 1910 1880 1940 {}
N 1880 1940 1910 1940 {}
N 1880 2420 1880 2450 {}
N 1880 2420 1970 2420 {}
N 1880 2480 1910 2480 {}
N 1880 2510 1880 2540 {}
N 1880 2540 1910 2540 {}
N 1910 1880 1910 1940 {}
N 1910 2480 1910 2540 {}
N 2100 1500 2180 1500 {}
N 2100 1610 2140 1610 {}
N 2100 1720 2180 1720 {}
N 2100 2100 2180 2100 {}
N 2100 2210 2140 2210 {}
N 2100 2320 2180 2320 {}
N 2140 1560 2140 1610 {}
N 2140 1610 2140 1660 {}
N 2140 2160 2140 2210 {}
N 2140 2210 2140 2260 {}
N 2180 1500 2180 1530 {}
N 2180 1500 2230 1500 {}
N 2180 1560 2230 1560 {}
N 2180 1590 2180 1610 {}
N 2180 1610 2180 1630 {}
N 2180 1610 2260 1610 {}
N 2180 1660 2230 1660 {}
N 2180 1690 2180 1720 {}
N 2180 1720 2230 1720 {}
N 2180 2100 2180 2130 {}
N 2180 2100 2230 2100 {}
N 2180 2160 2230 2160 {}
N 2180 2190 2180 2210 {}
N 2180 2210 2180 2230 {}
N 2180 2210 2260 2210 {}
N 2180 2260 2230 2260 {}
N 2180 2290 2180 2320 {}
N 2180 2320 2230 2320 {}
N 2230 1500 2230 1560 {}
N 2230 1500 2260 1500 {}
N 2230 1660 2230 1720 {}
N 2230 1720 2260 1720 {}
N 2230 2100 2230 2160 {}
N 2230 2100 2260 2100 {}
N 2230 2260 2230 2320 {}
N 2230 2320 2260 2320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1360 0 0 {name=MDT
l=0.35u
w=31.2u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1310 3 1 {name=l154 lab=vdd}
C {lab_pin.sym} 540 1410 1 1 {name=l155 lab=vdd}
C {lab_pin.sym} 470 1360 0 0 {name=l156 lab=x_s}
C {lab_pin.sym} 570 1360 0 1 {name=l157 lab=vss}
N 470 1360 500 1360 {}
N 540 1310 540 1330 {}
N 540 1360 570 1360 {}
N 540 1390 540 1410 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1360 0 0 {name=MDTE
l=0.35u
w=25.85u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1310 3 1 {name=l158 lab=vdd}
C {lab_pin.sym} 700 1410 1 1 {name=l159 lab=vdd}
C {lab_pin.sym} 630 1360 0 0 {name=l160 lab=e_s}
C {lab_pin.sym} 730 1360 0 1 {name=l161 lab=vss}
N 630 1360 660 1360 {}
N 700 1310 700 1330 {}
N 700 1360 730 1360 {}
N 700 1390 700 1410 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 0 {name=MDFE
l=0.35u
w=25.85u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1310 3 1 {name=l162 lab=d0b}
C {lab_pin.sym} 1240 1410 1 1 {name=l163 lab=d0b}
C {lab_pin.sym} 1170 1360 0 0 {name=l164 lab=e_f}
C {lab_pin.sym} 1270 1360 0 1 {name=l165 lab=vss}
N 1170 1360 1200 1360 {}
N 1240 1310 1240 1330 {}
N 1240 1360 1270 1360 {}
N 1240 1390 1240 1410 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3060 0 0 {name=MRIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3160 0 0 {name=MRIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 3110 0 0 {name=l166 lab=g_b}
C {lab_pin.sym} 660 3110 0 1 {name=l167 lab=rep_in}
C {lab_pin.sym} 500 3000 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 500 3220 0 0 {name=l169 lab=vss}
N 500 3000 580 3000 {}
N 500 3110 540 3110 {}
N 500 3220 580 3220 {}
N 540 3060 540 3110 {}
N 540 3110 540 3160 {}
N 580 3000 580 3030 {}
N 580 3000 630 3000 {}
N 580 3060 630 3060 {}
N 580 3090 580 3110 {}
N 580 3110 580 3130 {}
N 580 3110 660 3110 {}
N 580 3160 630 3160 {}
N 580 3190 580 3220 {}
N 580 3220 630 3220 {}
N 630 3000 630 3060 {}
N 630 3000 660 3000 {}
N 630 3160 630 3220 {}
N 630 3220 660 3220 {}
