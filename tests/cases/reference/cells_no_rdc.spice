* The bench's cells, ports only
.subckt start_unit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out
+ cal_start_q cal_stop_q vdd vss
.ends
.SUBCKT vernier_stage s_in f_in trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 s_out f_out q vdd vss
.ends
