#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params spice size strip} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# SUMMARY LINE
if {[lindex $argv 0] eq "--summary" && [llength $argv] == 2} {
    if {[catch {::vernier::strip::summary [lindex $argv 1]} line]} {
        puts stderr $line
        exit 1
    }
    puts $line
    exit 0
}

# BENCHMARK
if {[lindex $argv 0] eq "--benchmark" && [llength $argv] in {4 5}} {
    lassign $argv - deck netlist folder copies
    if {$copies eq ""} {
        set copies 16
    }
    if {![string is integer -strict $copies] || $copies < 1
        || [catch {::vernier::strip::benchmark $deck $netlist $folder $copies} figures]} {
        puts stderr [expr {[info exists figures] ? $figures : "check_strip: $copies is not a count of copies"}]
        exit 1
    }
    dict with figures {
        puts [format "%s benchmark: %.1f CPU s for %g ns simulated, %d timepoints, %d devices, %d parasitics" \
            [file rootname [file tail $deck]] $cpu_s $simulated_ns $timepoints $devices $parasitics]
    }
    exit 0
}

# CHECK
if {[llength $argv] < 3 || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tool/check_strip.tcl REPORT LIMIT_PCT BENCH_OUTPUT..."
    puts stderr "       tclsh tool/check_strip.tcl --summary BENCH_OUTPUT"
    puts stderr "       tclsh tool/check_strip.tcl --benchmark DECK NETLIST FOLDER \[COPIES\]"
    exit 2
}
set benches [lassign $argv report limit]
if {[catch {::vernier::strip::compare $report $benches} rows]} {
    puts stderr $rows
    exit 1
}
set failed [::vernier::size::judge $rows $limit \
    "strip check %-8s %-13s predicted %7.3f  simulated %7.3f  error %+6.1f%%  %s"]
lassign [::vernier::strip::worst $rows] corner figure - - error
puts [format "strip check worst: %s at %s, %+.1f%% against a limit of %s%%" $figure $corner $error $limit]
exit $failed
