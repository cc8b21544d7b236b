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
C {ipin.sym} -400 -300 0 0 {name=p6 lab=sample_clk}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=clear}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=rdcb0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=rdcb1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=rdcb2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=rdcb3}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=rdcb4}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=rdcb5}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=rdcb6}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=rdcb7}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=rdcb8}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=rdcb9}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=trimb0_0}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=trimb0_1}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=trimb0_2}
C {ipin.sym} -400 0 0 0 {name=p21 lab=trimb0_3}
C {ipin.sym} -400 20 0 0 {name=p22 lab=trimb0_4}
C {ipin.sym} -400 40 0 0 {name=p23 lab=trimb0_5}
C {ipin.sym} -400 60 0 0 {name=p24 lab=trimb1_0}
C {ipin.sym} -400 80 0 0 {name=p25 lab=trimb1_1}
C {ipin.sym} -400 100 0 0 {name=p26 lab=trimb1_2}
C {ipin.sym} -400 120 0 0 {name=p27 lab=trimb1_3}
C {ipin.sym} -400 140 0 0 {name=p28 lab=trimb1_4}
C {ipin.sym} -400 160 0 0 {name=p29 lab=trimb1_5}
C {ipin.sym} -400 180 0 0 {name=p30 lab=trimb2_0}
C {ipin.sym} -400 200 0 0 {name=p31 lab=trimb2_1}
C {ipin.sym} -400 220 0 0 {name=p32 lab=trimb2_2}
C {ipin.sym} -400 240 0 0 {name=p33 lab=trimb2_3}
C {ipin.sym} -400 260 0 0 {name=p34 lab=trimb2_4}
C {ipin.sym} -400 280 0 0 {name=p35 lab=trimb2_5}
C {ipin.sym} -400 300 0 0 {name=p36 lab=trimb3_0}
C {ipin.sym} -400 320 0 0 {name=p37 lab=trimb3_1}
C {ipin.sym} -400 340 0 0 {name=p38 lab=trimb3_2}
C {ipin.sym} -400 360 0 0 {name=p39 lab=trimb3_3}
C {ipin.sym} -400 380 0 0 {name=p40 lab=trimb3_4}
C {ipin.sym} -400 400 0 0 {name=p41 lab=trimb3_5}
C {ipin.sym} -400 420 0 0 {name=p42 lab=trimb4_0}
C {ipin.sym} -400 440 0 0 {name=p43 lab=trimb4_1}
C {ipin.sym} -400 460 0 0 {name=p44 lab=trimb4_2}
C {ipin.sym} -400 480 0 0 {name=p45 lab=trimb4_3}
C {ipin.sym} -400 500 0 0 {name=p46 lab=trimb4_4}
C {ipin.sym} -400 520 0 0 {name=p47 lab=trimb4_5}
C {ipin.sym} -400 540 0 0 {name=p48 lab=trimb5_0}
C {ipin.sym} -400 560 0 0 {name=p49 lab=trimb5_1}
C {ipin.sym} -400 580 0 0 {name=p50 lab=trimb5_2}
C {ipin.sym} -400 600 0 0 {name=p51 lab=trimb5_3}
C {ipin.sym} -400 620 0 0 {name=p52 lab=trimb5_4}
C {ipin.sym} -400 640 0 0 {name=p53 lab=trimb5_5}
C {ipin.sym} -400 660 0 0 {name=p54 lab=trimb6_0}
C {ipin.sym} -400 680 0 0 {name=p55 lab=trimb6_1}
C {ipin.sym} -400 700 0 0 {name=p56 lab=trimb6_2}
C {ipin.sym} -400 720 0 0 {name=p57 lab=trimb6_3}
C {ipin.sym} -400 740 0 0 {name=p58 lab=trimb6_4}
C {ipin.sym} -400 760 0 0 {name=p59 lab=trimb6_5}
C {ipin.sym} -400 780 0 0 {name=p60 lab=trimb7_0}
C {ipin.sym} -400 800 0 0 {name=p61 lab=trimb7_1}
C {ipin.sym} -400 820 0 0 {name=p62 lab=trimb7_2}
C {ipin.sym} -400 840 0 0 {name=p63 lab=trimb7_3}
C {ipin.sym} -400 860 0 0 {name=p64 lab=trimb7_4}
C {ipin.sym} -400 880 0 0 {name=p65 lab=trimb7_5}
C {ipin.sym} -400 900 0 0 {name=p66 lab=trimb8_0}
C {ipin.sym} -400 920 0 0 {name=p67 lab=trimb8_1}
C {ipin.sym} -400 940 0 0 {name=p68 lab=trimb8_2}
C {ipin.sym} -400 960 0 0 {name=p69 lab=trimb8_3}
C {ipin.sym} -400 980 0 0 {name=p70 lab=trimb8_4}
C {ipin.sym} -400 1000 0 0 {name=p71 lab=trimb8_5}
C {ipin.sym} -400 1020 0 0 {name=p72 lab=trimb9_0}
C {ipin.sym} -400 1040 0 0 {name=p73 lab=trimb9_1}
C {ipin.sym} -400 1060 0 0 {name=p74 lab=trimb9_2}
C {ipin.sym} -400 1080 0 0 {name=p75 lab=trimb9_3}
C {ipin.sym} -400 1100 0 0 {name=p76 lab=trimb9_4}
C {ipin.sym} -400 1120 0 0 {name=p77 lab=trimb9_5}
C {ipin.sym} -400 1140 0 0 {name=p78 lab=trimb10_0}
C {ipin.sym} -400 1160 0 0 {name=p79 lab=trimb10_1}
C {ipin.sym} -400 1180 0 0 {name=p80 lab=trimb10_2}
C {ipin.sym} -400 1200 0 0 {name=p81 lab=trimb10_3}
C {ipin.sym} -400 1220 0 0 {name=p82 lab=trimb10_4}
C {ipin.sym} -400 1240 0 0 {name=p83 lab=trimb10_5}
C {ipin.sym} -400 1260 0 0 {name=p84 lab=trimb11_0}
C {ipin.sym} -400 1280 0 0 {name=p85 lab=trimb11_1}
C {ipin.sym} -400 1300 0 0 {name=p86 lab=trimb11_2}
C {ipin.sym} -400 1320 0 0 {name=p87 lab=trimb11_3}
C {ipin.sym} -400 1340 0 0 {name=p88 lab=trimb11_4}
C {ipin.sym} -400 1360 0 0 {name=p89 lab=trimb11_5}
C {ipin.sym} -400 1380 0 0 {name=p90 lab=trimb12_0}
C {ipin.sym} -400 1400 0 0 {name=p91 lab=trimb12_1}
C {ipin.sym} -400 1420 0 0 {name=p92 lab=trimb12_2}
C {ipin.sym} -400 1440 0 0 {name=p93 lab=trimb12_3}
C {ipin.sym} -400 1460 0 0 {name=p94 lab=trimb12_4}
C {ipin.sym} -400 1480 0 0 {name=p95 lab=trimb12_5}
C {ipin.sym} -400 1500 0 0 {name=p96 lab=trimb13_0}
C {ipin.sym} -400 1520 0 0 {name=p97 lab=trimb13_1}
C {ipin.sym} -400 1540 0 0 {name=p98 lab=trimb13_2}
C {ipin.sym} -400 1560 0 0 {name=p99 lab=trimb13_3}
C {ipin.sym} -400 1580 0 0 {name=p100 lab=trimb13_4}
C {ipin.sym} -400 1600 0 0 {name=p101 lab=trimb13_5}
C {ipin.sym} -400 1620 0 0 {name=p102 lab=trimb14_0}
C {ipin.sym} -400 1640 0 0 {name=p103 lab=trimb14_1}
C {ipin.sym} -400 1660 0 0 {name=p104 lab=trimb14_2}
C {ipin.sym} -400 1680 0 0 {name=p105 lab=trimb14_3}
C {ipin.sym} -400 1700 0 0 {name=p106 lab=trimb14_4}
C {ipin.sym} -400 1720 0 0 {name=p107 lab=trimb14_5}
C {ipin.sym} -400 1740 0 0 {name=p108 lab=trimb15_0}
C {ipin.sym} -400 1760 0 0 {name=p109 lab=trimb15_1}
C {ipin.sym} -400 1780 0 0 {name=p110 lab=trimb15_2}
C {ipin.sym} -400 1800 0 0 {name=p111 lab=trimb15_3}
C {ipin.sym} -400 1820 0 0 {name=p112 lab=trimb15_4}
C {ipin.sym} -400 1840 0 0 {name=p113 lab=trimb15_5}
C {opin.sym} -320 1860 0 0 {name=p114 lab=q0}
C {opin.sym} -320 1880 0 0 {name=p115 lab=q1}
C {opin.sym} -320 1900 0 0 {name=p116 lab=q2}
C {opin.sym} -320 1920 0 0 {name=p117 lab=q3}
C {opin.sym} -320 1940 0 0 {name=p118 lab=q4}
C {opin.sym} -320 1960 0 0 {name=p119 lab=q5}
C {opin.sym} -320 1980 0 0 {name=p120 lab=q6}
C {opin.sym} -320 2000 0 0 {name=p121 lab=q7}
C {opin.sym} -320 2020 0 0 {name=p122 lab=q8}
C {opin.sym} -320 2040 0 0 {name=p123 lab=q9}
C {opin.sym} -320 2060 0 0 {name=p124 lab=q10}
C {opin.sym} -320 2080 0 0 {name=p125 lab=q11}
C {opin.sym} -320 2100 0 0 {name=p126 lab=q12}
C {opin.sym} -320 2120 0 0 {name=p127 lab=q13}
C {opin.sym} -320 2140 0 0 {name=p128 lab=q14}
C {opin.sym} -320 2160 0 0 {name=p129 lab=q15}
C {opin.sym} -320 2180 0 0 {name=p130 lab=cal_start_q}
C {opin.sym} -320 2200 0 0 {name=p131 lab=cal_stop_q}
C {iopin.sym} -320 2220 0 0 {name=p132 lab=vdd}
C {iopin.sym} -320 2240 0 0 {name=p133 lab=vss}
C {start_unit.sym} 0 0 0 0 {name=xunit}
N -110 -70 -130 -70 {}
C {lab_pin.sym} -130 -70 0 0 {name=l1 lab=start}
N -110 -50 -130 -50 {}
C {lab_pin.sym} -130 -50 0 0 {name=l2 lab=stop}
N -110 -30 -130 -30 {}
C {lab_pin.sym} -130 -30 0 0 {name=l3 lab=cal}
N -110 -10 -130 -10 {}
C {lab_pin.sym} -130 -10 0 0 {name=l4 lab=rdc_cal}
N -110 10 -130 10 {}
C {lab_pin.sym} -130 10 0 0 {name=l5 lab=cal_edge}
N -110 30 -130 30 {}
C {lab_pin.sym} -130 30 0 0 {name=l6 lab=clear}
N -110 50 -130 50 {}
C {lab_pin.sym} -130 50 0 0 {name=l7 lab=sample_clk}
N -110 70 -130 70 {}
C {lab_pin.sym} -130 70 0 0 {name=l8 lab=rdc_out}
N 110 -70 130 -70 {}
C {lab_pin.sym} 130 -70 0 1 {name=l9 lab=rdc_in}
N 110 -50 130 -50 {}
C {lab_pin.sym} 130 -50 0 1 {name=l10 lab=s0}
N 110 -30 130 -30 {}
C {lab_pin.sym} 130 -30 0 1 {name=l11 lab=f0}
N 110 -10 130 -10 {}
C {lab_pin.sym} 130 -10 0 1 {name=l12 lab=cal_start_q}
N 110 10 130 10 {}
C {lab_pin.sym} 130 10 0 1 {name=l13 lab=cal_stop_q}
N 110 30 130 30 {}
C {lab_pin.sym} 130 30 0 1 {name=l14 lab=vdd}
N 110 50 130 50 {}
C {lab_pin.sym} 130 50 0 1 {name=l15 lab=vss}
C {rdc.sym} 0 400 0 0 {name=xrdc}
N -90 300 -110 300 {}
C {lab_pin.sym} -110 300 0 0 {name=l16 lab=rdc_in}
N -90 320 -110 320 {}
C {lab_pin.sym} -110 320 0 0 {name=l17 lab=rdcb0}
N -90 340 -110 340 {}
C {lab_pin.sym} -110 340 0 0 {name=l18 lab=rdcb1}
N -90 360 -110 360 {}
C {lab_pin.sym} -110 360 0 0 {name=l19 lab=rdcb2}
N -90 380 -110 380 {}
C {lab_pin.sym} -110 380 0 0 {name=l20 lab=rdcb3}
N -90 400 -110 400 {}
C {lab_pin.sym} -110 400 0 0 {name=l21 lab=rdcb4}
N -90 420 -110 420 {}
C {lab_pin.sym} -110 420 0 0 {name=l22 lab=rdcb5}
N -90 440 -110 440 {}
C {lab_pin.sym} -110 440 0 0 {name=l23 lab=rdcb6}
N -90 460 -110 460 {}
C {lab_pin.sym} -110 460 0 0 {name=l24 lab=rdcb7}
N -90 480 -110 480 {}
C {lab_pin.sym} -110 480 0 0 {name=l25 lab=rdcb8}
N -90 500 -110 500 {}
C {lab_pin.sym} -110 500 0 0 {name=l26 lab=rdcb9}
N 90 300 110 300 {}
C {lab_pin.sym} 110 300 0 1 {name=l27 lab=rdc_out}
N 90 320 110 320 {}
C {lab_pin.sym} 110 320 0 1 {name=l28 lab=vdd}
N 90 340 110 340 {}
C {lab_pin.sym} 110 340 0 1 {name=l29 lab=vss}
C {vernier_stage.sym} 400 0 0 0 {name=x0}
N 310 -70 290 -70 {}
C {lab_pin.sym} 290 -70 0 0 {name=l30 lab=s0}
N 310 -50 290 -50 {}
C {lab_pin.sym} 290 -50 0 0 {name=l31 lab=f0}
N 310 -30 290 -30 {}
C {lab_pin.sym} 290 -30 0 0 {name=l32 lab=trimb0_0}
N 310 -10 290 -10 {}
C {lab_pin.sym} 290 -10 0 0 {name=l33 lab=trimb0_1}
N 310 10 290 10 {}
C {lab_pin.sym} 290 10 0 0 {name=l34 lab=trimb0_2}
N 310 30 290 30 {}
C {lab_pin.sym} 290 30 0 0 {name=l35 lab=trimb0_3}
N 310 50 290 50 {}
C {lab_pin.sym} 290 50 0 0 {name=l36 lab=trimb0_4}
N 310 70 290 70 {}
C {lab_pin.sym} 290 70 0 0 {name=l37 lab=trimb0_5}
N 490 -70 510 -70 {}
C {lab_pin.sym} 510 -70 0 1 {name=l38 lab=s1}
N 490 -50 510 -50 {}
C {lab_pin.sym} 510 -50 0 1 {name=l39 lab=f1}
N 490 -30 510 -30 {}
C {lab_pin.sym} 510 -30 0 1 {name=l40 lab=q0}
N 490 -10 510 -10 {}
C {lab_pin.sym} 510 -10 0 1 {name=l41 lab=vdd}
N 490 10 510 10 {}
C {lab_pin.sym} 510 10 0 1 {name=l42 lab=vss}
C {vernier_stage.sym} 700 0 0 0 {name=x1}
N 610 -70 590 -70 {}
C {lab_pin.sym} 590 -70 0 0 {name=l43 lab=s1}
N 610 -50 590 -50 {}
C {lab_pin.sym} 590 -50 0 0 {name=l44 lab=f1}
N 610 -30 590 -30 {}
C {lab_pin.sym} 590 -30 0 0 {name=l45 lab=trimb1_0}
N 610 -10 590 -10 {}
C {lab_pin.sym} 590 -10 0 0 {name=l46 lab=trimb1_1}
N 610 10 590 10 {}
C {lab_pin.sym} 590 10 0 0 {name=l47 lab=trimb1_2}
N 610 30 590 30 {}
C {lab_pin.sym} 590 30 0 0 {name=l48 lab=trimb1_3}
N 610 50 590 50 {}
C {lab_pin.sym} 590 50 0 0 {name=l49 lab=trimb1_4}
N 610 70 590 70 {}
C {lab_pin.sym} 590 70 0 0 {name=l50 lab=trimb1_5}
N 790 -70 810 -70 {}
C {lab_pin.sym} 810 -70 0 1 {name=l51 lab=s2}
N 790 -50 810 -50 {}
C {lab_pin.sym} 810 -50 0 1 {name=l52 lab=f2}
N 790 -30 810 -30 {}
C {lab_pin.sym} 810 -30 0 1 {name=l53 lab=q1}
N 790 -10 810 -10 {}
C {lab_pin.sym} 810 -10 0 1 {name=l54 lab=vdd}
N 790 10 810 10 {}
C {lab_pin.sym} 810 10 0 1 {name=l55 lab=vss}
C {vernier_stage.sym} 1000 0 0 0 {name=x2}
N 910 -70 890 -70 {}
C {lab_pin.sym} 890 -70 0 0 {name=l56 lab=s2}
N 910 -50 890 -50 {}
C {lab_pin.sym} 890 -50 0 0 {name=l57 lab=f2}
N 910 -30 890 -30 {}
C {lab_pin.sym} 890 -30 0 0 {name=l58 lab=trimb2_0}
N 910 -10 890 -10 {}
C {lab_pin.sym} 890 -10 0 0 {name=l59 lab=trimb2_1}
N 910 10 890 10 {}
C {lab_pin.sym} 890 10 0 0 {name=l60 lab=trimb2_2}
N 910 30 890 30 {}
C {lab_pin.sym} 890 30 0 0 {name=l61 lab=trimb2_3}
N 910 50 890 50 {}
C {lab_pin.sym} 890 50 0 0 {name=l62 lab=trimb2_4}
N 910 70 890 70 {}
C {lab_pin.sym} 890 70 0 0 {name=l63 lab=trimb2_5}
N 1090 -70 1110 -70 {}
C {lab_pin.sym} 1110 -70 0 1 {name=l64 lab=s3}
N 1090 -50 1110 -50 {}
C {lab_pin.sym} 1110 -50 0 1 {name=l65 lab=f3}
N 1090 -30 1110 -30 {}
C {lab_pin.sym} 1110 -30 0 1 {name=l66 lab=q2}
N 1090 -10 1110 -10 {}
C {lab_pin.sym} 1110 -10 0 1 {name=l67 lab=vdd}
N 1090 10 1110 10 {}
C {lab_pin.sym} 1110 10 0 1 {name=l68 lab=vss}
C {vernier_stage.sym} 1300 0 0 0 {name=x3}
N 1210 -70 1190 -70 {}
C {lab_pin.sym} 1190 -70 0 0 {name=l69 lab=s3}
N 1210 -50 1190 -50 {}
C {lab_pin.sym} 1190 -50 0 0 {name=l70 lab=f3}
N 1210 -30 1190 -30 {}
C {lab_pin.sym} 1190 -30 0 0 {name=l71 lab=trimb3_0}
N 1210 -10 1190 -10 {}
C {lab_pin.sym} 1190 -10 0 0 {name=l72 lab=trimb3_1}
N 1210 10 1190 10 {}
C {lab_pin.sym} 1190 10 0 0 {name=l73 lab=trimb3_2}
N 1210 30 1190 30 {}
C {lab_pin.sym} 1190 30 0 0 {name=l74 lab=trimb3_3}
N 1210 50 1190 50 {}
C {lab_pin.sym} 1190 50 0 0 {name=l75 lab=trimb3_4}
N 1210 70 1190 70 {}
C {lab_pin.sym} 1190 70 0 0 {name=l76 lab=trimb3_5}
N 1390 -70 1410 -70 {}
C {lab_pin.sym} 1410 -70 0 1 {name=l77 lab=s4}
N 1390 -50 1410 -50 {}
C {lab_pin.sym} 1410 -50 0 1 {name=l78 lab=f4}
N 1390 -30 1410 -30 {}
C {lab_pin.sym} 1410 -30 0 1 {name=l79 lab=q3}
N 1390 -10 1410 -10 {}
C {lab_pin.sym} 1410 -10 0 1 {name=l80 lab=vdd}
N 1390 10 1410 10 {}
C {lab_pin.sym} 1410 10 0 1 {name=l81 lab=vss}
C {vernier_stage.sym} 400 400 0 0 {name=x4}
N 310 330 290 330 {}
C {lab_pin.sym} 290 330 0 0 {name=l82 lab=s4}
N 310 350 290 350 {}
C {lab_pin.sym} 290 350 0 0 {name=l83 lab=f4}
N 310 370 290 370 {}
C {lab_pin.sym} 290 370 0 0 {name=l84 lab=trimb4_0}
N 310 390 290 390 {}
C {lab_pin.sym} 290 390 0 0 {name=l85 lab=trimb4_1}
N 310 410 290 410 {}
C {lab_pin.sym} 290 410 0 0 {name=l86 lab=trimb4_2}
N 310 430 290 430 {}
C {lab_pin.sym} 290 430 0 0 {name=l87 lab=trimb4_3}
N 310 450 290 450 {}
C {lab_pin.sym} 290 450 0 0 {name=l88 lab=trimb4_4}
N 310 470 290 470 {}
C {lab_pin.sym} 290 470 0 0 {name=l89 lab=trimb4_5}
N 490 330 510 330 {}
C {lab_pin.sym} 510 330 0 1 {name=l90 lab=s5}
N 490 350 510 350 {}
C {lab_pin.sym} 510 350 0 1 {name=l91 lab=f5}
N 490 370 510 370 {}
C {lab_pin.sym} 510 370 0 1 {name=l92 lab=q4}
N 490 390 510 390 {}
C {lab_pin.sym} 510 390 0 1 {name=l93 lab=vdd}
N 490 410 510 410 {}
C {lab_pin.sym} 510 410 0 1 {name=l94 lab=vss}
C {vernier_stage.sym} 700 400 0 0 {name=x5}
N 610 330 590 330 {}
C {lab_pin.sym} 590 330 0 0 {name=l95 lab=s5}
N 610 350 590 350 {}
C {lab_pin.sym} 590 350 0 0 {name=l96 lab=f5}
N 610 370 590 370 {}
C {lab_pin.sym} 590 370 0 0 {name=l97 lab=trimb5_0}
N 610 390 590 390 {}
C {lab_pin.sym} 590 390 0 0 {name=l98 lab=trimb5_1}
N 610 410 590 410 {}
C {lab_pin.sym} 590 410 0 0 {name=l99 lab=trimb5_2}
N 610 430 590 430 {}
C {lab_pin.sym} 590 430 0 0 {name=l100 lab=trimb5_3}
N 610 450 590 450 {}
C {lab_pin.sym} 590 450 0 0 {name=l101 lab=trimb5_4}
N 610 470 590 470 {}
C {lab_pin.sym} 590 470 0 0 {name=l102 lab=trimb5_5}
N 790 330 810 330 {}
C {lab_pin.sym} 810 330 0 1 {name=l103 lab=s6}
N 790 350 810 350 {}
C {lab_pin.sym} 810 350 0 1 {name=l104 lab=f6}
N 790 370 810 370 {}
C {lab_pin.sym} 810 370 0 1 {name=l105 lab=q5}
N 790 390 810 390 {}
C {lab_pin.sym} 810 390 0 1 {name=l106 lab=vdd}
N 790 410 810 410 {}
C {lab_pin.sym} 810 410 0 1 {name=l107 lab=vss}
C {vernier_stage.sym} 1000 400 0 0 {name=x6}
N 910 330 890 330 {}
C {lab_pin.sym} 890 330 0 0 {name=l108 lab=s6}
N 910 350 890 350 {}
C {lab_pin.sym} 890 350 0 0 {name=l109 lab=f6}
N 910 370 890 370 {}
C {lab_pin.sym} 890 370 0 0 {name=l110 lab=trimb6_0}
N 910 390 890 390 {}
C {lab_pin.sym} 890 390 0 0 {name=l111 lab=trimb6_1}
N 910 410 890 410 {}
C {lab_pin.sym} 890 410 0 0 {name=l112 lab=trimb6_2}
N 910 430 890 430 {}
C {lab_pin.sym} 890 430 0 0 {name=l113 lab=trimb6_3}
N 910 450 890 450 {}
C {lab_pin.sym} 890 450 0 0 {name=l114 lab=trimb6_4}
N 910 470 890 470 {}
C {lab_pin.sym} 890 470 0 0 {name=l115 lab=trimb6_5}
N 1090 330 1110 330 {}
C {lab_pin.sym} 1110 330 0 1 {name=l116 lab=s7}
N 1090 350 1110 350 {}
C {lab_pin.sym} 1110 350 0 1 {name=l117 lab=f7}
N 1090 370 1110 370 {}
C {lab_pin.sym} 1110 370 0 1 {name=l118 lab=q6}
N 1090 390 1110 390 {}
C {lab_pin.sym} 1110 390 0 1 {name=l119 lab=vdd}
N 1090 410 1110 410 {}
C {lab_pin.sym} 1110 410 0 1 {name=l120 lab=vss}
C {vernier_stage.sym} 1300 400 0 0 {name=x7}
N 1210 330 1190 330 {}
C {lab_pin.sym} 1190 330 0 0 {name=l121 lab=s7}
N 1210 350 1190 350 {}
C {lab_pin.sym} 1190 350 0 0 {name=l122 lab=f7}
N 1210 370 1190 370 {}
C {lab_pin.sym} 1190 370 0 0 {name=l123 lab=trimb7_0}
N 1210 390 1190 390 {}
C {lab_pin.sym} 1190 390 0 0 {name=l124 lab=trimb7_1}
N 1210 410 1190 410 {}
C {lab_pin.sym} 1190 410 0 0 {name=l125 lab=trimb7_2}
N 1210 430 1190 430 {}
C {lab_pin.sym} 1190 430 0 0 {name=l126 lab=trimb7_3}
N 1210 450 1190 450 {}
C {lab_pin.sym} 1190 450 0 0 {name=l127 lab=trimb7_4}
N 1210 470 1190 470 {}
C {lab_pin.sym} 1190 470 0 0 {name=l128 lab=trimb7_5}
N 1390 330 1410 330 {}
C {lab_pin.sym} 1410 330 0 1 {name=l129 lab=s8}
N 1390 350 1410 350 {}
C {lab_pin.sym} 1410 350 0 1 {name=l130 lab=f8}
N 1390 370 1410 370 {}
C {lab_pin.sym} 1410 370 0 1 {name=l131 lab=q7}
N 1390 390 1410 390 {}
C {lab_pin.sym} 1410 390 0 1 {name=l132 lab=vdd}
N 1390 410 1410 410 {}
C {lab_pin.sym} 1410 410 0 1 {name=l133 lab=vss}
C {vernier_stage.sym} 400 800 0 0 {name=x8}
N 310 730 290 730 {}
C {lab_pin.sym} 290 730 0 0 {name=l134 lab=s8}
N 310 750 290 750 {}
C {lab_pin.sym} 290 750 0 0 {name=l135 lab=f8}
N 310 770 290 770 {}
C {lab_pin.sym} 290 770 0 0 {name=l136 lab=trimb8_0}
N 310 790 290 790 {}
C {lab_pin.sym} 290 790 0 0 {name=l137 lab=trimb8_1}
N 310 810 290 810 {}
C {lab_pin.sym} 290 810 0 0 {name=l138 lab=trimb8_2}
N 310 830 290 830 {}
C {lab_pin.sym} 290 830 0 0 {name=l139 lab=trimb8_3}
N 310 850 290 850 {}
C {lab_pin.sym} 290 850 0 0 {name=l140 lab=trimb8_4}
N 310 870 290 870 {}
C {lab_pin.sym} 290 870 0 0 {name=l141 lab=trimb8_5}
N 490 730 510 730 {}
C {lab_pin.sym} 510 730 0 1 {name=l142 lab=s9}
N 490 750 510 750 {}
C {lab_pin.sym} 510 750 0 1 {name=l143 lab=f9}
N 490 770 510 770 {}
C {lab_pin.sym} 510 770 0 1 {name=l144 lab=q8}
N 490 790 510 790 {}
C {lab_pin.sym} 510 790 0 1 {name=l145 lab=vdd}
N 490 810 510 810 {}
C {lab_pin.sym} 510 810 0 1 {name=l146 lab=vss}
C {vernier_stage.sym} 700 800 0 0 {name=x9}
N 610 730 590 730 {}
C {lab_pin.sym} 590 730 0 0 {name=l147 lab=s9}
N 610 750 590 750 {}
C {lab_pin.sym} 590 750 0 0 {name=l148 lab=f9}
N 610 770 590 770 {}
C {lab_pin.sym} 590 770 0 0 {name=l149 lab=trimb9_0}
N 610 790 590 790 {}
C {lab_pin.sym} 590 790 0 0 {name=l150 lab=trimb9_1}
N 610 810 590 810 {}
C {lab_pin.sym} 590 810 0 0 {name=l151 lab=trimb9_2}
N 610 830 590 830 {}
C {lab_pin.sym} 590 830 0 0 {name=l152 lab=trimb9_3}
N 610 850 590 850 {}
C {lab_pin.sym} 590 850 0 0 {name=l153 lab=trimb9_4}
N 610 870 590 870 {}
C {lab_pin.sym} 590 870 0 0 {name=l154 lab=trimb9_5}
N 790 730 810 730 {}
C {lab_pin.sym} 810 730 0 1 {name=l155 lab=s10}
N 790 750 810 750 {}
C {lab_pin.sym} 810 750 0 1 {name=l156 lab=f10}
N 790 770 810 770 {}
C {lab_pin.sym} 810 770 0 1 {name=l157 lab=q9}
N 790 790 810 790 {}
C {lab_pin.sym} 810 790 0 1 {name=l158 lab=vdd}
N 790 810 810 810 {}
C {lab_pin.sym} 810 810 0 1 {name=l159 lab=vss}
C {vernier_stage.sym} 1000 800 0 0 {name=x10}
N 910 730 890 730 {}
C {lab_pin.sym} 890 730 0 0 {name=l160 lab=s10}
N 910 750 890 750 {}
C {lab_pin.sym} 890 750 0 0 {name=l161 lab=f10}
N 910 770 890 770 {}
C {lab_pin.sym} 890 770 0 0 {name=l162 lab=trimb10_0}
N 910 790 890 790 {}
C {lab_pin.sym} 890 790 0 0 {name=l163 lab=trimb10_1}
N 910 810 890 810 {}
C {lab_pin.sym} 890 810 0 0 {name=l164 lab=trimb10_2}
N 910 830 890 830 {}
C {lab_pin.sym} 890 830 0 0 {name=l165 lab=trimb10_3}
N 910 850 890 850 {}
C {lab_pin.sym} 890 850 0 0 {name=l166 lab=trimb10_4}
N 910 870 890 870 {}
C {lab_pin.sym} 890 870 0 0 {name=l167 lab=trimb10_5}
N 1090 730 1110 730 {}
C {lab_pin.sym} 1110 730 0 1 {name=l168 lab=s11}
N 1090 750 1110 750 {}
C {lab_pin.sym} 1110 750 0 1 {name=l169 lab=f11}
N 1090 770 1110 770 {}
C {lab_pin.sym} 1110 770 0 1 {name=l170 lab=q10}
N 1090 790 1110 790 {}
C {lab_pin.sym} 1110 790 0 1 {name=l171 lab=vdd}
N 1090 810 1110 810 {}
C {lab_pin.sym} 1110 810 0 1 {name=l172 lab=vss}
C {vernier_stage.sym} 1300 800 0 0 {name=x11}
N 1210 730 1190 730 {}
C {lab_pin.sym} 1190 730 0 0 {name=l173 lab=s11}
N 1210 750 1190 750 {}
C {lab_pin.sym} 1190 750 0 0 {name=l174 lab=f11}
N 1210 770 1190 770 {}
C {lab_pin.sym} 1190 770 0 0 {name=l175 lab=trimb11_0}
N 1210 790 1190 790 {}
C {lab_pin.sym} 1190 790 0 0 {name=l176 lab=trimb11_1}
N 1210 810 1190 810 {}
C {lab_pin.sym} 1190 810 0 0 {name=l177 lab=trimb11_2}
N 1210 830 1190 830 {}
C {lab_pin.sym} 1190 830 0 0 {name=l178 lab=trimb11_3}
N 1210 850 1190 850 {}
C {lab_pin.sym} 1190 850 0 0 {name=l179 lab=trimb11_4}
N 1210 870 1190 870 {}
C {lab_pin.sym} 1190 870 0 0 {name=l180 lab=trimb11_5}
N 1390 730 1410 730 {}
C {lab_pin.sym} 1410 730 0 1 {name=l181 lab=s12}
N 1390 750 1410 750 {}
C {lab_pin.sym} 1410 750 0 1 {name=l182 lab=f12}
N 1390 770 1410 770 {}
C {lab_pin.sym} 1410 770 0 1 {name=l183 lab=q11}
N 1390 790 1410 790 {}
C {lab_pin.sym} 1410 790 0 1 {name=l184 lab=vdd}
N 1390 810 1410 810 {}
C {lab_pin.sym} 1410 810 0 1 {name=l185 lab=vss}
C {vernier_stage.sym} 400 1200 0 0 {name=x12}
N 310 1130 290 1130 {}
C {lab_pin.sym} 290 1130 0 0 {name=l186 lab=s12}
N 310 1150 290 1150 {}
C {lab_pin.sym} 290 1150 0 0 {name=l187 lab=f12}
N 310 1170 290 1170 {}
C {lab_pin.sym} 290 1170 0 0 {name=l188 lab=trimb12_0}
N 310 1190 290 1190 {}
C {lab_pin.sym} 290 1190 0 0 {name=l189 lab=trimb12_1}
N 310 1210 290 1210 {}
C {lab_pin.sym} 290 1210 0 0 {name=l190 lab=trimb12_2}
N 310 1230 290 1230 {}
C {lab_pin.sym} 290 1230 0 0 {name=l191 lab=trimb12_3}
N 310 1250 290 1250 {}
C {lab_pin.sym} 290 1250 0 0 {name=l192 lab=trimb12_4}
N 310 1270 290 1270 {}
C {lab_pin.sym} 290 1270 0 0 {name=l193 lab=trimb12_5}
N 490 1130 510 1130 {}
C {lab_pin.sym} 510 1130 0 1 {name=l194 lab=s13}
N 490 1150 510 1150 {}
C {lab_pin.sym} 510 1150 0 1 {name=l195 lab=f13}
N 490 1170 510 1170 {}
C {lab_pin.sym} 510 1170 0 1 {name=l196 lab=q12}
N 490 1190 510 1190 {}
C {lab_pin.sym} 510 1190 0 1 {name=l197 lab=vdd}
N 490 1210 510 1210 {}
C {lab_pin.sym} 510 1210 0 1 {name=l198 lab=vss}
C {vernier_stage.sym} 700 1200 0 0 {name=x13}
N 610 1130 590 1130 {}
C {lab_pin.sym} 590 1130 0 0 {name=l199 lab=s13}
N 610 1150 590 1150 {}
C {lab_pin.sym} 590 1150 0 0 {name=l200 lab=f13}
N 610 1170 590 1170 {}
C {lab_pin.sym} 590 1170 0 0 {name=l201 lab=trimb13_0}
N 610 1190 590 1190 {}
C {lab_pin.sym} 590 1190 0 0 {name=l202 lab=trimb13_1}
N 610 1210 590 1210 {}
C {lab_pin.sym} 590 1210 0 0 {name=l203 lab=trimb13_2}
N 610 1230 590 1230 {}
C {lab_pin.sym} 590 1230 0 0 {name=l204 lab=trimb13_3}
N 610 1250 590 1250 {}
C {lab_pin.sym} 590 1250 0 0 {name=l205 lab=trimb13_4}
N 610 1270 590 1270 {}
C {lab_pin.sym} 590 1270 0 0 {name=l206 lab=trimb13_5}
N 790 1130 810 1130 {}
C {lab_pin.sym} 810 1130 0 1 {name=l207 lab=s14}
N 790 1150 810 1150 {}
C {lab_pin.sym} 810 1150 0 1 {name=l208 lab=f14}
N 790 1170 810 1170 {}
C {lab_pin.sym} 810 1170 0 1 {name=l209 lab=q13}
N 790 1190 810 1190 {}
C {lab_pin.sym} 810 1190 0 1 {name=l210 lab=vdd}
N 790 1210 810 1210 {}
C {lab_pin.sym} 810 1210 0 1 {name=l211 lab=vss}
C {vernier_stage.sym} 1000 1200 0 0 {name=x14}
N 910 1130 890 1130 {}
C {lab_pin.sym} 890 1130 0 0 {name=l212 lab=s14}
N 910 1150 890 1150 {}
C {lab_pin.sym} 890 1150 0 0 {name=l213 lab=f14}
N 910 1170 890 1170 {}
C {lab_pin.sym} 890 1170 0 0 {name=l214 lab=trimb14_0}
N 910 1190 890 1190 {}
C {lab_pin.sym} 890 1190 0 0 {name=l215 lab=trimb14_1}
N 910 1210 890 1210 {}
C {lab_pin.sym} 890 1210 0 0 {name=l216 lab=trimb14_2}
N 910 1230 890 1230 {}
C {lab_pin.sym} 890 1230 0 0 {name=l217 lab=trimb14_3}
N 910 1250 890 1250 {}
C {lab_pin.sym} 890 1250 0 0 {name=l218 lab=trimb14_4}
N 910 1270 890 1270 {}
C {lab_pin.sym} 890 1270 0 0 {name=l219 lab=trimb14_5}
N 1090 1130 1110 1130 {}
C {lab_pin.sym} 1110 1130 0 1 {name=l220 lab=s15}
N 1090 1150 1110 1150 {}
C {lab_pin.sym} 1110 1150 0 1 {name=l221 lab=f15}
N 1090 1170 1110 1170 {}
C {lab_pin.sym} 1110 1170 0 1 {name=l222 lab=q14}
N 1090 1190 1110 1190 {}
C {lab_pin.sym} 1110 1190 0 1 {name=l223 lab=vdd}
N 1090 1210 1110 1210 {}
C {lab_pin.sym} 1110 1210 0 1 {name=l224 lab=vss}
C {vernier_stage.sym} 1300 1200 0 0 {name=x15}
N 1210 1130 1190 1130 {}
C {lab_pin.sym} 1190 1130 0 0 {name=l225 lab=s15}
N 1210 1150 1190 1150 {}
C {lab_pin.sym} 1190 1150 0 0 {name=l226 lab=f15}
N 1210 1170 1190 1170 {}
C {lab_pin.sym} 1190 1170 0 0 {name=l227 lab=trimb15_0}
N 1210 1190 1190 1190 {}
C {lab_pin.sym} 1190 1190 0 0 {name=l228 lab=trimb15_1}
N 1210 1210 1190 1210 {}
C {lab_pin.sym} 1190 1210 0 0 {name=l229 lab=trimb15_2}
N 1210 1230 1190 1230 {}
C {lab_pin.sym} 1190 1230 0 0 {name=l230 lab=trimb15_3}
N 1210 1250 1190 1250 {}
C {lab_pin.sym} 1190 1250 0 0 {name=l231 lab=trimb15_4}
N 1210 1270 1190 1270 {}
C {lab_pin.sym} 1190 1270 0 0 {name=l232 lab=trimb15_5}
N 1390 1130 1410 1130 {}
C {lab_pin.sym} 1410 1130 0 1 {name=l233 lab=s16}
N 1390 1150 1410 1150 {}
C {lab_pin.sym} 1410 1150 0 1 {name=l234 lab=f16}
N 1390 1170 1410 1170 {}
C {lab_pin.sym} 1410 1170 0 1 {name=l235 lab=q15}
N 1390 1190 1410 1190 {}
C {lab_pin.sym} 1410 1190 0 1 {name=l236 lab=vdd}
N 1390 1210 1410 1210 {}
C {lab_pin.sym} 1410 1210 0 1 {name=l237 lab=vss}
