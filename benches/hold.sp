* Start unit hold: energy, q valid time, shortest clear and held decisions
* The start unit and the reference chain are fed from supplies of their own.

.param input=80p clear_width=256p
.param first_rise=300p start_fall=1.8n stop_fall=1.8n clear_at=2.2n second_rise=3.8n
.csparam first_rise={first_rise}
.csparam inputs_fall={start_fall}
.csparam clear_at={clear_at}
.csparam second_rise={second_rise}

vsupply vdd 0 {vdd}
vunit unit_vdd 0 {vdd}
vreference reference_vdd 0 {vdd}

* EDGES
* Each edge is a 10 ps ramp centred on its time. The clear pulse is clear_width wide
* at half swing, from a power-up clear that ends at 100 ps.
vstart start 0 pwl(0 0 {first_rise-5p} 0 {first_rise+5p} {vdd} {start_fall-5p} {vdd}
+ {start_fall+5p} 0 {second_rise-5p} 0 {second_rise+5p} {vdd})
vstop stop 0 pwl(0 0 {first_rise+input-5p} 0 {first_rise+input+5p} {vdd} {stop_fall-5p} {vdd}
+ {stop_fall+5p} 0 {second_rise+input-5p} 0 {second_rise+input+5p} {vdd})
vclear clear 0 pwl(0 {vdd} 95p {vdd} 105p 0 {clear_at-min(5p,clear_width/4)} 0
+ {clear_at+min(5p,clear_width/4)} {vdd} {clear_at+clear_width-min(5p,clear_width/4)} {vdd}
+ {clear_at+clear_width+min(5p,clear_width/4)} 0)

* CONVERTER
* Normal mode, reference code 0 (a low line switches its load in), every trim bit out
xunit start stop 0 0 0 clear 0 rdc_out rdc_in s0 f0 start_q stop_q unit_vdd 0 start_unit
xreference rdc_in vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdc_out reference_vdd 0 rdc
x0 s0 f0 vdd vdd vdd vdd vdd vdd s1 f1 q0 vdd 0 vernier_stage
x1 s1 f1 vdd vdd vdd vdd vdd vdd s2 f2 q1 vdd 0 vernier_stage
x2 s2 f2 vdd vdd vdd vdd vdd vdd s3 f3 q2 vdd 0 vernier_stage

.control
set num_threads=1
save v(vdd) v(start) v(stop) v(clear) v(s0) v(f0) v(s1) v(f1) v(s2) v(f2) v(s3) v(f3)
+ v(q0) v(q1) v(q2) i(vunit)

* TIMES
* Taken once here, since a reset re-reads the parameters that the runs below alter
let read_first = inputs_fall - 50p
let read_second = second_rise + 1.45n
let first_end = read_second + 50p
let energy_start = first_rise - 50p
let energy_end = second_rise - 50p
let idle_window = second_rise - 0.5n
let idle_end = second_rise
let first_fall = inputs_fall
let hold_fall = inputs_fall + 1.4n
let hold_clear = hold_fall + 1.4n
let hold_end = hold_clear + 1.6n
let read_before = inputs_fall - 50p
let read_between = hold_fall - 50p
let read_after = hold_clear - 50p
let read_cleared = hold_end - 5p

