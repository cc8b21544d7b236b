package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {params spice trim} {
    source [file join $root tool lib $library.tcl]
}
set trim_cases [file join $root tests cases trim]

# A lone launch of 17 crossings: rising 100 ps a stage from 500 ps, falling 95 ps a
# stage from 400 ps after cal_edge falls.
proc trim_base {} {
    set rise {}
    set fall {}
    for {set node 0} {$node <= 16} {incr node} {
        lappend rise [expr {500.0 + 100.0 * $node}]
        lappend fall [expr {400.0 + 95.0 * $node}]
    }
    return [dict create rise $rise fall $fall]
}

proc trim_figures {} {
    return [dict create loss 20.0 tf 100.0 unit 1.0]
}

# Rows of two transients that hold every step of every stage, each delay 100 ps plus
# step a code, with one stage's step at one code changed by extra.
proc trim_rows {{stage -1} {code -1} {extra 0.0}} {
    set rows {}
    set number 0
    foreach {index codes} {1 {0 31} 2 {31 63}} {
        lassign $codes from to
        for {set value $from} {$value <= $to} {incr value} {
            set delays {}
            for {set line 0} {$line < 16} {incr line} {
                set delay [expr {100.0 + 1.2 * $value}]
                if {$line == $stage && $value > $code} {
                    set delay [expr {$delay + $extra}]
                }
                lappend delays $delay
            }
            lappend rows [list $index $number $value $delays]
            incr number
        }
    }
    return $rows
}

# Crossings of every launch of a schedule as predicted, and the log values that give them.
proc trim_values {transients} {
    set values [dict create]
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        dict set values end$index [expr {1e-12 * [dict get $transient end]}]
        foreach launch [dict get $transient launches] {
            for {set node 0} {$node <= 16} {incr node} {
                dict set values rise${node}_$number [expr {1e-12 * [lindex [dict get $launch rises] $node]}]
                dict set values fall${node}_$number [expr {1e-12 * [lindex [dict get $launch falls] $node]}]
            }
            incr number
        }
    }
    return $values
}

proc trim_codes {} {
    set codes {}
    for {set code 0} {$code <= 63} {incr code} {
        lappend codes $code
    }
    return $codes
}

# SCHEDULE
test trim-high-time-follows-code {the high time grows by 16 losses from code 0 to full trim} -body {
    set base [trim_base]
    set low [::vernier::trim::high_time $base [trim_figures] 0]
    set high [::vernier::trim::high_time $base [trim_figures] 63]
    list [format %.1f $low] [format %.1f [expr {$high - $low}]]
} -result {380.0 320.0}

test trim-high-time-least {a short pulse is held at the least high time} -body {
    set figures [dict create loss 0.0 tf 100.0 unit 1.0]
    set base [dict create rise {0 100} fall {0 200}]
    format %.1f [::vernier::trim::high_time $base $figures 0]
} -result 300.0

test trim-schedule-every-code {every code is launched in order, and a split transient starts again at the code it ended with} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 20000.0]
    set codes [lmap transient $transients {lmap launch [dict get $transient launches] {dict get $launch code}}]
    set joined [lindex $codes 0]
    foreach list [lrange $codes 1 end] {
        lappend joined {*}[lrange $list 1 end]
    }
    list [expr {[llength $transients] > 1}] [expr {$joined eq [trim_codes]}] \
        [expr {[lindex $codes 1 0] == [lindex $codes 0 end]}] \
        [expr {[tcl::mathfunc::max {*}[lmap transient $transients {dict get $transient end}]] <= 20000.0}]
} -result {1 1 1 1}

test trim-schedule-switch-windows {each code change lands after the earlier fall has left its stage and before the next rise less the settle time} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 30000.0]
    set crossings [lmap launch [concat {*}[lmap transient $transients {dict get $transient launches}]] {
        list [dict get $launch rises] [dict get $launch falls]
    }]
    ::vernier::trim::check_switches $transients $crossings
} -result {}

