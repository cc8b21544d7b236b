#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params spice corners characterise model size size_rdc} {
    source [file join $root tool lib $library.tcl]
}
# --energy compares the start unit's energy with the hold bench's
set energy [expr {[lindex $argv 0] eq "--energy"}]
if {$energy} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3 || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tool/check_reference.tcl [--energy] REPORT LIMIT_PCT BENCH_OUTPUT..."
    exit 2
}
set benches [lassign $argv report limit]
if {$energy} {
    set compare ::vernier::size::compare_energy
    set format "start unit check %-8s %-6s predicted %7.3f pJ  extracted %7.3f pJ  error %+6.1f%%  %s"
} else {
    set compare ::vernier::size::compare_rdc
    set format "rdc check %-8s %-5s predicted %7.3f ps  extracted %7.3f ps  error %+6.1f%%  %s"
}
if {[catch {$compare $report $benches} rows]} {
    puts stderr $rows
    exit 1
}
exit [::vernier::size::judge $rows $limit $format]
