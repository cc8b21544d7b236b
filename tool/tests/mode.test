package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice mode} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases mode]

# FAKE CHAIN INPUTS
# Bit k of the RDC adds 0.2 x 2^k ps in both calibration modes. s_out crosses at
# 1100 ps and f_out at 1080 ps plus the code's delay, plus D0 = 200 ps in RDC mode,
# so the offset is 20 ps and target k sits at code 100 + 50 k. In normal mode each
# input arrives 100 ps (start) and 90 ps (stop) after its pin. extra holds moves of
# f_out in VC mode by code, startMove of s_out in VC mode by code and normalMove of
# s_out by the stop pin's time.
namespace eval fake {
    variable unit 0.2
    variable extra {}
    variable startMove {}
    variable normalMove {}
    variable broken {}
    variable runs {}
}

proc fake::reset {} {
    variable unit 0.2
    variable extra {}
    variable startMove {}
    variable normalMove {}
    variable broken {}
    variable runs {}
}

proc fake::Moved {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return 0.0
}

proc fake::arrival {run} {
    variable unit
    variable extra
    variable startMove
    variable normalMove
    set code [dict get $run code]
    switch -- [dict get $run mode] {
        normal {
            set stop [dict get $run stop_pin]
            return [list [expr {[dict get $run start_pin] + 100.0 + [Moved $normalMove $stop]}] [expr {$stop + 90.0}]]
        }
        vc {
            return [list [expr {1100.0 + [Moved $startMove $code]}] \
                [expr {1080.0 + $unit * $code + [Moved $extra $code]}]]
        }
        rdc {
            return [list 1100.0 [expr {1280.0 + $unit * $code}]]
        }
    }
}

proc fake::simulate {command args} {
    variable runs
    variable broken
    if {$command eq "start"} {
        return 1.2
    }
    set results {}
    foreach run [lindex $args 0] {
        lappend runs $run
        lassign [arrival $run] start stop
        set result [dict create vdd 1.2 end [expr {max($start, $stop) + 50.0}] start $start stop $stop]
        if {[dict get $run mode] eq [lindex $broken 0] && [dict get $run code] == [lindex $broken 1]} {
            set result [dict merge $result [lindex $broken 2]]
        }
        lappend results $result
    }
    return $results
}

proc measured {} {
    ::vernier::mode::figures [::vernier::mode::measure fake::simulate]
}

# MEASUREMENT
test mode-measure-fake {the fake's window, targets and sweep, and no difference between the modes} -body {
    fake::reset
    set arrivals [::vernier::mode::measure fake::simulate]
    set figures [::vernier::mode::figures $arrivals]
    set counts [dict create]
    foreach run $fake::runs {
        dict incr counts [dict get $run mode]
    }
    list [dict get $arrivals targets] [lmap name {mode_diff_ps start_move_ps normal_move_ps offset_ps window_end_ps} {
        format %.3f [dict get $figures $name]}] [dict get $figures codes] [dict get $figures inputs] $counts
} -result {{100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850} {0.000 0.000 0.000 20.000 170.000} 27 20 {vc 27 rdc 27 normal 20}}

test mode-measure-moved {f_out 0.6 ps late in VC mode at bit 8 is found at code 256} -body {
    fake::reset
    dict set fake::extra 256 0.6
    set figures [measured]
    list [format %.3f [dict get $figures mode_diff_ps]] [dict get $figures mode_diff_code]
} -result {0.600 256}

test mode-measure-outside {with bits of 0.4 ps units, a difference at bit 9 (204.8 ps, past the limit of 187 ps) is not judged and not run in VC mode} -body {
    fake::reset
    set fake::unit 0.4
    dict set fake::extra 512 5.0
    set figures [measured]
    list [format %.3f [dict get $figures mode_diff_ps]] \
        [llength [lmap run $fake::runs {expr {[dict get $run mode] eq "vc" && [dict get $run code] == 512 ? 1 : [continue]}}]]
} -result {0.000 0}

test mode-measure-start-move {s_out 0.4 ps early at code 128 and 0.7 ps late at a target gives 1.1 ps} -body {
    fake::reset
    dict set fake::startMove 128 -0.4
    dict set fake::startMove 450 0.7
    format %.3f [dict get [measured] start_move_ps]
} -result 1.100

test mode-measure-normal-move {s_out moved by the stop pin at two input times gives their spread} -body {
    fake::reset
    set inputs [::vernier::mode::inputs 187.0]
    dict set fake::normalMove [expr {100.0 + [lindex $inputs 3]}] 0.3
    dict set fake::normalMove [expr {100.0 + [lindex $inputs 12]}] -0.45
    format %.3f [dict get [measured] normal_move_ps]
} -result 0.750

