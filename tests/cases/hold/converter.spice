* Start unit, reference chain at code 0 and three stages with every trim bit out, at tt
.lib cornerMOSlv.lib mos_tt
.include start_unit.spice
.include rdc.spice
.include vernier_stage.spice
.param vdd=1.2
.temp 27

vsupply vdd 0 {vdd}
xunit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s0 f0 start_q stop_q vdd 0
+ start_unit
xreference rdc_in vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdc_out vdd 0 rdc
x0 s0 f0 vdd vdd vdd vdd vdd vdd s1 f1 q0 vdd 0 vernier_stage
x1 s1 f1 vdd vdd vdd vdd vdd vdd s2 f2 q1 vdd 0 vernier_stage
x2 s2 f2 vdd vdd vdd vdd vdd vdd s3 f3 q2 vdd 0 vernier_stage
