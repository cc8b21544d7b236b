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
set files [lsort [glob -directory $here *.test]]

# PARALLEL FILES
# With more than one core each file runs in a child interpreter of its own, several
# at once, and the children's counts are added up here. A child that dies without its
# count line fails the run.
proc jobs {} {
    if {[info exists ::env(TEST_JOBS)]} {
        return $::env(TEST_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

if {[lindex $argv 0] eq "--file"} {
    set files [list [lindex $argv 1]]
} elseif {[jobs] > 1 && [llength $files] > 1} {
    set queue $files
    set running 0
    set counts {passed 0 failed 0 skipped 0}
    set names {}
    proc finish {file channel} {
        append ::outputs($file) [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
        if {![regexp -line {^child: (\d+) (\d+) (\d+) ?(.*)$} $::outputs($file) -> passed failures skipped tests]} {
            lappend ::failed [file tail $file]
        } else {
            dict incr ::counts passed $passed
            dict incr ::counts failed $failures
            dict incr ::counts skipped $skipped
            lappend ::failedTests {*}$tests
            if {$status && $failures == 0} {
                lappend ::failed [file tail $file]
            }
        }
        incr ::running -1
        set ::wake 1
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < [jobs] && [llength $queue] > 0} {
            set queue [lassign $queue file]
            set ::outputs($file) ""
            set channel [open |[list [info nameofexecutable] [info script] --file $file 2>@1]]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finish $file $channel]
            incr running
        }
        vwait ::wake
    }
    foreach file $files {
        puts -nonewline [regsub -all -line {^child: .*\n?} $::outputs($file) ""]
    }
    set unlisted [lmap name $failedTests {expr {$name in $misses ? [continue] : $name}}]
    puts "[dict get $counts passed] passed, [expr {[dict get $counts failed] + [llength $failed]}] failed,\
        [dict get $counts skipped] skipped"
    if {[llength $unlisted] > 0 || [llength $failed] > 0} {
        puts "failures not listed as misses: [concat $unlisted $failed]"
        exit 1
    }
    exit 0
}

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

foreach file $files {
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
if {[lindex $argv 0] eq "--file"} {
    puts "child: $passed [expr {$failures + [llength $failed]}] $skipped $failedTests"
    exit [expr {[llength $failed] > 0}]
}
puts "$passed passed, [expr {$failures + [llength $failed]}] failed, $skipped skipped"
if {[llength $unlisted] > 0 || [llength $failed] > 0} {
    puts "failures not listed as misses: [concat $unlisted $failed]"
    exit 1
}
exit 0