# HAND CALCULATION
# VC mode: code 0 s 1100.00, f 1080.00; code 256 s 1101.25, f 1133.00, so
# R(256) - R(0) = (1133.00 - 1101.25) - (1080.00 - 1100.00) = 31.75 + 20.00 = 51.75 ps.
# RDC mode: code 0 s 1100.00, f 1280.00; code 256 s 1100.00, f 1331.20, so
# R(256) - R(0) = 231.20 - 180.00 = 51.20 ps. mode_diff = 0.55 ps, and s_out moves
# 1101.25 - 1100.00 = 1.25 ps.
proc fake_arrivals {} {
    fake::reset
    return [::vernier::mode::measure fake::simulate]
}

test mode-hand-four-arrivals {mode_diff and start_move from four arrivals against the hand calculation} -body {
    set arrivals [fake_arrivals]
    dict set arrivals vc 256 {start 1101.25 stop 1133.0}
    set figures [::vernier::mode::figures $arrivals]
    list [dict get $arrivals vc 0] [dict get $arrivals rdc 0] [dict get $arrivals rdc 256] \
        [format %.3f [dict get $figures mode_diff_ps]] [dict get $figures mode_diff_code] \
        [format %.3f [dict get $figures start_move_ps]]
} -result {{start 1100.0 stop 1080.0} {start 1100.0 stop 1280.0} {start 1100.0 stop 1331.2} 0.550 256 1.250}

# WORST CODE
foreach {name first second} {lower-worse 0.7 0.3 higher-worse 0.3 0.7} {
    test mode-worst-$name "the larger difference is reported at its code, $first ps at code 64 and $second ps at 128" -body {
        set arrivals [fake_arrivals]
        dict set arrivals vc 64 stop [expr {[dict get $arrivals vc 64 stop] + $first}]
        dict set arrivals vc 128 stop [expr {[dict get $arrivals vc 128 stop] - $second}]
        set figures [::vernier::mode::figures $arrivals]
        list [format %.3f [dict get $figures mode_diff_ps]] [dict get $figures mode_diff_code]
    } -result [expr {$first > $second ? {0.700 64} : {0.700 128}}]
}

foreach {name first second} {lower-later 0.5 -0.2 higher-later -0.2 0.5} {
    test mode-start-move-$name "s_out moved $first ps at code 64 and $second ps at 128 moves 0.7 ps" -body {
        set arrivals [fake_arrivals]
        dict set arrivals vc 64 start [expr {[dict get $arrivals vc 64 start] + $first}]
        dict set arrivals vc 128 start [expr {[dict get $arrivals vc 128 start] + $second}]
        format %.3f [dict get [::vernier::mode::figures $arrivals] start_move_ps]
    } -result 0.700
}

# MISSING ARRIVALS
test mode-missing-vc {a judged code without its VC-mode arrival fails} -body {
    set arrivals [fake_arrivals]
    dict unset arrivals vc 256
    ::vernier::mode::figures $arrivals
} -returnCodes error -result {mode: no VC-mode arrival at code 256}

test mode-missing-bit {a single bit without its RDC-mode arrival fails, though outside the limit} -body {
    set arrivals [fake_arrivals]
    dict unset arrivals rdc 512
    ::vernier::mode::figures $arrivals
} -returnCodes error -result {mode: no RDC-mode arrival at code 512}

test mode-missing-target {a target without its RDC-mode arrival fails} -body {
    set arrivals [fake_arrivals]
    dict unset arrivals rdc 450
    ::vernier::mode::figures $arrivals
} -returnCodes error -result {mode: no RDC-mode arrival at code 450}

test mode-missing-zero {no VC-mode arrival at code 0 fails} -body {
    set arrivals [fake_arrivals]
    dict unset arrivals vc 0
    ::vernier::mode::figures $arrivals
} -returnCodes error -result {mode: no VC-mode arrival at code 0}

test mode-missing-normal {a normal-mode input left out of the sweep fails} -body {
    set arrivals [fake_arrivals]
    dict set arrivals normal [lreplace [dict get $arrivals normal] 5 5]
    ::vernier::mode::figures $arrivals
} -returnCodes error -match glob -result {mode: the normal-mode inputs (*) do not cover 0 to 187.000 ps in steps of at most 10 ps}

test mode-missing-last-normal {a sweep that stops short of the limit fails} -body {
    set arrivals [fake_arrivals]
    dict set arrivals normal [lrange [dict get $arrivals normal] 0 end-1]
    ::vernier::mode::figures $arrivals
} -returnCodes error -match glob -result {mode: the normal-mode inputs (*) do not cover 0 to 187.000 ps*}

