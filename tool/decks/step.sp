* Delay step of a switched nmos gate load on a falling and on a rising node
.lib cornerMOSlv.lib {{SECTION}}
.param vdd={{VDD}} line=1
.temp {{TEMP}}

vsupply vdd 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p 1.1n 2.2n)

* A low line switches the loads in
vline line 0 {vdd*line}

* UNIT LOAD
XU0P ua launch vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XU0N ua launch 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XU1P unode ua vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XU1N unode ua 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XUL line unode line 0 sg13_lv_nmos w={{UNIT_W}}u l={{TRIM_L}}u ng=1
XU2P uout unode vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XU2N uout unode 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XU3P uend uout vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XU3N uend uout 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1

* EIGHT-UNIT LOAD
XE0P ea launch vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XE0N ea launch 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XE1P enode ea vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XE1N enode ea 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XEL line enode line 0 sg13_lv_nmos w={{OCTET_W}}u l={{TRIM_L}}u ng=8
XE2P eout enode vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XE2N eout enode 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XE3P eend eout vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XE3N eend eout 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1

.control
set num_threads=1

* LOADS OUT
tran 0.5p 2.4n
let half = {{VDD}}/2
meas tran unit_fall trig v(ua) val=$&half rise=1 targ v(uout) val=$&half rise=1
meas tran unit_rise trig v(ua) val=$&half fall=1 targ v(uout) val=$&half fall=1
meas tran octet_fall trig v(ea) val=$&half rise=1 targ v(eout) val=$&half rise=1
meas tran octet_rise trig v(ea) val=$&half fall=1 targ v(eout) val=$&half fall=1
set unit_fall_out = $&unit_fall
set unit_rise_out = $&unit_rise
set octet_fall_out = $&octet_fall
set octet_rise_out = $&octet_rise

* LOADS IN
alterparam line=0
reset
tran 0.5p 2.4n
let half = {{VDD}}/2
meas tran unit_fall trig v(ua) val=$&half rise=1 targ v(uout) val=$&half rise=1
meas tran unit_rise trig v(ua) val=$&half fall=1 targ v(uout) val=$&half fall=1
meas tran octet_fall trig v(ea) val=$&half rise=1 targ v(eout) val=$&half rise=1
meas tran octet_rise trig v(ea) val=$&half fall=1 targ v(eout) val=$&half fall=1
let step_unit_fall = (unit_fall - $unit_fall_out)*1e12
let step_unit_rise = (unit_rise - $unit_rise_out)*1e12
let step_octet_fall = (octet_fall - $octet_fall_out)*1e12
let step_octet_rise = (octet_rise - $octet_rise_out)*1e12
echo "step_unit_fall = $&step_unit_fall"
echo "step_unit_rise = $&step_unit_rise"
echo "step_octet_fall = $&step_octet_fall"
echo "step_octet_rise = $&step_octet_rise"
.endc

.end
