package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {params spice trim} {
    source [file join $root tool lib $library.tcl]
}
set trim_cases [file join $root tests cases trim]

# A lone launch at the pattern of code 0: rising 100 ps a stage from 500 ps, falling
# 95 ps a stage from 400 ps after cal_edge falls, s0 30 ps after f0 and falling 20 ps
# after it.
proc trim_base {} {
    set rise {}
    set fall {}
    for {set node 0} {$node <= $::vernier::trim::stages} {incr node} {
        lappend rise [expr {500.0 + 100.0 * $node}]
        lappend fall [expr {400.0 + 95.0 * $node}]
    }
    return [dict create codes [::vernier::trim::pattern 0] rise $rise fall $fall start 530.0 finish 420.0]
}

proc trim_figures {} {
    return [dict create loss 20.0 tf 100.0 unit 1.0]
}

proc trim_codes {{last 63}} {
    set codes {}
    for {set code 0} {$code <= $last} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc trim_launches {transients} {
    concat {*}[lmap transient $transients {dict get $transient launches}]
}

# Crossings of every launch as predicted, and log values that give them.
proc trim_crossings {transients} {
    lmap launch [trim_launches $transients] {
        set rises [dict get $launch rises]
        list $rises [dict get $launch falls] [lmap one [lrange $rises 0 end-1] two [lrange $rises 1 end] {expr {$two - $one}}]
    }
}

proc trim_values {transients} {
    set values [dict create]
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        dict set values end$index [expr {1e-12 * [dict get $transient end]}]
        foreach launch [dict get $transient launches] {
            for {set node 0} {$node <= $::vernier::trim::stages} {incr node} {
                dict set values rise${node}_$number [expr {1e-12 * [lindex [dict get $launch rises] $node]}]
                dict set values fall${node}_$number [expr {1e-12 * [lindex [dict get $launch falls] $node]}]
                if {$node > 0} {
                    dict set values delay[expr {$node - 1}]_$number [expr {1e-12 * ([lindex [dict get $launch rises] $node]
                        - [lindex [dict get $launch rises] $node-1])}]
                }
            }
            dict set values start_$number [expr {1e-12 * ([lindex [dict get $launch rises] 0] + 30.0)}]
            dict set values finish_$number [expr {1e-12 * ([lindex [dict get $launch falls] 0] + 20.0)}]
            incr number
        }
    }
    return $values
}

# A strip of 2 stages with 1 trim bit, whose schedule the canned logs were printed
# for: codes 0 and 1 in one transient, two leads and one trailing launch.
# The canned logs were written for a least high and low time of 5 stage delays.
proc trim_small {body} {
    set stages $::vernier::trim::stages
    set bits $::vernier::trim::bits
    set least $::vernier::trim::least
    set ::vernier::trim::stages 2
    set ::vernier::trim::bits 1
    set ::vernier::trim::least 5.0
    set status [catch {uplevel 1 $body} result options]
    set ::vernier::trim::stages $stages
    set ::vernier::trim::bits $bits
    set ::vernier::trim::least $least
    return -options $options $result
}

proc trim_small_log {name} {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    lassign [::vernier::trim::log_values \
        [::vernier::params::text [file join $::trim_cases $name] "no case $name"]] values reasons
    ::vernier::trim::crossings $transients $values $reasons
}

# Rows of one transient of every code read, each stage's delay 100 ps plus 1.2 ps a
# code, with one stage's delay above one code raised by extra. Two leads and the
# trailing launch are unread and off by 5 ps.
proc trim_rows {{stage -1} {code -1} {extra 0.0}} {
    set rows {}
    set number 0
    foreach {value read} [concat 0 0 0 0 {*}[lmap value [trim_codes] {list $value 1}] 63 0] {
        set codes [::vernier::trim::pattern $value]
        set delays {}
        for {set line 0} {$line < 16} {incr line} {
            set own [lindex $codes $line]
            set delay [expr {100.0 + 1.2 * $own + ($read ? 0.0 : 5.0)}]
            if {$line == $stage && $own > $code} {
                set delay [expr {$delay + $extra}]
            }
            lappend delays $delay
        }
        lappend rows [list 1 $number $read $codes $delays]
        incr number
    }
    return $rows
}

# SCHEDULE
test trim-pattern {even stages take the code and odd stages full trim less it} -body {
    ::vernier::trim::pattern 5
} -result {5 58 5 58 5 58 5 58 5 58 5 58 5 58 5 58}