test trim-schedule-too-short {a longest transient shorter than two launches fails} -body {
    ::vernier::trim::schedule [trim_base] [trim_figures] [trim_codes] 3000.0
} -returnCodes error -match glob -result {trim: two launches take more than the longest transient*}

test trim-switch-inside-window {a code change before the earlier falling edge has left its stage fails} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set launches [dict get [lindex $transients 0] launches]
    set crossings [lmap launch $launches {list [dict get $launch rises] [dict get $launch falls]}]
    set switch [lindex [dict get [lindex $launches 1] switches] 3]
    lset crossings 0 1 4 [expr {$switch + 1.0}]
    ::vernier::trim::check_switches $transients $crossings
} -returnCodes error -match glob -result {trim: stage 3's change to code 1 in transient 1 at * lands inside its forbidden window*}

test trim-switch-too-late {a code change less than the settle time before the next rising edge fails} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set launches [dict get [lindex $transients 0] launches]
    set crossings [lmap launch $launches {list [dict get $launch rises] [dict get $launch falls]}]
    set switch [lindex [dict get [lindex $launches 1] switches] 5]
    lset crossings 1 0 5 [expr {$switch + 119.0}]
    ::vernier::trim::check_switches $transients $crossings
} -returnCodes error -match glob -result {trim: stage 5's change to code 1*}

# READING THE LOG
test trim-crossings-read-back {the crossings printed in a log come back in ps} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1 2} 30000.0]
    set crossings [::vernier::trim::crossings $transients [trim_values $transients] {}]
    set launch [lindex [dict get [lindex $transients 0] launches] 2]
    list [llength $crossings] [expr {abs([lindex $crossings 2 0 16] - [lindex [dict get $launch rises] 16]) < 1e-6}]
} -result {3 1}

test trim-pulse-lost {a launch whose pulse never rises at the last stage fails} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1 2} 30000.0]
    set values [trim_values $transients]
    foreach node {12 13 14 15 16} {
        dict unset values rise${node}_1
        dict unset values fall${node}_1
    }
    ::vernier::trim::crossings $transients $values {}
} -returnCodes error -result {trim: the pulse of launch 1 (code 1, transient 1) has not reached the last stage: f16 never rises, and it rose last at f11}

test trim-missing-vector {a probed net that ngspice does not have fails} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set values [trim_values $transients]
    dict unset values rise7_0
    ::vernier::trim::crossings $transients $values \
        [dict create rise7_0 "no such vector as 'xtdc.f7'"]
} -returnCodes error -match glob -result {trim: ngspice has no vector xtdc.f7*}

test trim-failed-measure {any other failed measure fails with its reason} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set values [trim_values $transients]
    dict unset values fall4_1
    ::vernier::trim::crossings $transients $values [dict create fall4_1 "out of interval"]
} -returnCodes error -result {trim: measure fall4_1 of launch 1 (code 1, transient 1) failed: out of interval}

test trim-ended-early {a transient that ends before its last read fails} -body {
    set transients [::vernier::trim::schedule [trim_base] [trim_figures] {0 1} 30000.0]
    set values [trim_values $transients]
    dict set values end1 [expr {[dict get $values end1] - 5e-12}]
    ::vernier::trim::crossings $transients $values {}
} -returnCodes error -match glob -result {trim: transient 1 ended at *, before its reads*}

test trim-log-values {values and failed measures of a log, and a stray error line fails} -body {
    set text "rise0_0 = 1.000000000000e-10\nError: measure  fall2_0  (WHEN) : out of interval\nend1 = 2e-09\n"
    lassign [::vernier::trim::log_values $text] values reasons
    list [dict get $values rise0_0] [dict get $reasons fall2_0] \
        [catch {::vernier::trim::log_values "Error: singular matrix"} message] $message
} -result {1.000000000000e-10 {out of interval} 1 {trim: ngspice: Error: singular matrix}}

test trim-log-not-a-number {a value printed as nan fails} -body {
    ::vernier::trim::log_values "rise3_2 = nan\n"
} -returnCodes error -result {trim: ngspice printed rise3_2 = 'nan'}

