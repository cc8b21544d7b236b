* Held decisions: stop falls 0.9 ns before start, then clear
.include converter.spice
.param input=80p

vcal cal 0 0
vreference_cal rdc_cal 0 0
vcal_edge cal_edge 0 0
vsample sample_clk 0 0

* EDGES
vclear clear 0 pwl(0 {vdd} 95p {vdd} 105p 0 2.995n 0 3.005n {vdd} 3.295n {vdd} 3.305n 0)
vstart start 0 pwl(0 0 195p 0 205p {vdd} 2.095n {vdd} 2.105n 0)
vstop stop 0 pwl(0 0 {195p+input} 0 {205p+input} {vdd} 1.195n {vdd} 1.205n 0)

.control
set num_threads=1

* INPUT TIME
* From start's lead at the outputs of stages 1 and 2 at 80 ps, the input time that
* leaves half an LSB on either side of stage 2's boundary, so q = 1 1 0.
let hold_input = 0
tran 5p 1.1n
let half = v(vdd)[0]/2
meas tran lead2 trig v(s2) val=$&half rise=1 targ v(f2) val=$&half rise=1
meas tran lead3 trig v(s3) val=$&half rise=1 targ v(f3) val=$&half rise=1
let hold_input = 80p - (lead2 + lead3)/2
alterparam input = $&hold_input
reset

* CONVERSION
tran 5p 3.9n
let input_ps = hold_input*1e12
echo "input_ps = $&input_ps"
foreach k 0 1 2
  meas tran decided find v(q$k) at=1.15n
  meas tran between find v(q$k) at=2.05n
  meas tran held find v(q$k) at=2.95n
  meas tran cleared find v(q$k) at=3.9n
  echo "q{$k}_decided = $&decided"
  echo "q{$k}_between = $&between"
  echo "q{$k}_held = $&held"
  echo "q{$k}_cleared = $&cleared"
end
meas tran s3_decided find v(s3) at=1.15n
meas tran f3_decided find v(f3) at=1.15n
echo "s3_decided = $&s3_decided"
echo "f3_decided = $&f3_decided"
.endc
.end