# The margin is 2 stage delays and the lone launch's narrowing over 16 stages,
# 200 + (2100 - 1920) = 380 ps; the least high time is 5 stage delays, 500 ps.
test trim-high-time-follows-code {the least high time holds at code 0, and full trim adds the loss of 16 stages} -body {
    set least $::vernier::trim::least
    set ::vernier::trim::least 5.0
    set base [trim_base]
    set result [lmap code {0 63} {format %.1f [::vernier::trim::high_time $base [trim_figures] [lrepeat 16 $code]]}]
    set ::vernier::trim::least $least
    set result
} -result {500.0 700.0}

# The pattern of code 20 holds 8 x 20 + 8 x 43 = 504 codes, 20 x 504 / 63 = 160 ps of loss
test trim-high-time-loss {with a short least high time, the high time is the margin and the loss at every stage's code} -body {
    set least $::vernier::trim::least
    set ::vernier::trim::least 1.0
    set base [trim_base]
    set result [lmap codes [list [lrepeat 16 0] [lrepeat 16 63] [::vernier::trim::pattern 20]] {
        format %.1f [::vernier::trim::high_time $base [trim_figures] $codes]
    }]
    set ::vernier::trim::least $least
    set result
} -result {380.0 700.0 540.0}

test trim-high-time-least {a short pulse is held at the start unit's least high time} -body {
    set base [dict create rise {0 100} fall {0 200}]
    format %.1f [::vernier::trim::high_time $base [dict create loss 0.0 tf 100.0 unit 1.0] {0 0}]
} -result [format %.1f [expr {100.0 * $::vernier::trim::least}]]

test trim-schedule-periodic {one transient reads every code in order at one period and high time, after two leads and before one trailing launch} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 200000.0]
    set launches [trim_launches $transients]
    set starts [lmap launch $launches {dict get $launch start}]
    set periods [lsort -unique [lmap one [lrange $starts 0 end-1] two [lrange $starts 1 end] {expr {$two - $one}}]]
    set read [lmap launch $launches {expr {[dict get $launch read] ? [lindex [dict get $launch codes] 0] : [continue]}}]
    list [llength $transients] [llength $periods] [llength [lsort -unique [lmap launch $launches {dict get $launch high}]]] \
        [expr {$read eq [trim_codes]}] [lmap launch $launches {dict get $launch read}]
} -result [list 1 1 1 1 [concat 0 0 [lrepeat 64 1] 0]]

test trim-schedule-split {a short longest transient splits the codes, and each transient reads again the code the last one ended with} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 20000.0]
    set codes [lmap transient $transients {
        lmap launch [dict get $transient launches] {expr {[dict get $launch read] ? [lindex [dict get $launch codes] 0] : [continue]}}
    }]
    set joined [lindex $codes 0]
    foreach list [lrange $codes 1 end] {
        lappend joined {*}[lrange $list 1 end]
    }
    list [expr {[llength $transients] > 1}] [expr {$joined eq [trim_codes]}] \
        [expr {[lindex $codes 1 0] == [lindex $codes 0 end]}] \
        [expr {[tcl::mathfunc::max {*}[lmap transient $transients {dict get $transient end}]] <= 20000.0}]
} -result {1 1 1 1}

test trim-schedule-too-short {a longest transient that holds fewer than two read launches fails} -body {
    ::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 5000.0
} -returnCodes error -match glob -result {trim: a transient of 5000 ps holds fewer than two read launches*}

test trim-schedule-switch-windows {at the predicted crossings every code change lands in its window} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 200000.0]
    ::vernier::trim::check_switches $transients [trim_crossings $transients]
} -result {}

# The first code change of stage 3, with the earlier fall at f4 or the next rise at
# f3 moved to the limit of its window and past it by 0.01 ps
proc trim_moved {node kind offset} {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set crossings [trim_crossings $transients]
    set switch [lindex [dict get [lindex [dict get [lindex $transients 0] launches] 3] switches] 3]
    if {$kind eq "fall"} {
        lset crossings 2 1 $node [expr {$switch + $offset}]
    } else {
        lset crossings 3 0 $node [expr {$switch + 20.0 + 100.0 + $offset}]
    }
    ::vernier::trim::check_switches $transients $crossings
}

test trim-switch-window-edges {a change just inside either end of its window passes, just past it fails} -body {
    list [catch {trim_moved 4 fall -0.01}] [catch {trim_moved 4 fall 0.01}] \
        [catch {trim_moved 3 rise 0.01}] [catch {trim_moved 3 rise -0.01}]
} -result {0 1 0 1}