foreach {name broken message} {
    no-stop {vc 0 {stop {}}} {mode: no stop from the run in vc mode at 0}
    garbled {rdc 4 {start 1.1.0}} {mode: no start from the run in rdc mode at 4}
    after-end {rdc 8 {end 1200.0}} {mode: the stop input crosses at 1281.600 ps in rdc mode at 8, outside the run from 20.000 to 1200.000 ps}
    before-edge {vc 0 {start 10.0}} {mode: the start input crosses at 10.000 ps in vc mode at 0, outside the run from 20.000 to 1150.000 ps}
} {
    test mode-run-$name "a run without both crossings inside it fails the measurement" -body {
        fake::reset
        set fake::broken $broken
        ::vernier::mode::measure fake::simulate
    } -returnCodes error -result $message
}

test mode-run-normal-early {an s_out crossing before the start pin fails in normal mode} -body {
    fake::reset
    set fake::broken {normal 0 {start 50.0}}
    ::vernier::mode::measure fake::simulate
} -returnCodes error -result {mode: the start input crosses at 50.000 ps in normal mode at input 0.000 ps, outside the run from 100.000 to 250.000 ps}

# TARGETS AND SWEEP
test mode-place-nearest {each target at the code of the nearest bit sum} -body {
    ::vernier::mode::place {1.0 2.0 4.0} {0.4 2.9 5.2 100.0}
} -result {0 3 5 7}

test mode-place-tie {of two codes equally near, the lower, whichever bit is larger} -body {
    list [::vernier::mode::place {1.0 3.0} {2.0}] [::vernier::mode::place {3.0 1.0} {2.0}]
} -result {1 1}

test mode-inputs {the sweep covers 0 to the limit in equal steps of at most 10 ps} -body {
    set inputs [::vernier::mode::inputs 187.0]
    list [llength $inputs] [format %.3f [lindex $inputs 1]] [format %.3f [lindex $inputs end]] \
        [llength [::vernier::mode::inputs 100.0]]
} -result {20 9.842 187.000 11}

test mode-window-negative-offset {the offset is zero where s_out leads f_out at code 0 in VC mode} -body {
    set window [::vernier::mode::window {vc {0 {start 1080.0 stop 1100.0}}}]
    list [lmap name {offset end limit} {format %.3f [dict get $window $name]}] [lindex [dict get $window targets] end]
} -result {{0.000 150.000 165.000} 150.0}

# RUN CONTROL
# The control lines of a run without a simulator, at 1.2 V
proc control {run} {
    set saved $::vernier::reference::spice
    set ::vernier::reference::spice [dict create vdd 1.2]
    set status [catch {::vernier::reference::Control $run 7} lines]
    set ::vernier::reference::spice $saved
    if {$status} {
        error $lines
    }
    return [lsearch -all -inline -regexp $lines {^(alter @v(cal|rdccal|start|stop|clear|edge)|stop )}]
}

test mode-control-vc {VC mode: cal high, rdc_cal low, cal_edge rises, the pins and clear low, and the run stops after both inputs} -body {
    control [::vernier::mode::Run vc 3]
} -result {{alter @vcal[dc] = 1.2} {alter @vrdccal[dc] = 0} {alter @vedge[pwl] = [ 0 0 10.000000p 0 30.000000p 1.2 ]} {alter @vclear[pwl] = [ 0 0 30.000000p 0 50.000000p 0 ]} {alter @vstart[pwl] = [ 0 0 10.000000p 0 30.000000p 0 ]} {alter @vstop[pwl] = [ 0 0 10.000000p 0 30.000000p 0 ]} {stop when v(s_out) > 1.08 when v(f_out) > 1.08}}

test mode-control-normal {normal mode: cal and rdc_cal low, clear falls before the pins rise} -body {
    control [::vernier::mode::Normal 25.0]
} -result {{alter @vcal[dc] = 0} {alter @vrdccal[dc] = 0} {alter @vedge[pwl] = [ 0 0 10.000000p 0 30.000000p 0 ]} {alter @vclear[pwl] = [ 0 1.2 30.000000p 1.2 50.000000p 0 ]} {alter @vstart[pwl] = [ 0 0 90.000000p 0 110.000000p 1.2 ]} {alter @vstop[pwl] = [ 0 0 115.000000p 0 135.000000p 1.2 ]} {stop when v(s_out) > 1.08 when v(f_out) > 1.08}}

