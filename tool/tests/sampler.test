package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tool lib spice.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# The stage netlist must be built first (make), or this test fails.
test sampler-holds-after-stop-falls {q keeps a decision for stop when stop falls first} -body {
    set folder [::vernier::spice::folder [file join $root build tests sampler_hold] \
        [file join $root tests cases sampler_hold.sp]]
    file copy [file join $root build xschem vernier_stage.spice] [file join $folder stage.spice]
    set figures [::vernier::spice::run $folder sampler_hold.sp {q_decided q_held}]
    list [expr {[dict get $figures q_decided] < 0.24}] [expr {[dict get $figures q_held] < 0.24}]
} -result {1 1}