test trim-switch-window-message {a change before the earlier falling edge left its stage names the stage and times} -body {
    trim_moved 4 fall 0.01
} -returnCodes error -match glob -result {trim: stage 3's code change in transient 1 at * lands inside its forbidden window: the earlier falling edge left at *}

# DECK
test trim-line-sense {a set bit pulls its trim line low at the stage's switch, and the line of a bit that stays put never moves} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set launches [dict get [lindex $transients 0] launches]
    set switch [lindex [dict get [lindex $launches 3] switches] 0]
    set points [::vernier::trim::line_points $launches 0 0 1.2]
    list [lindex $points 1] [expr {[lindex $points 2] == $switch}] [lindex $points 3] [lindex $points end] \
        [::vernier::trim::line_points $launches 0 3 1.2] [lrange [::vernier::trim::line_points $launches 1 0 1.2] 0 1]
} -result {1.2 1 1.2 0.0 {0.0 1.2} {0.0 0.0}}

test trim-edge-high-time {cal_edge is high for the launch's high time between its 50% points} -body {
    set launch [dict create start 100.0 high 500.0]
    ::vernier::trim::edge_points [list $launch] 1.2
} -result {0.0 0.0 90.0 0.0 110.0 1.2 590.0 1.2 610.0 0.0}

test trim-reads-between-crossings {each crossing is read halfway to its neighbours at its node} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set transient [lindex $transients 0]
    set launches [dict get $transient launches]
    set reads [::vernier::trim::reads $transient 5]
    set one [lindex $launches 1]
    set two [lindex $launches 2]
    set rise [lindex [dict get $one rises] 5]
    set fall [lindex [dict get $one falls] 5]
    lassign [lindex $reads 1] from to after until
    list [expr {$from < $rise && $rise < $to}] [expr {$to == $after && $after < $fall && $fall < $until}] \
        [expr {$until == ($fall + [lindex [dict get $two rises] 5]) / 2.0}] [lindex $reads 0 0] \
        [expr {[lindex $reads end 3] == [dict get $transient end]}]
} -result {1 1 1 0.0 1}

# LOGS
# The canned crossings are 0.25 ps after the predicted ones
test trim-log-good {a canned log of a 2-stage strip gives every launch's crossings and delays in ps, as printed} -body {
    trim_small {
        set crossings [trim_small_log log_good.txt]
        set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
        set worst 0.0
        foreach found $crossings predicted [trim_crossings $transients] {
            foreach times [concat {*}[lrange $found 0 1]] expected [concat {*}[lrange $predicted 0 1]] {
                set worst [expr {max($worst, abs($times - $expected - 0.25))}]
            }
            foreach delay [lindex $found 2] expected [lindex $predicted 2] {
                set worst [expr {max($worst, abs($delay - $expected))}]
            }
        }
        list [llength $crossings] [expr {$worst < 0.001}]
    }
} -result {5 1}

foreach {name message} {
    log_pulse_lost.txt {trim: the pulse of launch 3 (codes 1 and 0, transient 1) has not reached the last stage: f2 never rises, and it rose last at f0}
    log_no_start.txt {trim: the start branch of launch 2 (codes 0 and 1, transient 1) did not launch: s0 never rises}
    log_no_finish.txt {trim: the start branch of launch 1 (codes 0 and 1, transient 1) stays high: s0 never falls}
    log_missing_vector.txt {trim: ngspice has no vector v(xtdc.f1), so the netlist lacks a probed net (measure rise1_0)}
    log_failed_measure.txt {trim: measure fall1_3 of launch 3 (codes 1 and 0, transient 1) failed: out of interval}
    log_short.txt {trim: transient 1 ended at 3900.0 ps, before its reads up to *}
    log_nan.txt {trim: ngspice printed rise1_2 = 'nan'}
    log_error.txt {trim: ngspice: Error: * timestep too small*}
} {
    test trim-[file rootname $name] "a broken log fails" -body {
        trim_small {trim_small_log $name}
    } -returnCodes error -match glob -result $message
}