test mode-control-reference {a reference arrival run stays in RDC mode and its falling run stops after both inputs} -body {
    control [dict create kind arrival label zero code 0 edge fall until 7020.0]
} -result {{alter @vcal[dc] = 1.2} {alter @vrdccal[dc] = 1.2} {alter @vedge[pwl] = [ 0 1.2 10.000000p 1.2 30.000000p 0 ]} {alter @vclear[pwl] = [ 0 0 30.000000p 0 50.000000p 0 ]} {alter @vstart[pwl] = [ 0 0 10.000000p 0 30.000000p 0 ]} {alter @vstop[pwl] = [ 0 0 10.000000p 0 30.000000p 0 ]} {stop when v(s_out) < 0.12 when v(f_out) < 0.12}}

# CHECK
proc judged {values} {
    lassign [::vernier::mode::judge typical $values] rows failed
    list [lmap row $rows {lindex $row 3}] $failed
}

set inside {mode_diff_ps 0.999 start_move_ps 0.999 normal_move_ps 0.999}
test mode-check-inside {every figure 0.999 ps passes} -body {
    judged $inside
} -result {{pass pass pass} 0}

foreach figure {mode_diff_ps start_move_ps normal_move_ps} {
    test mode-check-past-$figure "$figure at 1.001 ps fails" -body {
        judged [dict replace $inside $figure 1.001]
    } -result [list [lmap name {mode_diff_ps start_move_ps normal_move_ps} {expr {$name eq $figure ? "FAIL" : "pass"}}] 1]

    test mode-check-missing-$figure "a bench output without $figure fails" -body {
        ::vernier::mode::judge typical [dict remove $inside $figure]
    } -returnCodes error -result "mode: the typical figures hold no $figure"
}

test mode-check-negative {a negative spread is no pass} -body {
    judged [dict replace $inside normal_move_ps -0.1]
} -result {{pass pass FAIL} 1}

proc check {args} {
    set status [catch {exec tclsh [file join $::root tool check_mode.tcl] {*}[lmap name $args {file join $::cases $name}]} output]
    list $status $output
}

test mode-check-script-pass {the check passes bench outputs inside every bound} -body {
    check typical_inside.txt fast_inside.txt
} -result {0 {mode check typical  mode_diff_ps       0.412 ps  bound 1.0 ps  pass
mode check typical  start_move_ps      0.998 ps  bound 1.0 ps  pass
mode check typical  normal_move_ps     0.203 ps  bound 1.0 ps  pass
mode check fast     mode_diff_ps       0.301 ps  bound 1.0 ps  pass
mode check fast     start_move_ps      0.550 ps  bound 1.0 ps  pass
mode check fast     normal_move_ps     0.100 ps  bound 1.0 ps  pass}}

test mode-check-script-past {one figure past its bound at one corner fails the check} -body {
    lindex [check typical_inside.txt slow_past.txt] 0
} -result 1

foreach {name message} {
    slow_garbled.txt {mode: cannot read 'start_move_ps=0.4.1' in the mode line of *slow_garbled.txt}
    slow_no_line.txt {mode: *slow_no_line.txt holds no mode bench line}
    slow_missing.txt {mode: the slow figures hold no normal_move_ps}
    nosuch.txt {mode: cannot read the bench output *nosuch.txt}
} {
    test mode-check-script-[file rootname $name] "a broken bench output fails the check" -body {
        lassign [check typical_inside.txt $name] status output
        list $status [string match "*\n$message" $output]
    } -result {1 1}
}

# SCHEMATIC NETLISTS
# One run in each mode at typical: D0 delays f_out in RDC mode only, and in normal
# mode each chain input follows its own pin.
set schematics [lmap cell {rdc start_unit vernier_stage} {file join $root build xschem $cell.spice}]
testConstraint schematics [expr {[llength [lmap path $schematics {expr {[file exists $path] ? $path : [continue]}}]] == 3}]

test mode-schematic-runs {the three modes on the schematic netlists} -constraints schematics -body {
    set simulator [::vernier::reference::open_spice [file join $root tests cases reference typical.spice] $schematics \
        [file join $root build tests mode_schematic] 1]
    {*}$simulator start
    set runs [list [::vernier::mode::Run vc 0] [::vernier::mode::Run rdc 0] [::vernier::mode::Normal 0.0] \
        [::vernier::mode::Normal 150.0]]
    lassign [::vernier::mode::Simulate $simulator $runs] vc rdc early late
    set d0 [expr {[dict get $rdc stop] - [dict get $vc stop]}]
    list [expr {$d0 > 100.0}] [format %.1f [expr {[dict get $rdc start] - [dict get $vc start]}]] \
        [expr {abs([dict get $late stop] - [dict get $early stop] - 150.0) < 2.0}] \
        [expr {abs([dict get $late start] - [dict get $early start]) < 2.0}]
} -result {1 0.0 1 1}

cleanupTests
