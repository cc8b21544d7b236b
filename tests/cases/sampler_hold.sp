* Sampler hold: stop wins, then stop falls while start is still high
.lib cornerMOSlv.lib mos_tt
.include start_unit.spice
.include rdc.spice
.include vernier_stage.spice
.param vdd=1.2
.temp 27

vsupply vdd 0 {vdd}

* EDGES
* clear at power-up, stop 50 ps ahead, stop falls at 800 ps and start stays high
vclear clear 0 pwl(0 {vdd} 95p {vdd} 105p 0)
vstop stop 0 pwl(0 0 195p 0 205p {vdd} 795p {vdd} 805p 0)
vstart start 0 pwl(0 0 245p 0 255p {vdd})

* CONVERTER
xunit start stop 0 0 0 clear 0 rdc_out rdc_in s0 f0 start_q stop_q vdd 0 start_unit
xreference rdc_in vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdc_out vdd 0 rdc
x0 s0 f0 vdd vdd vdd vdd vdd vdd s1 f1 q vdd 0 vernier_stage

.control
set num_threads=1
tran 5p 1.4n
meas tran q_decided find v(q) at=700p
meas tran q_held find v(q) at=1.3n

* stage outputs low before the edges and high after, or the chains carried no edges
meas tran s_before find v(s1) at=150p
meas tran f_before find v(f1) at=150p
meas tran s_held find v(s1) at=1.3n
meas tran f_held find v(f1) at=1.3n
echo "q_decided = $&q_decided"
echo "q_held = $&q_held"
echo "s_before = $&s_before"
echo "f_before = $&f_before"
echo "s_held = $&s_held"
echo "f_held = $&f_held"
.endc
.end
