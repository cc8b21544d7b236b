package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tool lib spice.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases spice]

proc run_case {name figures} {
    set folder [::vernier::spice::folder [file join $::root build tests spice_$name] \
        [file join $::cases $name.sp]]
    ::vernier::spice::run $folder $name.sp $figures
}

test spice-divider {a printed figure is read back} -body {
    dict get [run_case divider half] half
} -result 0.5

test spice-measure-past-end {a measure that fails is an error, though ngspice exits 0} -body {
    run_case no_measure late
} -returnCodes error -match glob -result {spice: *late*}

test spice-broken-deck {a deck with an unknown model is an error} -body {
    run_case broken half
} -returnCodes error -match glob -result {spice: *}

test spice-missing-input {a missing input file is an error} -body {
    ::vernier::spice::folder [file join $root build tests spice_missing] \
        [file join $cases nothing_here.sp]
} -returnCodes error -match glob -result {spice: cannot read *}
