* Trim bench: the extracted converter with a source on every input
.include {{HEADER}}
{{NETLISTS}}

* In ngspice-45 an instance of more than 100 nodes leaves a node open that bears the
* name of a parameter, so the supply node is not called vdd.
vsupply tdc_vdd 0 {vdd}

* INPUTS
* Each is a pwl source, so that a run can rewrite it by alter. A low trim or RDC
* line switches its load in.
{{SOURCES}}

{{INSTANCE}}
{{NODESETS}}

.control
set num_threads=1
set numdgt=12
option noinit

* KLU solves the extracted netlists 1.5 to 2 times as fast as the default solver
option klu
{{CONTROL}}
.endc

.end
