* Charge drawn by gate, inverter input and diffusion loads over delay and slew windows
.lib cornerMOSlv.lib {{SECTION}}
.param vdd={{VDD}} ramp=50
.temp {{TEMP}}

vsupply vdd 0 {vdd}

{{LOADS}}

.control
set num_threads=1
{{RAMPS}}
.endc

.end
