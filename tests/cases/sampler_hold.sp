* Sampler hold: stop wins, then stop falls while start is still high
.lib cornerMOSlv.lib mos_tt
.include stage.spice
.param vdd=1.2
.temp 27

vsupply vdd 0 {vdd}
vstop f_in 0 pwl(0 0 200p 0 230p {vdd} 800p {vdd} 830p 0)
vstart s_in 0 pwl(0 0 250p 0 280p {vdd})
x1 s_in f_in vdd vdd vdd vdd vdd vdd s_out f_out q vdd 0 vernier_stage

.control
set num_threads=1
tran 1p 1.4n
meas tran q_decided find v(q) at=700p
meas tran q_held find v(q) at=1.3n
echo "q_decided = $&q_decided"
echo "q_held = $&q_held"
.endc
.end