# busy.sp runs for about 1 s of CPU. Its reference is the CPU time that bash's times
# gives for its child, since ngspice reports only elapsed times, which grow under load.
test trim-cpu {the CPU time of reaped children grows by the CPU time of an ngspice run, within 20%} -body {
    set folder [::vernier::spice::folder [file join $::root build tests trim_cpu] [file join $::trim_cases busy.sp]]
    set before [::vernier::trim::cpu]
    set times [exec bash -c "cd [list $folder] && ngspice -b busy.sp > busy.out 2>&1; times"]
    set spent [expr {[::vernier::trim::cpu] - $before}]
    regexp -line {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex [split $times \n] 1] -> um us sm ss
    set reference [expr {60 * $um + $us + 60 * $sm + $ss}]
    expr {$reference > 0.3 && abs($spent - $reference) <= 0.2 * $reference}
} -result 1

test trim-ended-just-past {a transient that ends 0.002 ps before its last read fails, one that ends at it passes} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set values [trim_values $transients]
    set end [dict get $values end1]
    set passed [llength [::vernier::trim::crossings $transients $values {}]]
    dict set values end1 [expr {$end - 2e-15}]
    list $passed [catch {::vernier::trim::crossings $transients $values {}}]
} -result {5 1}

# STEPS
# The predicted delays are 100 ps plus 1 ps for each code a stage has above its code in
# the lone launch (0 at stage 0, 63 at stage 1), so 101 and 99 ps at the code 1 pattern
test trim-delays-rows {each launch's row holds its transient, number, whether it is read, its codes and its delays in ps} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set crossings [::vernier::trim::crossings $transients [trim_values $transients] {}]
    set row [lindex [::vernier::trim::delays $transients $crossings] 3]
    list [lrange $row 0 2] [lrange [lindex $row 3] 0 1] [lmap delay [lrange [lindex $row 4] 0 1] {format %.3f $delay}]
} -result {{1 3 1} {1 62} {101.000 99.000}}

test trim-delay-missing {a launch whose delay measure failed fails with its reason} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set values [trim_values $transients]
    dict unset values delay6_2
    ::vernier::trim::crossings $transients $values [dict create delay6_2 "out of interval"]
} -returnCodes error -result {trim: measure delay6_2 of launch 2 (codes 0 and 63, transient 1) failed: out of interval}

test trim-steps-hand {steps of every stage come from adjacent read launches, an odd stage's read downwards; 1.2 ps a code gives a unit of 1.2 ps} -body {
    set steps [::vernier::trim::steps [trim_rows]]
    set figures [::vernier::trim::figures $steps]
    list [llength $steps] [lsort -unique [lmap row $steps {format %.3f [lindex $row 2]}]] \
        [format %.3f [dict get $figures unit_ps]]
} -result {1008 1.200 1.200}

test trim-steps-extra {a raised step at an odd stage shows at its stage and code, with the mean unit by hand} -body {
    set figures [::vernier::trim::figures [::vernier::trim::steps [trim_rows 9 40 0.9]]]
    list [dict get $figures step_stage] [dict get $figures step_code] \
        [format %.3f [dict get $figures step_ps]] [format %.6f [dict get $figures unit_ps]]
} -result {9 40 2.100 1.200893}

test trim-steps-missing {a step that no pair of read launches gives fails} -body {
    ::vernier::trim::steps [lreplace [trim_rows] 12 12]
} -returnCodes error -result {trim: no step of stage 0 from code 9 to 10}

test trim-steps-unread {the unread leads and trailing launch give no step} -body {
    set rows [trim_rows]
    lset rows 1 3 [::vernier::trim::pattern 1]
    lset rows 1 4 0 50.0
    lset rows end 4 0 50.0
    format %.3f [dict get [::vernier::trim::figures [::vernier::trim::steps $rows]] step_ps]
} -result 1.200

test trim-step-largest {the largest step by size is picked in either order, a negative one included} -body {
    list [lrange [::vernier::trim::figures {{0 0 1.9} {1 5 1.2} {2 7 -0.4}}] 0 5] \
        [lrange [::vernier::trim::figures {{0 0 -0.4} {1 5 1.2} {2 7 1.9}}] 0 5] \
        [lrange [::vernier::trim::figures {{0 0 0.4} {1 5 1.2} {2 7 -2.1}}] 0 5]
} -result {{step_ps 1.9 step_stage 0 step_code 0} {step_ps 1.9 step_stage 2 step_code 7} {step_ps 2.1 step_stage 2 step_code 7}}

test trim-step-least {the least step is picked in either order} -body {
    list [lrange [::vernier::trim::figures {{3 2 0.3} {4 9 0.8}}] 6 11] \
        [lrange [::vernier::trim::figures {{4 9 0.8} {3 2 0.3}}] 6 11]
} -result {{least_step_ps 0.3 least_stage 3 least_code 2} {least_step_ps 0.3 least_stage 3 least_code 2}}

