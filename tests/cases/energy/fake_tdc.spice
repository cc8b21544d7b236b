.subckt tdc start stop cal rdc_cal cal_edge sample_clk clear rdcb0 rdcb1 rdcb2 rdcb3
+ rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9 trimb0_0 trimb0_1 trimb0_2 trimb0_3 trimb0_4
+ trimb0_5 trimb1_0 trimb1_1 trimb1_2 trimb1_3 trimb1_4 trimb1_5 trimb2_0 trimb2_1
+ trimb2_2 trimb2_3 trimb2_4 trimb2_5 trimb3_0 trimb3_1 trimb3_2 trimb3_3 trimb3_4
+ trimb3_5 trimb4_0 trimb4_1 trimb4_2 trimb4_3 trimb4_4 trimb4_5 trimb5_0 trimb5_1
+ trimb5_2 trimb5_3 trimb5_4 trimb5_5 trimb6_0 trimb6_1 trimb6_2 trimb6_3 trimb6_4
+ trimb6_5 trimb7_0 trimb7_1 trimb7_2 trimb7_3 trimb7_4 trimb7_5 trimb8_0 trimb8_1
+ trimb8_2 trimb8_3 trimb8_4 trimb8_5 trimb9_0 trimb9_1 trimb9_2 trimb9_3 trimb9_4
+ trimb9_5 trimb10_0 trimb10_1 trimb10_2 trimb10_3 trimb10_4 trimb10_5 trimb11_0
+ trimb11_1 trimb11_2 trimb11_3 trimb11_4 trimb11_5 trimb12_0 trimb12_1 trimb12_2
+ trimb12_3 trimb12_4 trimb12_5 trimb13_0 trimb13_1 trimb13_2 trimb13_3 trimb13_4
+ trimb13_5 trimb14_0 trimb14_1 trimb14_2 trimb14_3 trimb14_4 trimb14_5 trimb15_0
+ trimb15_1 trimb15_2 trimb15_3 trimb15_4 trimb15_5 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 cal_start_q cal_stop_q vdd vss
* CHAIN ENDS AND SAMPLERS
* high from 1 to 6 ns, q<k> only where qon<k> is 1
bs16 s16 vss v=v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bf16 f16 vss v=v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq0 q0 vss v=qon0*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq1 q1 vss v=qon1*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq2 q2 vss v=qon2*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq3 q3 vss v=qon3*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq4 q4 vss v=qon4*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq5 q5 vss v=qon5*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq6 q6 vss v=qon6*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq7 q7 vss v=qon7*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq8 q8 vss v=qon8*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq9 q9 vss v=qon9*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq10 q10 vss v=qon10*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq11 q11 vss v=qon11*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq12 q12 vss v=qon12*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq13 q13 vss v=qon13*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq14 q14 vss v=qon14*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
bq15 q15 vss v=qon15*v(vdd)*pwl(time, 0, 0, 1n, 0, 1.01n, 1, 6n, 1, 6.01n, 0)
* SUPPLY
* vdd / 10 kohm and 1 uA for each unit of stage 0's trim code
bload vdd vss i=v(vdd)/10k + 1u*(1*(v(trimb0_0) < v(vdd)/2) + 2*(v(trimb0_1) < v(vdd)/2) + 4*(v(trimb0_2) < v(vdd)/2) + 8*(v(trimb0_3) < v(vdd)/2) + 16*(v(trimb0_4) < v(vdd)/2) + 32*(v(trimb0_5) < v(vdd)/2))
.ends tdc
