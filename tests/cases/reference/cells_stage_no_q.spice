* The bench's cells, ports only
.subckt rdc in rdcb0 rdcb1 rdcb2 rdcb3 rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9 out vdd vss
.ends
.subckt start_unit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out
+ cal_start_q cal_stop_q vdd vss
.ends
.SUBCKT vernier_stage s_in f_in trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 s_out f_out vdd vss
.ends
