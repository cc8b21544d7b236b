# Runs every *.test file in this folder in one interpreter and closes on "N passed, N failed".
package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# FAILURES LISTED AS MISSES
# A test named in a miss:NAME row of signoff/pending is reported but does not fail the run.
set misses {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set failed {}
set failedTests {}
::tcltest::configure -verbose {e}

# Record the name of each failing test, and leave the summary to this file.
rename ::tcltest::test ::tcltest::testOriginal
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::testOriginal $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedTests $name
    }
}
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsOriginal
proc ::tcltest::cleanupTests {args} {}

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend failed [file tail $file]
    }
}

set passed $::tcltest::numTests(Passed)
set total $::tcltest::numTests(Total)
set skipped $::tcltest::numTests(Skipped)
set failures $::tcltest::numTests(Failed)
set unlisted {}
foreach name $failedTests {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
puts "$passed passed, [expr {$failures + [llength $failed]}] failed, $skipped skipped"
if {[llength $unlisted] > 0 || [llength $failed] > 0} {
    puts "failures not listed as misses: [concat $unlisted $failed]"
    exit 1
}
exit 0
