* Vernier strip: energy of one conversion and reset, calibrated code and span
* 16 abutted stages behind the stage bench's driver, fed from their own supply.

.param tb0=1 tb1=1 tb2=1 tb3=1 tb4=1 tb5=1

vsupply vdd 0 {vdd}
vstrip vstrip 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p 4.97n 20n)

* DRIVER
XDP1 a launch vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XDN1 a launch 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XDP2 s0 a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XDN2 s0 a 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* TRIM LINES
* A low line switches its load in, so 1 leaves the bit out.
vtrim0 t0 0 {vdd*tb0}
vtrim1 t1 0 {vdd*tb1}
vtrim2 t2 0 {vdd*tb2}
vtrim3 t3 0 {vdd*tb3}
vtrim4 t4 0 {vdd*tb4}
vtrim5 t5 0 {vdd*tb5}

* STRIP
x0 s0 s0 t0 t1 t2 t3 t4 t5 s1 f1 q0 vstrip 0 vernier_stage
x1 s1 f1 t0 t1 t2 t3 t4 t5 s2 f2 q1 vstrip 0 vernier_stage
x2 s2 f2 t0 t1 t2 t3 t4 t5 s3 f3 q2 vstrip 0 vernier_stage
x3 s3 f3 t0 t1 t2 t3 t4 t5 s4 f4 q3 vstrip 0 vernier_stage
x4 s4 f4 t0 t1 t2 t3 t4 t5 s5 f5 q4 vstrip 0 vernier_stage
x5 s5 f5 t0 t1 t2 t3 t4 t5 s6 f6 q5 vstrip 0 vernier_stage
x6 s6 f6 t0 t1 t2 t3 t4 t5 s7 f7 q6 vstrip 0 vernier_stage
x7 s7 f7 t0 t1 t2 t3 t4 t5 s8 f8 q7 vstrip 0 vernier_stage
x8 s8 f8 t0 t1 t2 t3 t4 t5 s9 f9 q8 vstrip 0 vernier_stage
x9 s9 f9 t0 t1 t2 t3 t4 t5 s10 f10 q9 vstrip 0 vernier_stage
x10 s10 f10 t0 t1 t2 t3 t4 t5 s11 f11 q10 vstrip 0 vernier_stage
x11 s11 f11 t0 t1 t2 t3 t4 t5 s12 f12 q11 vstrip 0 vernier_stage
x12 s12 f12 t0 t1 t2 t3 t4 t5 s13 f13 q12 vstrip 0 vernier_stage
x13 s13 f13 t0 t1 t2 t3 t4 t5 s14 f14 q13 vstrip 0 vernier_stage
x14 s14 f14 t0 t1 t2 t3 t4 t5 s15 f15 q14 vstrip 0 vernier_stage
x15 s15 f15 t0 t1 t2 t3 t4 t5 s16 f16 q15 vstrip 0 vernier_stage

.control
set num_threads=1
save v(vdd) v(s0) v(s7) v(s8) v(f7) v(f8) v(s16) v(f16) i(vstrip)

* ONE RUN EACH: ALL BITS OUT, ALL IN, CALIBRATED
* Steps of 5 ps give the delays of 0.5 ps steps within 0.05 ps.
set code = 0
foreach run out in cal
  * a 1 in the code switches that bit's load in
  let remaining = $code
  foreach bit 0 1 2 3 4 5
    let line = 1 - (remaining - 2*floor(remaining/2))
    alterparam tb$bit = $&line
    let remaining = floor(remaining/2)
  end
  reset
  tran 5p 10n
  let half = v(vdd)[0]/2

  * Both edges must leave the strip, rising before the launch falls at 5.1 ns and
  * falling before the end; a late edge leaves its measure unset and the let fails.
  meas tran s_rise_out_s when v(s16)=$&half rise=1 to=5n
  meas tran f_rise_out_s when v(f16)=$&half rise=1 to=5n
  meas tran s_fall_out_s when v(s16)=$&half fall=1 to=9.9n
  meas tran f_fall_out_s when v(f16)=$&half fall=1 to=9.9n
  let cleared = s_rise_out_s + f_rise_out_s + s_fall_out_s + f_fall_out_s

  * ENERGY
  meas tran strip_charge integ i(vstrip) from=0 to=10n
  let energy_pj = -strip_charge*v(vdd)[0]*1e12
  echo "energy_{$run}_pj = $&energy_pj"

  * MIDDLE STAGE AND SPAN, ALL BITS OUT
  strcmp other $run out
  if $other = 0
    meas tran slow_out_s trig v(s7) val=$&half rise=1 targ v(s8) val=$&half rise=1
    meas tran fast_out_s trig v(f7) val=$&half rise=1 targ v(f8) val=$&half rise=1
    meas tran span_s trig v(s0) val=$&half rise=1 targ v(s16) val=$&half rise=1
    let span_ns = span_s*1e9
    let lsb_ps = (slow_out_s - fast_out_s)*1e12
    echo "span_ns = $&span_ns"
    echo "lsb_ps = $&lsb_ps"
    set lsb_base = $&lsb_ps
    set fast_base = $&fast_out_s
    set code = 63
  end

  * CALIBRATED CODE
  * round((lsb - 11 ps) / unit), clamped to the six bits
  strcmp other $run in
  if $other = 0
    meas tran fast_in_s trig v(f7) val=$&half rise=1 targ v(f8) val=$&half rise=1
    let unit_ps = (fast_in_s - $fast_base)*1e12/63
    let calibrated = floor(($lsb_base - 11)/unit_ps + 0.5)
    if calibrated < 0
      let calibrated = 0
    end
    if calibrated > 63
      let calibrated = 63
    end
    echo "unit_ps = $&unit_ps"
    echo "cal_code = $&calibrated"
    set code = $&calibrated
  end
end
.endc

.end
