package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice strip} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases strip]

proc strip_case {name} {
    return [file join $::cases $name]
}

# Exit status of the check script at a 15% limit.
proc strip_check {report args} {
    set script [file join $::root tool check_strip.tcl]
    set benches [lmap bench $args {strip_case $bench}]
    return [catch {exec tclsh $script [strip_case $report] 15 {*}$benches 2>@1}]
}

proc strip_errors {rows} {
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row 4]]}
}

# GOOD FILES
test strip-compare-good {the report against the typical and slow benches, worked out below} -body {
    # typical: 2.5 / 2.4332, 2.5 / 2.4193, 3.0 / 3.0732, 2.0 / 1.9815
    # slow:    2.0 / 1.9148, 2.0 / 1.9052, 2.4 / 2.3935, 3.0 / 3.0715
    strip_errors [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_typical.txt] [strip_case strip_slow.txt]]]
} -result {{typical energy_out_pj 2.75} {typical energy_cal_pj 3.34} {typical energy_in_pj -2.38}\
    {typical span_ns 0.93} {slow energy_out_pj 4.45} {slow energy_cal_pj 4.98}\
    {slow energy_in_pj 0.27} {slow span_ns -2.33}}

test strip-check-good {the check passes on the good files} -body {
    strip_check report.txt strip_typical.txt strip_slow.txt strip_fast.txt
} -result 0

test strip-summary {the Makefile's line holds the five figures in order} -body {
    ::vernier::strip::summary [strip_case strip_typical.txt]
} -result {strip typical: energy_out_pj=2.4332, energy_cal_pj=2.4193, energy_in_pj=3.0732, cal_code=14, span_ns=1.9815}

# LIMIT
# fast predicts 3.9 pJ all in and 1.35 ns of span.
test strip-limit-inside {+14.9% and -15.0% pass} -body {
    list [strip_errors [lrange [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_fast_inside.txt]]] 2 3]] \
        [strip_check report.txt strip_fast_inside.txt]
} -result {{{fast energy_in_pj 14.87} {fast span_ns -14.99}} 0}

test strip-limit-predicted-high {a prediction 15.1% high fails} -body {
    list [format %.2f [lindex [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_fast_high.txt]]] 2 4]] \
        [strip_check report.txt strip_fast_high.txt]
} -result {15.11 1}

test strip-limit-predicted-low {a prediction 15.1% low fails} -body {
    list [format %.2f [lindex [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_fast_low.txt]]] 3 4]] \
        [strip_check report.txt strip_fast_low.txt]
} -result {-15.09 1}

# WORST
test strip-worst-both-orders {the largest error is picked whichever bench comes first} -body {
    set first [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_typical.txt] [strip_case strip_fast_low.txt]]]
    set second [::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_fast_low.txt] [strip_case strip_typical.txt]]]
    list [strip_errors [list [::vernier::strip::worst $first]]] \
        [strip_errors [list [::vernier::strip::worst $second]]]
} -result {{{fast span_ns -15.09}} {{fast span_ns -15.09}}}

test strip-worst-sign {a negative error outweighs a smaller positive one} -body {
    lindex [::vernier::strip::worst {{a x 1 1 4.0} {b x 1 1 -6.0} {c x 1 1 5.0}}] 0
} -result b

# BROKEN FILES
foreach {name report bench message} {
    report-no-line        report_no_fast.txt        strip_fast.txt
        {strip: the sizing report has no strip line for fast}
    report-no-figure      report_no_figure.txt      strip_typical.txt
        {strip: *report_no_figure.txt:8 has no span_ns}
    report-garbled-number report_garbled_number.txt strip_typical.txt
        {strip: *report_garbled_number.txt:8: energy_in_pj has no numeric value ('3.0O0')}
    report-garbled-line   report_garbled_line.txt   strip_typical.txt
        {strip: *report_garbled_line.txt:8: garbled strip line 'strip typical energy_out_pj=*'}
    report-empty          report_empty.txt          strip_typical.txt
        {strip: the sizing report has no strip line for typical}
    report-missing        nosuch.txt                strip_typical.txt
        {strip: cannot read the sizing report *nosuch.txt}
    bench-no-figure       report.txt                strip_no_figure.txt
        {strip: *strip_no_figure.txt has no energy_cal_pj}
    bench-garbled-number  report.txt                strip_garbled.txt
        {strip: *strip_garbled.txt has a non-numeric span_ns ('1.34.69')}
    bench-range           report.txt                strip_range.txt
        {strip: *strip_range.txt has a non-numeric energy_out_pj ('3.0707..3.0712')}
    bench-voided          report.txt                strip_voided.txt
        {strip: *strip_voided.txt: garbled strip bench line 'strip fast: the measure *'}
    bench-empty           report.txt                strip_empty.txt
        {strip: *strip_empty.txt holds no strip bench line}
    bench-missing         report.txt                nosuch.txt
        {strip: cannot read the strip bench output *nosuch.txt}
} {
    test strip-$name "a broken input fails the compare and the check" -body {
        set status [catch {::vernier::strip::compare [strip_case $report] [list [strip_case $bench]]} result]
        list $status [string match $message $result] [strip_check $report $bench]
    } -result {1 1 1}
}

test strip-summary-no-figure {the summary line fails without one of its figures} -body {
    ::vernier::strip::summary [strip_case strip_no_figure.txt]
} -returnCodes error -match glob -result {strip: *strip_no_figure.txt has no energy_cal_pj}

test strip-duplicate-corner {two bench outputs for one corner fail} -body {
    ::vernier::strip::compare [strip_case report.txt] \
        [list [strip_case strip_fast.txt] [strip_case strip_fast_inside.txt]]
} -returnCodes error -result {strip: two bench outputs for fast}

# ENERGY OF ONE NET
# C V^2 is drawn from the supply over one charge and discharge: 10 fF at 1.2 V is
# 14.4 fJ. The inverter's own share (its drains and short-circuit current) is the
# same run with no load, and what remains must be within 20%, which a factor of 2 is not.
test strip-energy-one-net {an inverter charging 10 fF draws C V^2 from its supply} -body {
    set folder [::vernier::spice::folder [file join $root build tests strip_energy] \
        [strip_case inverter_energy.sp]]
    set figures [::vernier::spice::run $folder inverter_energy.sp {loaded_fj unloaded_fj}]
    set expected [expr {10e-15 * 1.2 * 1.2 * 1e15}]
    set load [expr {[dict get $figures loaded_fj] - [dict get $figures unloaded_fj]}]
    list [format %.1f $expected] [expr {abs($load - $expected) / $expected < 0.2}]
} -result {14.4 1}

cleanupTests
