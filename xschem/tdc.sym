v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -1150 90 -1150 {}
L 4 90 -1150 90 1150 {}
L 4 90 1150 -90 1150 {}
L 4 -90 1150 -90 -1150 {}
B 5 -112.5 -1132.5 -107.5 -1127.5 {name=start dir=in}
L 4 -110 -1130 -90 -1130 {}
T {start} -85 -1136 0 0 0.2 0.2 {}
B 5 -112.5 -1112.5 -107.5 -1107.5 {name=stop dir=in}
L 4 -110 -1110 -90 -1110 {}
T {stop} -85 -1116 0 0 0.2 0.2 {}
B 5 -112.5 -1092.5 -107.5 -1087.5 {name=cal dir=in}
L 4 -110 -1090 -90 -1090 {}
T {cal} -85 -1096 0 0 0.2 0.2 {}
B 5 -112.5 -1072.5 -107.5 -1067.5 {name=rdc_cal dir=in}
L 4 -110 -1070 -90 -1070 {}
T {rdc_cal} -85 -1076 0 0 0.2 0.2 {}
B 5 -112.5 -1052.5 -107.5 -1047.5 {name=cal_edge dir=in}
L 4 -110 -1050 -90 -1050 {}
T {cal_edge} -85 -1056 0 0 0.2 0.2 {}
B 5 -112.5 -1032.5 -107.5 -1027.5 {name=sample_clk dir=in}
L 4 -110 -1030 -90 -1030 {}
T {sample_clk} -85 -1036 0 0 0.2 0.2 {}
B 5 -112.5 -1012.5 -107.5 -1007.5 {name=clear dir=in}
L 4 -110 -1010 -90 -1010 {}
T {clear} -85 -1016 0 0 0.2 0.2 {}
B 5 -112.5 -992.5 -107.5 -987.5 {name=rdcb0 dir=in}
L 4 -110 -990 -90 -990 {}
T {rdcb0} -85 -996 0 0 0.2 0.2 {}
B 5 -112.5 -972.5 -107.5 -967.5 {name=rdcb1 dir=in}
L 4 -110 -970 -90 -970 {}
T {rdcb1} -85 -976 0 0 0.2 0.2 {}
B 5 -112.5 -952.5 -107.5 -947.5 {name=rdcb2 dir=in}
L 4 -110 -950 -90 -950 {}
T {rdcb2} -85 -956 0 0 0.2 0.2 {}
B 5 -112.5 -932.5 -107.5 -927.5 {name=rdcb3 dir=in}
L 4 -110 -930 -90 -930 {}
T {rdcb3} -85 -936 0 0 0.2 0.2 {}
B 5 -112.5 -912.5 -107.5 -907.5 {name=rdcb4 dir=in}
L 4 -110 -910 -90 -910 {}
T {rdcb4} -85 -916 0 0 0.2 0.2 {}
B 5 -112.5 -892.5 -107.5 -887.5 {name=rdcb5 dir=in}
L 4 -110 -890 -90 -890 {}
T {rdcb5} -85 -896 0 0 0.2 0.2 {}
B 5 -112.5 -872.5 -107.5 -867.5 {name=rdcb6 dir=in}
L 4 -110 -870 -90 -870 {}
T {rdcb6} -85 -876 0 0 0.2 0.2 {}
B 5 -112.5 -852.5 -107.5 -847.5 {name=rdcb7 dir=in}
L 4 -110 -850 -90 -850 {}
T {rdcb7} -85 -856 0 0 0.2 0.2 {}
B 5 -112.5 -832.5 -107.5 -827.5 {name=rdcb8 dir=in}
L 4 -110 -830 -90 -830 {}
T {rdcb8} -85 -836 0 0 0.2 0.2 {}
B 5 -112.5 -812.5 -107.5 -807.5 {name=rdcb9 dir=in}
L 4 -110 -810 -90 -810 {}
T {rdcb9} -85 -816 0 0 0.2 0.2 {}
B 5 -112.5 -792.5 -107.5 -787.5 {name=trimb0_0 dir=in}
L 4 -110 -790 -90 -790 {}
T {trimb0_0} -85 -796 0 0 0.2 0.2 {}
B 5 -112.5 -772.5 -107.5 -767.5 {name=trimb0_1 dir=in}
L 4 -110 -770 -90 -770 {}
T {trimb0_1} -85 -776 0 0 0.2 0.2 {}
B 5 -112.5 -752.5 -107.5 -747.5 {name=trimb0_2 dir=in}
L 4 -110 -750 -90 -750 {}
T {trimb0_2} -85 -756 0 0 0.2 0.2 {}
B 5 -112.5 -732.5 -107.5 -727.5 {name=trimb0_3 dir=in}
L 4 -110 -730 -90 -730 {}
T {trimb0_3} -85 -736 0 0 0.2 0.2 {}
B 5 -112.5 -712.5 -107.5 -707.5 {name=trimb0_4 dir=in}
L 4 -110 -710 -90 -710 {}
T {trimb0_4} -85 -716 0 0 0.2 0.2 {}
B 5 -112.5 -692.5 -107.5 -687.5 {name=trimb0_5 dir=in}
L 4 -110 -690 -90 -690 {}
T {trimb0_5} -85 -696 0 0 0.2 0.2 {}
B 5 -112.5 -672.5 -107.5 -667.5 {name=trimb1_0 dir=in}
L 4 -110 -670 -90 -670 {}
T {trimb1_0} -85 -676 0 0 0.2 0.2 {}
B 5 -112.5 -652.5 -107.5 -647.5 {name=trimb1_1 dir=in}
L 4 -110 -650 -90 -650 {}
T {trimb1_1} -85 -656 0 0 0.2 0.2 {}
B 5 -112.5 -632.5 -107.5 -627.5 {name=trimb1_2 dir=in}
L 4 -110 -630 -90 -630 {}
T {trimb1_2} -85 -636 0 0 0.2 0.2 {}
B 5 -112.5 -612.5 -107.5 -607.5 {name=trimb1_3 dir=in}
L 4 -110 -610 -90 -610 {}
T {trimb1_3} -85 -616 0 0 0.2 0.2 {}
B 5 -112.5 -592.5 -107.5 -587.5 {name=trimb1_4 dir=in}
L 4 -110 -590 -90 -590 {}
T {trimb1_4} -85 -596 0 0 0.2 0.2 {}
B 5 -112.5 -572.5 -107.5 -567.5 {name=trimb1_5 dir=in}
L 4 -110 -570 -90 -570 {}
T {trimb1_5} -85 -576 0 0 0.2 0.2 {}
B 5 -112.5 -552.5 -107.5 -547.5 {name=trimb2_0 dir=in}
L 4 -110 -550 -90 -550 {}
T {trimb2_0} -85 -556 0 0 0.2 0.2 {}
B 5 -112.5 -532.5 -107.5 -527.5 {name=trimb2_1 dir=in}
L 4 -110 -530 -90 -530 {}
T {trimb2_1} -85 -536 0 0 0.2 0.2 {}
B 5 -112.5 -512.5 -107.5 -507.5 {name=trimb2_2 dir=in}
L 4 -110 -510 -90 -510 {}
T {trimb2_2} -85 -516 0 0 0.2 0.2 {}
B 5 -112.5 -492.5 -107.5 -487.5 {name=trimb2_3 dir=in}
L 4 -110 -490 -90 -490 {}
T {trimb2_3} -85 -496 0 0 0.2 0.2 {}
B 5 -112.5 -472.5 -107.5 -467.5 {name=trimb2_4 dir=in}
L 4 -110 -470 -90 -470 {}
T {trimb2_4} -85 -476 0 0 0.2 0.2 {}
B 5 -112.5 -452.5 -107.5 -447.5 {name=trimb2_5 dir=in}
L 4 -110 -450 -90 -450 {}
T {trimb2_5} -85 -456 0 0 0.2 0.2 {}
B 5 -112.5 -432.5 -107.5 -427.5 {name=trimb3_0 dir=in}
L 4 -110 -430 -90 -430 {}
T {trimb3_0} -85 -436 0 0 0.2 0.2 {}
B 5 -112.5 -412.5 -107.5 -407.5 {name=trimb3_1 dir=in}
L 4 -110 -410 -90 -410 {}
T {trimb3_1} -85 -416 0 0 0.2 0.2 {}
B 5 -112.5 -392.5 -107.5 -387.5 {name=trimb3_2 dir=in}
L 4 -110 -390 -90 -390 {}
T {trimb3_2} -85 -396 0 0 0.2 0.2 {}
B 5 -112.5 -372.5 -107.5 -367.5 {name=trimb3_3 dir=in}
L 4 -110 -370 -90 -370 {}
T {trimb3_3} -85 -376 0 0 0.2 0.2 {}
B 5 -112.5 -352.5 -107.5 -347.5 {name=trimb3_4 dir=in}
L 4 -110 -350 -90 -350 {}
T {trimb3_4} -85 -356 0 0 0.2 0.2 {}
B 5 -112.5 -332.5 -107.5 -327.5 {name=trimb3_5 dir=in}
L 4 -110 -330 -90 -330 {}
T {trimb3_5} -85 -336 0 0 0.2 0.2 {}
B 5 -112.5 -312.5 -107.5 -307.5 {name=trimb4_0 dir=in}
L 4 -110 -310 -90 -310 {}
T {trimb4_0} -85 -316 0 0 0.2 0.2 {}
B 5 -112.5 -292.5 -107.5 -287.5 {name=trimb4_1 dir=in}
L 4 -110 -290 -90 -290 {}
T {trimb4_1} -85 -296 0 0 0.2 0.2 {}
B 5 -112.5 -272.5 -107.5 -267.5 {name=trimb4_2 dir=in}
L 4 -110 -270 -90 -270 {}
T {trimb4_2} -85 -276 0 0 0.2 0.2 {}
B 5 -112.5 -252.5 -107.5 -247.5 {name=trimb4_3 dir=in}
L 4 -110 -250 -90 -250 {}
T {trimb4_3} -85 -256 0 0 0.2 0.2 {}
B 5 -112.5 -232.5 -107.5 -227.5 {name=trimb4_4 dir=in}
L 4 -110 -230 -90 -230 {}
T {trimb4_4} -85 -236 0 0 0.2 0.2 {}
B 5 -112.5 -212.5 -107.5 -207.5 {name=trimb4_5 dir=in}
L 4 -110 -210 -90 -210 {}
T {trimb4_5} -85 -216 0 0 0.2 0.2 {}
B 5 -112.5 -192.5 -107.5 -187.5 {name=trimb5_0 dir=in}
L 4 -110 -190 -90 -190 {}
T {trimb5_0} -85 -196 0 0 0.2 0.2 {}
B 5 -112.5 -172.5 -107.5 -167.5 {name=trimb5_1 dir=in}
L 4 -110 -170 -90 -170 {}
T {trimb5_1} -85 -176 0 0 0.2 0.2 {}
B 5 -112.5 -152.5 -107.5 -147.5 {name=trimb5_2 dir=in}
L 4 -110 -150 -90 -150 {}
T {trimb5_2} -85 -156 0 0 0.2 0.2 {}
B 5 -112.5 -132.5 -107.5 -127.5 {name=trimb5_3 dir=in}
L 4 -110 -130 -90 -130 {}
T {trimb5_3} -85 -136 0 0 0.2 0.2 {}
B 5 -112.5 -112.5 -107.5 -107.5 {name=trimb5_4 dir=in}
L 4 -110 -110 -90 -110 {}
T {trimb5_4} -85 -116 0 0 0.2 0.2 {}
B 5 -112.5 -92.5 -107.5 -87.5 {name=trimb5_5 dir=in}
L 4 -110 -90 -90 -90 {}
T {trimb5_5} -85 -96 0 0 0.2 0.2 {}
B 5 -112.5 -72.5 -107.5 -67.5 {name=trimb6_0 dir=in}
L 4 -110 -70 -90 -70 {}
T {trimb6_0} -85 -76 0 0 0.2 0.2 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=trimb6_1 dir=in}
L 4 -110 -50 -90 -50 {}
T {trimb6_1} -85 -56 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=trimb6_2 dir=in}
L 4 -110 -30 -90 -30 {}
T {trimb6_2} -85 -36 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=trimb6_3 dir=in}
L 4 -110 -10 -90 -10 {}
T {trimb6_3} -85 -16 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=trimb6_4 dir=in}
L 4 -110 10 -90 10 {}
T {trimb6_4} -85 4 0 0 0.2 0.2 {}
B 5 -112.5 27.5 -107.5 32.5 {name=trimb6_5 dir=in}
L 4 -110 30 -90 30 {}
T {trimb6_5} -85 24 0 0 0.2 0.2 {}
B 5 -112.5 47.5 -107.5 52.5 {name=trimb7_0 dir=in}
L 4 -110 50 -90 50 {}
T {trimb7_0} -85 44 0 0 0.2 0.2 {}
B 5 -112.5 67.5 -107.5 72.5 {name=trimb7_1 dir=in}
L 4 -110 70 -90 70 {}
T {trimb7_1} -85 64 0 0 0.2 0.2 {}
B 5 -112.5 87.5 -107.5 92.5 {name=trimb7_2 dir=in}
L 4 -110 90 -90 90 {}
T {trimb7_2} -85 84 0 0 0.2 0.2 {}
B 5 -112.5 107.5 -107.5 112.5 {name=trimb7_3 dir=in}
L 4 -110 110 -90 110 {}
T {trimb7_3} -85 104 0 0 0.2 0.2 {}
B 5 -112.5 127.5 -107.5 132.5 {name=trimb7_4 dir=in}
L 4 -110 130 -90 130 {}
T {trimb7_4} -85 124 0 0 0.2 0.2 {}
B 5 -112.5 147.5 -107.5 152.5 {name=trimb7_5 dir=in}
L 4 -110 150 -90 150 {}
T {trimb7_5} -85 144 0 0 0.2 0.2 {}
B 5 -112.5 167.5 -107.5 172.5 {name=trimb8_0 dir=in}
L 4 -110 170 -90 170 {}
T {trimb8_0} -85 164 0 0 0.2 0.2 {}
B 5 -112.5 187.5 -107.5 192.5 {name=trimb8_1 dir=in}
L 4 -110 190 -90 190 {}
T {trimb8_1} -85 184 0 0 0.2 0.2 {}
B 5 -112.5 207.5 -107.5 212.5 {name=trimb8_2 dir=in}
L 4 -110 210 -90 210 {}
T {trimb8_2} -85 204 0 0 0.2 0.2 {}
B 5 -112.5 227.5 -107.5 232.5 {name=trimb8_3 dir=in}
L 4 -110 230 -90 230 {}
T {trimb8_3} -85 224 0 0 0.2 0.2 {}
B 5 -112.5 247.5 -107.5 252.5 {name=trimb8_4 dir=in}
L 4 -110 250 -90 250 {}
T {trimb8_4} -85 244 0 0 0.2 0.2 {}
B 5 -112.5 267.5 -107.5 272.5 {name=trimb8_5 dir=in}
L 4 -110 270 -90 270 {}
T {trimb8_5} -85 264 0 0 0.2 0.2 {}
B 5 -112.5 287.5 -107.5 292.5 {name=trimb9_0 dir=in}
L 4 -110 290 -90 290 {}
T {trimb9_0} -85 284 0 0 0.2 0.2 {}
B 5 -112.5 307.5 -107.5 312.5 {name=trimb9_1 dir=in}
L 4 -110 310 -90 310 {}
T {trimb9_1} -85 304 0 0 0.2 0.2 {}
B 5 -112.5 327.5 -107.5 332.5 {name=trimb9_2 dir=in}
L 4 -110 330 -90 330 {}
T {trimb9_2} -85 324 0 0 0.2 0.2 {}
B 5 -112.5 347.5 -107.5 352.5 {name=trimb9_3 dir=in}
L 4 -110 350 -90 350 {}
T {trimb9_3} -85 344 0 0 0.2 0.2 {}
B 5 -112.5 367.5 -107.5 372.5 {name=trimb9_4 dir=in}
L 4 -110 370 -90 370 {}
T {trimb9_4} -85 364 0 0 0.2 0.2 {}
B 5 -112.5 387.5 -107.5 392.5 {name=trimb9_5 dir=in}
L 4 -110 390 -90 390 {}
T {trimb9_5} -85 384 0 0 0.2 0.2 {}
B 5 -112.5 407.5 -107.5 412.5 {name=trimb10_0 dir=in}
L 4 -110 410 -90 410 {}
T {trimb10_0} -85 404 0 0 0.2 0.2 {}
B 5 -112.5 427.5 -107.5 432.5 {name=trimb10_1 dir=in}
L 4 -110 430 -90 430 {}
T {trimb10_1} -85 424 0 0 0.2 0.2 {}
B 5 -112.5 447.5 -107.5 452.5 {name=trimb10_2 dir=in}
L 4 -110 450 -90 450 {}
T {trimb10_2} -85 444 0 0 0.2 0.2 {}
B 5 -112.5 467.5 -107.5 472.5 {name=trimb10_3 dir=in}
L 4 -110 470 -90 470 {}
T {trimb10_3} -85 464 0 0 0.2 0.2 {}
B 5 -112.5 487.5 -107.5 492.5 {name=trimb10_4 dir=in}
L 4 -110 490 -90 490 {}
T {trimb10_4} -85 484 0 0 0.2 0.2 {}
B 5 -112.5 507.5 -107.5 512.5 {name=trimb10_5 dir=in}
L 4 -110 510 -90 510 {}
T {trimb10_5} -85 504 0 0 0.2 0.2 {}
B 5 -112.5 527.5 -107.5 532.5 {name=trimb11_0 dir=in}
L 4 -110 530 -90 530 {}
T {trimb11_0} -85 524 0 0 0.2 0.2 {}
B 5 -112.5 547.5 -107.5 552.5 {name=trimb11_1 dir=in}
L 4 -110 550 -90 550 {}
T {trimb11_1} -85 544 0 0 0.2 0.2 {}
B 5 -112.5 567.5 -107.5 572.5 {name=trimb11_2 dir=in}
L 4 -110 570 -90 570 {}
T {trimb11_2} -85 564 0 0 0.2 0.2 {}
B 5 -112.5 587.5 -107.5 592.5 {name=trimb11_3 dir=in}
L 4 -110 590 -90 590 {}
T {trimb11_3} -85 584 0 0 0.2 0.2 {}
B 5 -112.5 607.5 -107.5 612.5 {name=trimb11_4 dir=in}
L 4 -110 610 -90 610 {}
T {trimb11_4} -85 604 0 0 0.2 0.2 {}
B 5 -112.5 627.5 -107.5 632.5 {name=trimb11_5 dir=in}
L 4 -110 630 -90 630 {}
T {trimb11_5} -85 624 0 0 0.2 0.2 {}
B 5 -112.5 647.5 -107.5 652.5 {name=trimb12_0 dir=in}
L 4 -110 650 -90 650 {}
T {trimb12_0} -85 644 0 0 0.2 0.2 {}
B 5 -112.5 667.5 -107.5 672.5 {name=trimb12_1 dir=in}
L 4 -110 670 -90 670 {}
T {trimb12_1} -85 664 0 0 0.2 0.2 {}
B 5 -112.5 687.5 -107.5 692.5 {name=trimb12_2 dir=in}
L 4 -110 690 -90 690 {}
T {trimb12_2} -85 684 0 0 0.2 0.2 {}
B 5 -112.5 707.5 -107.5 712.5 {name=trimb12_3 dir=in}
L 4 -110 710 -90 710 {}
T {trimb12_3} -85 704 0 0 0.2 0.2 {}
B 5 -112.5 727.5 -107.5 732.5 {name=trimb12_4 dir=in}
L 4 -110 730 -90 730 {}
T {trimb12_4} -85 724 0 0 0.2 0.2 {}
B 5 -112.5 747.5 -107.5 752.5 {name=trimb12_5 dir=in}
L 4 -110 750 -90 750 {}
T {trimb12_5} -85 744 0 0 0.2 0.2 {}
B 5 -112.5 767.5 -107.5 772.5 {name=trimb13_0 dir=in}
L 4 -110 770 -90 770 {}
T {trimb13_0} -85 764 0 0 0.2 0.2 {}
B 5 -112.5 787.5 -107.5 792.5 {name=trimb13_1 dir=in}
L 4 -110 790 -90 790 {}
T {trimb13_1} -85 784 0 0 0.2 0.2 {}
B 5 -112.5 807.5 -107.5 812.5 {name=trimb13_2 dir=in}
L 4 -110 810 -90 810 {}
T {trimb13_2} -85 804 0 0 0.2 0.2 {}
B 5 -112.5 827.5 -107.5 832.5 {name=trimb13_3 dir=in}
L 4 -110 830 -90 830 {}
T {trimb13_3} -85 824 0 0 0.2 0.2 {}
B 5 -112.5 847.5 -107.5 852.5 {name=trimb13_4 dir=in}
L 4 -110 850 -90 850 {}
T {trimb13_4} -85 844 0 0 0.2 0.2 {}
B 5 -112.5 867.5 -107.5 872.5 {name=trimb13_5 dir=in}
L 4 -110 870 -90 870 {}
T {trimb13_5} -85 864 0 0 0.2 0.2 {}
B 5 -112.5 887.5 -107.5 892.5 {name=trimb14_0 dir=in}
L 4 -110 890 -90 890 {}
T {trimb14_0} -85 884 0 0 0.2 0.2 {}
B 5 -112.5 907.5 -107.5 912.5 {name=trimb14_1 dir=in}
L 4 -110 910 -90 910 {}
T {trimb14_1} -85 904 0 0 0.2 0.2 {}
B 5 -112.5 927.5 -107.5 932.5 {name=trimb14_2 dir=in}
L 4 -110 930 -90 930 {}
T {trimb14_2} -85 924 0 0 0.2 0.2 {}
B 5 -112.5 947.5 -107.5 952.5 {name=trimb14_3 dir=in}
L 4 -110 950 -90 950 {}
T {trimb14_3} -85 944 0 0 0.2 0.2 {}
B 5 -112.5 967.5 -107.5 972.5 {name=trimb14_4 dir=in}
L 4 -110 970 -90 970 {}
T {trimb14_4} -85 964 0 0 0.2 0.2 {}
B 5 -112.5 987.5 -107.5 992.5 {name=trimb14_5 dir=in}
L 4 -110 990 -90 990 {}
T {trimb14_5} -85 984 0 0 0.2 0.2 {}
B 5 -112.5 1007.5 -107.5 1012.5 {name=trimb15_0 dir=in}
L 4 -110 1010 -90 1010 {}
T {trimb15_0} -85 1004 0 0 0.2 0.2 {}
B 5 -112.5 1027.5 -107.5 1032.5 {name=trimb15_1 dir=in}
L 4 -110 1030 -90 1030 {}
T {trimb15_1} -85 1024 0 0 0.2 0.2 {}
B 5 -112.5 1047.5 -107.5 1052.5 {name=trimb15_2 dir=in}
L 4 -110 1050 -90 1050 {}
T {trimb15_2} -85 1044 0 0 0.2 0.2 {}
B 5 -112.5 1067.5 -107.5 1072.5 {name=trimb15_3 dir=in}
L 4 -110 1070 -90 1070 {}
T {trimb15_3} -85 1064 0 0 0.2 0.2 {}
B 5 -112.5 1087.5 -107.5 1092.5 {name=trimb15_4 dir=in}
L 4 -110 1090 -90 1090 {}
T {trimb15_4} -85 1084 0 0 0.2 0.2 {}
B 5 -112.5 1107.5 -107.5 1112.5 {name=trimb15_5 dir=in}
L 4 -110 1110 -90 1110 {}
T {trimb15_5} -85 1104 0 0 0.2 0.2 {}
B 5 107.5 -1132.5 112.5 -1127.5 {name=q0 dir=out}
L 4 110 -1130 90 -1130 {}
T {q0} 85 -1136 0 1 0.2 0.2 {}
B 5 107.5 -1112.5 112.5 -1107.5 {name=q1 dir=out}
L 4 110 -1110 90 -1110 {}
T {q1} 85 -1116 0 1 0.2 0.2 {}
B 5 107.5 -1092.5 112.5 -1087.5 {name=q2 dir=out}
L 4 110 -1090 90 -1090 {}
T {q2} 85 -1096 0 1 0.2 0.2 {}
B 5 107.5 -1072.5 112.5 -1067.5 {name=q3 dir=out}
L 4 110 -1070 90 -1070 {}
T {q3} 85 -1076 0 1 0.2 0.2 {}
B 5 107.5 -1052.5 112.5 -1047.5 {name=q4 dir=out}
L 4 110 -1050 90 -1050 {}
T {q4} 85 -1056 0 1 0.2 0.2 {}
B 5 107.5 -1032.5 112.5 -1027.5 {name=q5 dir=out}
L 4 110 -1030 90 -1030 {}
T {q5} 85 -1036 0 1 0.2 0.2 {}
B 5 107.5 -1012.5 112.5 -1007.5 {name=q6 dir=out}
L 4 110 -1010 90 -1010 {}
T {q6} 85 -1016 0 1 0.2 0.2 {}
B 5 107.5 -992.5 112.5 -987.5 {name=q7 dir=out}
L 4 110 -990 90 -990 {}
T {q7} 85 -996 0 1 0.2 0.2 {}
B 5 107.5 -972.5 112.5 -967.5 {name=q8 dir=out}
L 4 110 -970 90 -970 {}
T {q8} 85 -976 0 1 0.2 0.2 {}
B 5 107.5 -952.5 112.5 -947.5 {name=q9 dir=out}
L 4 110 -950 90 -950 {}
T {q9} 85 -956 0 1 0.2 0.2 {}
B 5 107.5 -932.5 112.5 -927.5 {name=q10 dir=out}
L 4 110 -930 90 -930 {}
T {q10} 85 -936 0 1 0.2 0.2 {}
B 5 107.5 -912.5 112.5 -907.5 {name=q11 dir=out}
L 4 110 -910 90 -910 {}
T {q11} 85 -916 0 1 0.2 0.2 {}
B 5 107.5 -892.5 112.5 -887.5 {name=q12 dir=out}
L 4 110 -890 90 -890 {}
T {q12} 85 -896 0 1 0.2 0.2 {}
B 5 107.5 -872.5 112.5 -867.5 {name=q13 dir=out}
L 4 110 -870 90 -870 {}
T {q13} 85 -876 0 1 0.2 0.2 {}
B 5 107.5 -852.5 112.5 -847.5 {name=q14 dir=out}
L 4 110 -850 90 -850 {}
T {q14} 85 -856 0 1 0.2 0.2 {}
B 5 107.5 -832.5 112.5 -827.5 {name=q15 dir=out}
L 4 110 -830 90 -830 {}
T {q15} 85 -836 0 1 0.2 0.2 {}
B 5 107.5 -812.5 112.5 -807.5 {name=cal_start_q dir=out}
L 4 110 -810 90 -810 {}
T {cal_start_q} 85 -816 0 1 0.2 0.2 {}
B 5 107.5 -792.5 112.5 -787.5 {name=cal_stop_q dir=out}
L 4 110 -790 90 -790 {}
T {cal_stop_q} 85 -796 0 1 0.2 0.2 {}
B 5 107.5 -772.5 112.5 -767.5 {name=vdd dir=inout}
L 4 110 -770 90 -770 {}
T {vdd} 85 -776 0 1 0.2 0.2 {}
B 5 107.5 -752.5 112.5 -747.5 {name=vss dir=inout}
L 4 110 -750 90 -750 {}
T {vss} 85 -756 0 1 0.2 0.2 {}
T {@symname} -90 -1180 0 0 0.3 0.3 {}
T {@name} -90 1155 0 0 0.3 0.3 {}
