package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tool lib params.tcl]
set cases [file join $root tests cases params]

test params-good {a good file gives every value} -body {
    set values [::vernier::params::read [file join $cases good.params]]
    list [dict size $values] [dict get $values fast_wp] [dict get $values trim_bits]
} -result {4 2.0 6}

test params-missing-file {a missing file fails} -body {
    ::vernier::params::read [file join $cases no_such.params]
} -returnCodes error -match glob -result {params: cannot read *no_such.params}

test params-garbled {a garbled line fails with its line number} -body {
    ::vernier::params::read [file join $cases garbled.params]
} -returnCodes error -match glob -result {params: *garbled.params:2: expected 'name value'*}

test params-unit-suffix {a value with a unit suffix is refused} -body {
    ::vernier::params::read [file join $cases not_a_number.params]
} -returnCodes error -match glob -result {*fast_wn has no numeric value*}

test params-twice {a name given twice fails} -body {
    ::vernier::params::read [file join $cases twice.params]
} -returnCodes error -match glob -result {*fast_wn is given twice}

test params-empty {a file with no values fails} -body {
    ::vernier::params::read [file join $cases empty.params]
} -returnCodes error -match glob -result {*holds no values}

test params-get-absent {a name the file lacks fails} -body {
    set values [::vernier::params::read [file join $cases good.params]]
    ::vernier::params::get $values slow_wn
} -returnCodes error -result {params: no value for slow_wn}

test params-design-file {the committed stage parameters read cleanly} -body {
    set values [::vernier::params::read [file join $root design tdc.params]]
    expr {[::vernier::params::get $values trim_bits] >= 5}
} -result 1

test params-command-good {the params command prints each value} -body {
    set output [exec tclsh [file join $root tool vernier] params [file join $cases good.params]]
    llength [split $output \n]
} -result 4

test params-command-garbled {the params command exits non-zero on a garbled file} -body {
    exec tclsh [file join $root tool vernier] params [file join $cases garbled.params]
} -returnCodes error -match glob -result {*garbled.params:2: expected*}