# DELAY TABLE AND CHECK
test trim-delay-table-read-back {the delay table reads back, and the check takes a stage's largest step or a given one} -body {
    set path [file join $::root build tests trim delays.txt]
    file mkdir [file dirname $path]
    ::vernier::trim::write_delays $path [trim_rows 3 17 0.5]
    set rows [::vernier::trim::read_delays $path]
    list [llength $rows] [lindex $rows 5 3 1] \
        {*}[lmap pair [list [::vernier::trim::reading $path 3 {}] [::vernier::trim::reading $path 3 2]] {
            format "%d %.2f" {*}$pair
        }]
} -result {67 60 {17 1.70} {2 1.20}}

test trim-delay-table-garbled {a garbled row of the delay table fails} -body {
    ::vernier::trim::read_delays [file join $trim_cases delays_garbled.txt]
} -returnCodes error -match glob -result {trim: *delays_garbled.txt:3: garbled delay row*}

test trim-delay-table-missing {a missing delay table fails} -body {
    ::vernier::trim::read_delays [file join $trim_cases no_such_table.txt]
} -returnCodes error -match glob -result {trim: no delay table *; run the trim bench first}

test trim-check-no-stage {a stage outside the strip fails} -body {
    ::vernier::trim::reading [file join $trim_cases delays_garbled.txt] 16 {}
} -returnCodes error -result {trim: no stage '16'}

test trim-compare-just-inside {a boundary shift 0.099 ps from the bench's step agrees, either side} -body {
    list [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.701] 1] \
        [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.899] 1]
} -result {1 1}

test trim-compare-just-past {a boundary shift 0.101 ps from the bench's step does not agree, either side} -body {
    list [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.699] 1] \
        [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.901] 1]
} -result {0 0}

test trim-compare-sense {a boundary that moves up by the step is the wrong sense and does not agree} -body {
    lindex [::vernier::trim::compare 0 20 1.200 100.000 101.200] 1
} -result 0

# NETLIST AND INPUTS
test trim-probes-present {a converter with every probed net passes} -body {
    ::vernier::trim::check_converter [list [file join $trim_cases tdc_good.spice]]
    ::vernier::trim::check_probes [list [file join $trim_cases tdc_good.spice]] tdc [concat s0 [::vernier::trim::probes]]
} -result {}

test trim-probes-missing {a converter that lacks a probed net fails before any run} -body {
    ::vernier::trim::check_probes [list [file join $trim_cases tdc_no_f7.spice]] tdc [::vernier::trim::probes]
} -returnCodes error -match glob -result {trim: tdc in *tdc_no_f7.spice has no net f7, which the bench probes}

test trim-probes-no-cell {a netlist without the probed cell fails} -body {
    ::vernier::trim::check_probes [list [file join $trim_cases tdc_good.spice]] converter {f0}
} -returnCodes error -match glob -result {trim: no subcircuit converter in *}

test trim-command-missing-name {the command fails before any run on a netlist that lacks a probed net} -body {
    set status [catch {exec env SIGNOFF_HEADER=[file join $root tests cases reference typical.spice] \
        SIGNOFF_NETLIST=[file join $trim_cases tdc_no_f7.spice] SIGNOFF_DIR=[file join $root build tests trim_command] \
        SIGNOFF_CORNER=typical tclsh [file join $root tool vernier] trim} output]
    list $status [string match "*has no net f7, which the bench probes*" $output]
} -result {1 1}

test trim-ports-swapped {a converter whose ports are out of order fails} -body {
    ::vernier::trim::check_converter [list [file join $trim_cases tdc_swapped.spice]]
} -returnCodes error -match glob -result {trim: tdc has ports *}

test trim-corner-missing {params without a corner's predicted loss fail} -body {
    ::vernier::trim::corner [dict create tf_ps_typical 100 unit_ps_typical 0.9] typical
} -returnCodes error -match glob -result {*loss_ps_typical*}

test trim-corner-not-a-delay {a predicted loss of zero fails} -body {
    ::vernier::trim::corner [dict create loss_ps_typical 0 tf_ps_typical 100 unit_ps_typical 0.9] typical
} -returnCodes error -result {trim: loss_ps_typical is 0, not a delay}

test trim-header-without-supply {a header that sets no vdd fails} -body {
    ::vernier::trim::supply [file join $trim_cases header_no_vdd.spice]
} -returnCodes error -match glob -result {trim: the header * sets no vdd}

cleanupTests
