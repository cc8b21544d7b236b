* Inverter delay and output slew against load, input edge and P/N ratio
.lib cornerMOSlv.lib {{SECTION}}
.param vdd={{VDD}} wn=1 wp=2 load=1 first=0 second=0
.temp {{TEMP}}

vsupply vdd 0 {vdd}
vdut dut 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 100p 30p 30p {{HIGH}} {{PERIOD}})

* SHAPER
* Two inverters of the tested nmos width with a 1:2 ratio. The capacitor on the
* first sets how slowly the second switches, the one on the second how heavily
* it is loaded, so that both kinds of edge found in a chain reach the input.
XS1P mid launch vdd vdd sg13_lv_pmos w={2*wn*1e-6} l={{LENGTH}}u ng=1
XS1N mid launch 0 0 sg13_lv_nmos w={wn*1e-6} l={{LENGTH}}u ng=1
cfirst mid 0 {first*1e-15}
XS2P in mid vdd vdd sg13_lv_pmos w={2*wn*1e-6} l={{LENGTH}}u ng=1
XS2N in mid 0 0 sg13_lv_nmos w={wn*1e-6} l={{LENGTH}}u ng=1
csecond in 0 {second*1e-15}

* INVERTER UNDER TEST
* Its own supply gives the charge it draws for its load, its drain and its
* short-circuit current.
XP out in dut dut sg13_lv_pmos w={wp*1e-6} l={{LENGTH}}u ng=1
XN out in 0 0 sg13_lv_nmos w={wn*1e-6} l={{LENGTH}}u ng=1
cload out 0 {load*1e-15}

.control
set num_threads=1
{{POINTS}}
.endc

.end
