* Energy of one net: an inverter charges 10 fF from its own supply and discharges it
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 cload=10e-15
.temp 27

vdriver in 0 pulse(0 {vdd} 100p 30p 30p 1n 4n)
vsupply supply 0 {vdd}
XP out in supply supply sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XN out in 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
cload out 0 {cload}

.control
set num_threads=1

* 10 FF LOAD
tran 1p 2.4n
meas tran loaded_charge integ i(vsupply) from=0 to=2.4n
let loaded_fj = -loaded_charge*v(supply)[0]*1e15
echo "loaded_fj = $&loaded_fj"

* NO LOAD
alterparam cload=0
reset
tran 1p 2.4n
meas tran unloaded_charge integ i(vsupply) from=0 to=2.4n
let unloaded_fj = -unloaded_charge*v(supply)[0]*1e15
echo "unloaded_fj = $&unloaded_fj"
.endc

.end
