package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tool lib spice.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# The start unit, reference chain and stage netlists must be built first (make), or
# this test fails.
test sampler-holds-after-stop-falls {q keeps a decision for stop when stop falls first} -body {
    set netlists [file join $root build xschem]
    set folder [::vernier::spice::folder [file join $root build tests sampler_hold] \
        [file join $root tests cases sampler_hold.sp] \
        {*}[lmap cell {start_unit rdc vernier_stage} {file join $netlists $cell.spice}]]
    set names {q_decided q_held s_before f_before s_held f_held}
    set figures [::vernier::spice::run $folder sampler_hold.sp $names]

    # low under 20% of vdd, high over 80%
    lmap name $names {
        set volts [dict get $figures $name]
        expr {$volts < 0.24 ? 0 : $volts > 0.96 ? 1 : "x"}
    }
} -result {0 0 0 0 1 1}
