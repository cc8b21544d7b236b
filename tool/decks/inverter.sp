* Inverter delay and output slew against load, input slew and P/N ratio
.lib cornerMOSlv.lib {{SECTION}}
.param vdd={{VDD}} wn=1 wp=2 load=1 shape=0
.temp {{TEMP}}

vsupply vdd 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p 1.1n 2.2n)

* SHAPER
* The capacitor on its output sets the input slew of the inverter under test.
XSP in launch vdd vdd sg13_lv_pmos w=2.0u l={{LENGTH}}u ng=1
XSN in launch 0 0 sg13_lv_nmos w=1.0u l={{LENGTH}}u ng=1
cshape in 0 {shape*1e-15}

* INVERTER UNDER TEST
XP out in vdd vdd sg13_lv_pmos w={wp*1e-6} l={{LENGTH}}u ng=1
XN out in 0 0 sg13_lv_nmos w={wn*1e-6} l={{LENGTH}}u ng=1
cload out 0 {load*1e-15}

.control
set num_threads=1
{{POINTS}}
.endc

.end