# STEPS
test trim-step-largest-first {the largest step is picked when it comes first} -body {
    set steps {{0 0 1.9} {1 5 1.2} {2 7 0.4}}
    lrange [::vernier::trim::figures $steps] 0 5
} -result {step_ps 1.9 step_stage 0 step_code 0}

test trim-step-largest-last {the largest step is picked when it comes last, and a negative step counts by size} -body {
    set steps {{0 0 0.4} {1 5 1.2} {2 7 -2.1}}
    lrange [::vernier::trim::figures $steps] 0 11
} -result {step_ps 2.1 step_stage 2 step_code 7 least_step_ps -2.1 least_stage 2 least_code 7}

test trim-steps-from-rows {steps come from adjacent launches of one transient, and the extra step shows} -body {
    set steps [::vernier::trim::steps [trim_rows 9 40 0.9]]
    set figures [::vernier::trim::figures $steps]
    list [llength $steps] [dict get $figures step_stage] [dict get $figures step_code] \
        [format %.2f [dict get $figures step_ps]] [format %.3f [dict get $figures unit_ps]]
} -result {1008 9 40 2.10 1.201}

test trim-steps-missing {a step that no pair of launches gives fails} -body {
    set rows [trim_rows]
    ::vernier::trim::steps [lreplace $rows 10 10]
} -returnCodes error -result {trim: no step of stage 0 from code 9 to 10}

# DELAY TABLE AND CHECK
test trim-delay-table-read-back {the delay table reads back, and the check takes a stage's largest step} -body {
    set path [file join $::root build tests trim delays.txt]
    file mkdir [file dirname $path]
    ::vernier::trim::write_delays $path [trim_rows 3 17 0.5]
    lmap pair [list [::vernier::trim::reading $path 3 {}] [::vernier::trim::reading $path 3 2]] {
        format "%d %.2f" {*}$pair
    }
} -result {{17 1.70} {2 1.20}}

test trim-delay-table-garbled {a garbled row of the delay table fails} -body {
    ::vernier::trim::read_delays [file join $trim_cases delays_garbled.txt]
} -returnCodes error -match glob -result {trim: *delays_garbled.txt:3: garbled delay row*}

test trim-delay-table-missing {a missing delay table fails} -body {
    ::vernier::trim::read_delays [file join $trim_cases no_such_table.txt]
} -returnCodes error -match glob -result {trim: no delay table *; run the trim bench first}

test trim-check-no-stage {a stage outside the strip fails} -body {
    ::vernier::trim::reading [file join $trim_cases delays_garbled.txt] 16 {}
} -returnCodes error -result {trim: no stage '16'}

test trim-compare-just-inside {a boundary shift 0.099 ps from the bench's step agrees} -body {
    lindex [::vernier::trim::compare 0 20 1.200 100.000 98.701] 1
} -result 1

test trim-compare-just-past {a boundary shift 0.101 ps from the bench's step does not agree, in both senses} -body {
    list [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.699] 1] \
        [lindex [::vernier::trim::compare 0 20 1.200 100.000 98.901] 1]
} -result {0 0}

test trim-compare-sense {a boundary that moves up by the step is the wrong sense and does not agree} -body {
    lindex [::vernier::trim::compare 0 20 1.200 100.000 101.200] 1
} -result 0

# NETLIST AND INPUTS
test trim-probes-present {a converter with every probed net passes} -body {
    ::vernier::trim::check_converter [list [file join $trim_cases tdc_good.spice]]
    ::vernier::trim::check_probes [list [file join $trim_cases tdc_good.spice]] tdc [::vernier::trim::probes]
} -result {}

test trim-probes-missing {a converter that lacks a probed net fails before any run} -body {
    ::vernier::trim::check_probes [list [file join $trim_cases tdc_no_f7.spice]] tdc [::vernier::trim::probes]
} -returnCodes error -match glob -result {trim: tdc in *tdc_no_f7.spice has no net f7, which the bench probes}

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
