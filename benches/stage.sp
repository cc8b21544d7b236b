* Vernier stage: chain delays, raw LSB and trim bit steps
* x1 is measured; x0 shapes its input edges and x2 loads its outputs.

.param tb0=1 tb1=1 tb2=1 tb3=1 tb4=1 tb5=1

vsupply vdd 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p 1.1n 2.2n)

* DRIVER
XDP1 a launch vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XDN1 a launch 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XDP2 b a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XDN2 b a 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* TRIM LINES
* A low line switches its load in, so 1 leaves the bit out.
vtrim0 t0 0 {vdd*tb0}
vtrim1 t1 0 {vdd*tb1}
vtrim2 t2 0 {vdd*tb2}
vtrim3 t3 0 {vdd*tb3}
vtrim4 t4 0 {vdd*tb4}
vtrim5 t5 0 {vdd*tb5}

x0 b b vdd vdd vdd vdd vdd vdd s1 f1 q0 vdd 0 vernier_stage
x1 s1 f1 t0 t1 t2 t3 t4 t5 s2 f2 q1 vdd 0 vernier_stage
x2 s2 f2 vdd vdd vdd vdd vdd vdd s3 f3 q2 vdd 0 vernier_stage

.control
set num_threads=1

* ALL BITS OUT
tran 0.5p 2.4n
let half = v(vdd)[0]/2
meas tran slow_s trig v(s1) val=$&half rise=1 targ v(s2) val=$&half rise=1
meas tran fast_s trig v(f1) val=$&half rise=1 targ v(f2) val=$&half rise=1
meas tran fast_back_s trig v(f1) val=$&half fall=1 targ v(f2) val=$&half fall=1
let slow_ps = slow_s*1e12
let fast_ps = fast_s*1e12
let lsb_ps = (slow_s - fast_s)*1e12
echo "slow_ps = $&slow_ps"
echo "fast_ps = $&fast_ps"
echo "lsb_ps = $&lsb_ps"
set fast_base = $&fast_s
set fast_back_base = $&fast_back_s

* ONE BIT IN AT A TIME
* fall: the trim node falls (rising launch); rise: it rises (falling launch)
foreach bit 0 1 2 3 4 5
  alterparam tb$bit=0
  if $bit > 0
    let previous = $bit - 1
    alterparam tb$&previous=1
  end
  reset
  tran 0.5p 2.4n
  let half = v(vdd)[0]/2
  meas tran fast_s trig v(f1) val=$&half rise=1 targ v(f2) val=$&half rise=1
  meas tran fast_back_s trig v(f1) val=$&half fall=1 targ v(f2) val=$&half fall=1
  let step_fall = (fast_s - $fast_base)*1e12
  let step_rise = (fast_back_s - $fast_back_base)*1e12
  echo "trim_fall_b$bit = $&step_fall"
  echo "trim_rise_b$bit = $&step_rise"
end
.endc

.end
