#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {params spice corners characterise model size size_rdc strip} {
    source [file join $root tool lib $library.tcl]
}
# --energy compares the start unit's energy with the hold bench's, and --converter
# the converter's with the energy bench's
set mode rdc
if {[lindex $argv 0] in {--energy --converter}} {
    set mode [string range [lindex $argv 0] 2 end]
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3 || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tool/check_reference.tcl [--energy | --converter] REPORT LIMIT_PCT BENCH_OUTPUT..."
    exit 2
}
set benches [lassign $argv report limit]
switch -- $mode {
    energy {
        set compare ::vernier::size::compare_energy
        set format "start unit check %-8s %-6s predicted %7.3f pJ  extracted %7.3f pJ  error %+6.1f%%  %s"
    }
    converter {
        set compare ::vernier::size::compare_converter
        set format "converter check %-8s %-16s predicted %7.3f pJ  extracted %7.3f pJ  error %+6.1f%%  %s"
    }
    default {
        set compare ::vernier::size::compare_rdc
        set format "rdc check %-8s %-5s predicted %7.3f ps  extracted %7.3f ps  error %+6.1f%%  %s"
    }
}
if {[catch {$compare $report $benches} rows]} {
    puts stderr $rows
    exit 1
}
set failed [::vernier::size::judge $rows $limit $format]
if {$mode eq "converter"} {
    lassign [::vernier::strip::worst $rows] corner figure - - error
    puts [format "converter check worst: %s at %s, %+.1f%% against a limit of %s%%" $figure $corner $error $limit]
}
exit $failed
