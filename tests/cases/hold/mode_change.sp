* Mode change: a conversion after RDC calibration mode against one from power-up
.include converter.spice
.param input=80p

* EDGES
* Conversion at 0.2 ns, RDC calibration mode from 2.2 to 5 ns, conversion at 7.2 ns. The
* mode ends 0.7 ns into a cal_edge pulse, so that the pulse in flight sets both latches,
* and only the clear at 6.4 ns, after both branches have drained, frees the chains.
vclear clear 0 pwl(0 {vdd} 95p {vdd} 105p 0 1.795n 0 1.805n {vdd} 2.095n {vdd} 2.105n 0
+ 6.395n 0 6.405n {vdd} 6.695n {vdd} 6.705n 0)
vstart start 0 pwl(0 0 195p 0 205p {vdd} 1.095n {vdd} 1.105n 0
+ 7.195n 0 7.205n {vdd} 8.095n {vdd} 8.105n 0)
vstop stop 0 pwl(0 0 {195p+input} 0 {205p+input} {vdd} 1.095n {vdd} 1.105n 0
+ {7.195n+input} 0 {7.205n+input} {vdd} 8.095n {vdd} 8.105n 0)
vcal cal 0 pwl(0 0 2.195n 0 2.205n {vdd} 4.995n {vdd} 5.005n 0)
vreference_cal rdc_cal 0 pwl(0 0 2.195n 0 2.205n {vdd} 4.995n {vdd} 5.005n 0)
vcal_edge cal_edge 0 pwl(0 0 2.295n 0 2.305n {vdd} 2.895n {vdd} 2.905n 0
+ 3.295n 0 3.305n {vdd} 3.895n {vdd} 3.905n 0 4.295n 0 4.305n {vdd} 5.295n {vdd} 5.305n 0)
vsample sample_clk 0 pwl(0 0 2.745n 0 2.755n {vdd} 2.945n {vdd} 2.955n 0
+ 3.845n 0 3.855n {vdd} 4.045n {vdd} 4.055n 0 4.945n 0 4.955n {vdd} 5.145n {vdd} 5.155n 0)

.control
set num_threads=1

* INPUT TIME
* From start's lead at the outputs of stages 1 and 2 at 80 ps, the input time that
* leaves half an LSB on either side of stage 2's boundary, so q = 1 1 0.
let hold_input = 0
tran 5p 1.05n
let half = v(vdd)[0]/2
meas tran lead2 trig v(s2) val=$&half rise=1 targ v(f2) val=$&half rise=1
meas tran lead3 trig v(s3) val=$&half rise=1 targ v(f3) val=$&half rise=1
let hold_input = 80p - (lead2 + lead3)/2
alterparam input = $&hold_input
reset

* BOTH CONVERSIONS
tran 5p 8.8n
let input_ps = hold_input*1e12
echo "input_ps = $&input_ps"
foreach k 0 1 2
  meas tran fresh find v(q$k) at=1.75n
  meas tran changed find v(q$k) at=8.75n
  echo "q{$k}_fresh = $&fresh"
  echo "q{$k}_changed = $&changed"
end
meas tran s0_latched find v(s0) at=6.35n
meas tran f0_latched find v(f0) at=6.35n
meas tran s0_freed find v(s0) at=7.15n
meas tran f0_freed find v(f0) at=7.15n
echo "s0_latched = $&s0_latched"
echo "f0_latched = $&f0_latched"
echo "s0_freed = $&s0_freed"
echo "f0_freed = $&f0_freed"
.endc
.end
