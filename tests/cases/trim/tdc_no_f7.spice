* tdc with its chain nets as resistors
.subckt tdc start stop cal rdc_cal cal_edge sample_clk clear rdcb0 rdcb1 rdcb2 rdcb3 rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9 trimb0_0 trimb0_1 trimb0_2 trimb0_3 trimb0_4 trimb0_5 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 trimb1_5 trimb2_0 trimb2_1 trimb2_2 trimb2_3 trimb2_4 trimb2_5 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4 trimb3_5 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 trimb4_5 trimb5_0 trimb5_1 trimb5_2 trimb5_3 trimb5_4 trimb5_5 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4 trimb6_5 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 trimb7_5 trimb8_0 trimb8_1 trimb8_2 trimb8_3 trimb8_4 trimb8_5 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4 trimb9_5 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 trimb10_5 trimb11_0 trimb11_1 trimb11_2 trimb11_3 trimb11_4 trimb11_5 trimb12_0 trimb12_1 trimb12_2 trimb12_3 trimb12_4 trimb12_5 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4 trimb13_5 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb14_5 trimb15_0 trimb15_1 trimb15_2 trimb15_3 trimb15_4 trimb15_5 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cal_start_q cal_stop_q vdd vss
r0 f0 f1 1k
r1 f1 f2 1k
r2 f2 f3 1k
r3 f3 f4 1k
r4 f4 f5 1k
r5 f5 f6 1k
r6 f6 x6 1k
r7 x7 f8 1k
r8 f8 f9 1k
r9 f9 f10 1k
r10 f10 f11 1k
r11 f11 f12 1k
r12 f12 f13 1k
r13 f13 f14 1k
r14 f14 f15 1k
r15 f15 f16 1k
r16 s0 f0 1k
.ends
