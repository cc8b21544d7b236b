#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params spice corners characterise model size size_rdc} {
    source [file join $root tool lib $library.tcl]
}
if {[llength $argv] < 3 || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tool/check_reference.tcl REPORT LIMIT_PCT BENCH_OUTPUT..."
    exit 2
}
set benches [lassign $argv report limit]
if {[catch {::vernier::size::compare_rdc $report $benches} rows]} {
    puts stderr $rows
    exit 1
}
exit [::vernier::size::judge $rows $limit \
    "rdc check %-8s %-5s predicted %7.3f ps  extracted %7.3f ps  error %+6.1f%%  %s"]
