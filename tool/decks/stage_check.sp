* Slow and fast stage delays of the middle stage, for the model check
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
x0 b b {{TRIM_LINES}} s1 f1 q0 vdd 0 vernier_stage
x1 s1 f1 {{TRIM_LINES}} s2 f2 q1 vdd 0 vernier_stage
x2 s2 f2 {{TRIM_LINES}} s3 f3 q2 vdd 0 vernier_stage

.control
set num_threads=1
tran 0.5p {{STOP}}
let half = {{VDD}}/2
meas tran slow_s trig v(s1) val=$&half rise=1 targ v(s2) val=$&half rise=1
meas tran fast_s trig v(f1) val=$&half rise=1 targ v(f2) val=$&half rise=1
let slow_ps = slow_s*1e12
let fast_ps = fast_s*1e12
echo "slow_ps = $&slow_ps"
echo "fast_ps = $&fast_ps"
.endc

.end
