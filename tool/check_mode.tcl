#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params mode} {
    source [file join $root tool lib $library.tcl]
}
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh tool/check_mode.tcl BENCH_OUTPUT..."
    exit 2
}
set failed 0
foreach path $argv {
    if {[catch {::vernier::mode::judge {*}[::vernier::mode::bench_output $path]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result rows missed
    foreach row $rows {
        lassign $row corner figure value verdict
        puts [format "mode check %-8s %-15s %8.3f ps  bound %.1f ps  %s" $corner $figure $value $::vernier::mode::bound $verdict]
    }
    set failed [expr {$failed || $missed}]
}
exit $failed
