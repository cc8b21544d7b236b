* Stage delays under the kit's mismatch models, one sample per seed
.lib cornerMOSlv.lib {{SECTION}}
.include stage.spice
.param vdd={{VDD}}
.temp {{TEMP}}

vsupply vdd 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p 5n 10n)

* DRIVER
XDP1 a launch vdd vdd sg13_lv_pmos w={{DRIVER_WP}}u l={{LENGTH}}u ng=1 m=1
XDN1 a launch 0 0 sg13_lv_nmos w={{DRIVER_WN}}u l={{LENGTH}}u ng=1 m=1
XDP2 b a vdd vdd sg13_lv_pmos w={{DRIVER_WP}}u l={{LENGTH}}u ng=1 m=1
XDN2 b a 0 0 sg13_lv_nmos w={{DRIVER_WN}}u l={{LENGTH}}u ng=1 m=1

* STAGES
* Every trim line is high, so every bit is out.
x0 b b {{TRIM_LINES}} s1 f1 q0 vdd 0 vernier_stage
x1 s1 f1 {{TRIM_LINES}} s2 f2 q1 vdd 0 vernier_stage
x2 s2 f2 {{TRIM_LINES}} s3 f3 q2 vdd 0 vernier_stage

.control
set num_threads=1
let half = {{VDD}}/2

* SAMPLES
* setseed 0 draws a new sequence on every run, so seeds start at 1. mc_source
* parses the netlist again, which draws the mismatch of every device afresh.
{{SAMPLES}}
.endc

.end
