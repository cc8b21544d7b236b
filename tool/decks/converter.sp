* Converter benchmark: VC calibration mode, cal_edge every 2.5 ns, trim code 32

vsupply tdc_vdd 0 {vdd}
vcal cal 0 {vdd}
vedge cal_edge 0 pulse(0 {vdd} 100p 20p 20p 1.2n 2.5n)

* RDC LINES AND TRIM LINES
* A low line switches its load in: RDC code 0, and bit 5 of every stage's trim in.
vrdc rdc_line 0 {vdd}
vtrim_out trim_out 0 {vdd}
vtrim_in trim_in 0 0

xtdc 0 0 cal 0 cal_edge 0 0
+ rdc_line rdc_line rdc_line rdc_line rdc_line rdc_line rdc_line rdc_line rdc_line rdc_line
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ trim_out trim_out trim_out trim_out trim_out trim_in trim_out trim_out trim_out trim_out trim_out trim_in
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 start_q stop_q tdc_vdd 0 tdc

.control
.endc
.end
