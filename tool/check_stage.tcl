#!/usr/bin/env tclsh
# Compares the raw LSB and mean trim unit of a sizing report with the stage bench.
# Usage: tclsh tool/check_stage.tcl REPORT LIMIT_PCT BENCH_OUTPUT...

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params spice corners characterise model size} {
    source [file join $root tool lib $library.tcl]
}
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tool/check_stage.tcl REPORT LIMIT_PCT BENCH_OUTPUT..."
    exit 2
}
set benches [lassign $argv report limit]
if {[catch {::vernier::size::compare $report $benches} rows]} {
    puts stderr $rows
    exit 1
}
set failed 0
foreach row $rows {
    lassign $row corner figure predicted simulated error
    set verdict [expr {abs($error) > $limit ? "over" : "ok"}]
    if {$verdict ne "ok"} {
        set failed 1
    }
    puts [format "size check %-8s %-4s predicted %7.3f ps  extracted %7.3f ps  error %+6.1f%%  %s" \
        $corner $figure $predicted $simulated $error $verdict]
}
exit $failed
