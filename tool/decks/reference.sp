* Start unit and RDC with one stage as load: reference and mode benches
.include {{HEADER}}
{{NETLISTS}}

* Each run sets the mode, the level of cal_edge before its edge, the pins, the
* sample time and the code by alter, which spares the circuit a reset
vsupply vdd 0 {vdd}
vcal cal 0 {vdd}
vrdccal rdc_cal 0 {vdd}
vstart start 0 pwl(0 0 {{EDGE_START}} 0 {{EDGE_END}} 0)
vstop stop 0 pwl(0 0 {{EDGE_START}} 0 {{EDGE_END}} 0)
vclear clear 0 pwl(0 0 {{EDGE_START}} 0 {{EDGE_END}} 0)
vedge cal_edge 0 pwl(0 0 {{EDGE_START}} 0 {{EDGE_END}} {vdd})
vsample sample_clk 0 pwl(0 0 {{SAMPLE_START}} 0 {{SAMPLE_END}} {vdd})

* RDC CODE
* A set bit pulls its line low, which switches its load in
vrdcb0 rdcb0 0 {vdd}
vrdcb1 rdcb1 0 {vdd}
vrdcb2 rdcb2 0 {vdd}
vrdcb3 rdcb3 0 {vdd}
vrdcb4 rdcb4 0 {vdd}
vrdcb5 rdcb5 0 {vdd}
vrdcb6 rdcb6 0 {vdd}
vrdcb7 rdcb7 0 {vdd}
vrdcb8 rdcb8 0 {vdd}
vrdcb9 rdcb9 0 {vdd}

* BLOCK
xunit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out
+ cal_start_q cal_stop_q vdd 0 start_unit
xrdc rdc_in rdcb0 rdcb1 rdcb2 rdcb3 rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9 rdc_out vdd 0 rdc

* Stage 0 of the converter as the load, every trim bit out
{{STAGE}}

{{NODESETS}}

.control
set num_threads=1
set numdgt=12
option noinit

* KLU solves the extracted netlists 1.5 to 2 times as fast as the default solver,
* with the same decisions and crossing times within a few fs
option klu
{{RUNS}}
.endc

.end