* CONVERSION, RESET, CONVERSION
* The second conversion checks the clear; this run must pass that check, since the
* bisection below takes its width as the passing end.
let width = 256p
let fail_width = 0
let pass_width = width
let reference = 1
let lead_second = 0
let lead_third = 0
while pass_width - fail_width > 1.5p
  if reference = 0
    let width = (pass_width + fail_width)/2
    alterparam clear_width = $&width
    reset
  end
  tran 5p $&first_end
  let supply = v(vdd)[0]
  let half = supply/2
  let low = 0.2*supply
  let high = 0.8*supply

  * q of both conversions, resolved and equal
  let same = 1
  foreach k 0 1 2
    meas tran first_q$k find v(q$k) at=$&read_first
    meas tran second_q$k find v(q$k) at=$&read_second
    let resolved = ((first_q$k lt low) + (first_q$k gt high)) * ((second_q$k lt low) + (second_q$k gt high))
    let same = same * resolved * ((first_q$k gt half) eq (second_q$k gt half))
  end

  * both chain inputs low for the last 0.5 ns before the second conversion
  meas tran s0_top max v(s0) from=$&idle_window to=$&idle_end
  meas tran f0_top max v(f0) from=$&idle_window to=$&idle_end
  let cleared = same * (s0_top lt low) * (f0_top lt low)

  if reference
    foreach k 0 1 2
      let value = first_q$k
      if (value gt low) * (value lt high)
        echo "error: q$k is unresolved at the read"
        quit 1
      end
      echo "q{$k}_v = $&value"
    end

    * conversion at the last stage before the inputs fall
    meas tran s3_first find v(s3) at=$&read_first
    meas tran f3_first find v(f3) at=$&read_first
    if (s3_first lt high) + (f3_first lt high)
      echo "error: an edge has not reached the third stage by the read"
      quit 1
    end
    if cleared = 0
      echo "error: a clear pulse of 256 ps leaves the converter uncleared"
      quit 1
    end

    * ENERGY
    meas tran unit_charge integ i(vunit) from=$&energy_start to=$&energy_end
    let energy_pj = -unit_charge*supply*1e12
    echo "unit_energy_pj = $&energy_pj"

    * Q VALID
    * Each q's last crossing into the band of its decision, between the stop edge and the
    * read, interpolated between samples; a q that never leaves its band counts from the
    * stop edge.
    meas tran stop_edge when v(stop)=$&half rise=1
    let index = vector(length(time))
    let window = (time gt stop_edge) * (time lt read_first)
    let valid = stop_edge
    foreach k 0 1 2
      let decision = first_q$k gt half
      let level = decision*high + (1 - decision)*low
      let outside = window * (decision*(v(q$k) lt high) + (1 - decision)*(v(q$k) gt low))
      if vecmax(outside) > 0
        let i = vecmax(index * outside)
        let entered = time[i] + (level - v(q$k)[i])*(time[i+1] - time[i])/(v(q$k)[i+1] - v(q$k)[i])
        if entered > valid
          let valid = entered
        end
      end
    end
    if valid <= stop_edge
      echo "error: no q left its reset level"
      quit 1
    end
    let q_valid_ps = (valid - stop_edge)*1e12
    echo "q_valid_ps = $&q_valid_ps"

    * CLEAR TO IDLE
    * from clear's rising edge until the third stage's outputs and every q are low
    meas tran clear_edge when v(clear)=$&half rise=1
    let window = (time gt clear_edge) * (time lt idle_end)
    let idle = clear_edge
    foreach signal s3 f3 q0 q1 q2
      let outside = window * (v($signal) gt low)
      if vecmax(outside) > 0
        let i = vecmax(index * outside)
        let fallen = time[i] + (low - v($signal)[i])*(time[i+1] - time[i])/(v($signal)[i+1] - v($signal)[i])
        if fallen > idle
          let idle = fallen
        end
      end
    end
    if idle <= clear_edge
      echo "error: nothing was high when clear rose"
      quit 1
    end
    if idle > idle_end - 10p
      echo "error: the converter is not idle before the second conversion"
      quit 1
    end
    let clear_idle_ps = (idle - clear_edge)*1e12
    echo "clear_idle_ps = $&clear_idle_ps"

    * start's lead at the outputs of stages 1 and 2, for the held decisions below
    meas tran lead2 trig v(s2) val=$&half rise=1 targ v(f2) val=$&half rise=1
    meas tran lead3 trig v(s3) val=$&half rise=1 targ v(f3) val=$&half rise=1
    let lead_second = lead2
    let lead_third = lead3
    let reference = 0
  else
    if cleared
      let pass_width = width
    else
      let fail_width = width
    end
  end
end
let clear_min_ps = pass_width*1e12
echo "clear_min_ps = $&clear_min_ps"

* HELD DECISIONS
* The input time is shifted so that stage 1 keeps start ahead by half an LSB and stage 2
* sees stop ahead by as much, which gives q = 1 1 0 at every corner. Each order lets
* one input fall 1.4 ns before the other and clears 1.4 ns after the second.
let hold_input = 80p - (lead_second + lead_third)/2
let hold_input_ps = hold_input*1e12
echo "hold_input_ps = $&hold_input_ps"
alterparam input = $&hold_input
alterparam clear_width = 256p
alterparam clear_at = $&hold_clear
alterparam second_rise = 100n
foreach order stop start
  strcmp other $order stop
  if $other = 0
    alterparam stop_fall = $&first_fall
    alterparam start_fall = $&hold_fall
  else
    alterparam start_fall = $&first_fall
    alterparam stop_fall = $&hold_fall
  end
  reset
  tran 5p $&hold_end
  let supply = v(vdd)[0]
  let half = supply/2
  let low = 0.2*supply
  let high = 0.8*supply

  let kept = 1
  let reset_low = 1
  foreach k 0 1 2
    meas tran before find v(q$k) at=$&read_before
    meas tran between find v(q$k) at=$&read_between
    meas tran after find v(q$k) at=$&read_after
    meas tran after_clear find v(q$k) at=$&read_cleared
    echo "{$order}_first_q{$k}_before_v = $&before"
    echo "{$order}_first_q{$k}_between_v = $&between"
    echo "{$order}_first_q{$k}_after_v = $&after"
    echo "{$order}_first_q{$k}_cleared_v = $&after_clear"
    let decision = before gt half
    let kept = kept * ((before lt low) + (before gt high))
    let kept = kept * (decision*(between gt high) + (1 - decision)*(between lt low))
    let kept = kept * (decision*(after gt high) + (1 - decision)*(after lt low))
    let reset_low = reset_low * (after_clear lt low)
  end
  echo "{$order}_first_kept = $&kept"
  echo "{$order}_first_cleared = $&reset_low"
end
.endc

.end
