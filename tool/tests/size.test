package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model size schematics} {
    source [file join $root tool lib $library.tcl]
}
set cases [file join $root tests cases size]
set ::vernier::size::trim_step_limit \
    [::vernier::corners::spec_limit [file join $root signoff tdc.limits.toml] trim_step max]

# Figures of one corner that meet every bound when used for both picks.
proc size_figures {args} {
    set figures [dict create ts 120.0 tf 95.0 lsb 25.0 sigma 2.0 unit 1.2 range 75.6 \
        step_max 1.3 fault_step_max 2.4 steps {1.2 2.4 4.8 9.6 19.2 38.4}]
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc size_verdicts {corners fastest slowest} {
    return [lmap row [::vernier::size::check $corners $fastest $slowest] {lindex $row 3}]
}

# BOUNDS
# Each bound once just inside and once just past its limit. With sigma 2 the raw LSB
# needs 19 ps; at slow the range needs 1.12 x (LSB - 11 + 4 sigma).
foreach {name figure inside outside index} {
    lsb-floor       lsb            19.01  18.99  0
    unit-low        unit           1.11   1.09   1
    unit-high       unit           1.34   1.36   2
    step            step_max       1.59   1.61   3
    fault-caught    fault_step_max 2.01   1.99   5
} {
    test size-bound-$name-inside "$figure just inside its bound passes" -body {
        set corners [dict create fast [size_figures] slow [size_figures $figure $inside]]
        if {$figure eq "lsb"} {
            set corners [dict create fast [size_figures lsb $inside] slow [size_figures]]
        }
        lindex [size_verdicts $corners fast slow] $index
    } -result ok
    test size-bound-$name-outside "$figure just past its bound fails" -body {
        set corners [dict create fast [size_figures] slow [size_figures $figure $outside]]
        if {$figure eq "lsb"} {
            set corners [dict create fast [size_figures lsb $outside] slow [size_figures]]
        }
        lindex [size_verdicts $corners fast slow] $index
    } -result missed
}

test size-unit-examples {trim units of 0.9 and 1.4 ps at the slowest corner both fail} -body {
    set low [dict create fast [size_figures] slow [size_figures unit 0.9]]
    set high [dict create fast [size_figures] slow [size_figures unit 1.4]]
    list [::vernier::size::missed [::vernier::size::check $low fast slow]] \
        [::vernier::size::missed [::vernier::size::check $high fast slow]]
} -result {{{mean trim unit at slow >= 1.1}} {{mean trim unit at slow <= 1.35}}}

test size-bound-range {a range just short of the need fails, just over passes} -body {
    # need = 25 - 11 + 4 x 2 = 22, held at every corner
    set short [dict create fast [size_figures] slow [size_figures range 21.99]]
    set enough [dict create fast [size_figures] slow [size_figures range 22.01]]
    list [lindex [size_verdicts $short fast slow] 4] [lindex [size_verdicts $enough fast slow] 4]
} -result {missed ok}

# WORST-CORNER PICKS
# The bounds read the corner named as fastest or slowest, whichever order the
# figures come in.
test size-picks-follow-names {the slow figures are judged where the slowest pick says} -body {
    set bad [size_figures unit 0.9 lsb 40.0]
    set good [size_figures]
    list [::vernier::size::missed [::vernier::size::check [dict create a $good b $bad] a b]] \
        [::vernier::size::missed [::vernier::size::check [dict create a $bad b $good] b a]]
} -result {{{mean trim unit at b >= 1.1}} {{mean trim unit at a >= 1.1}}}

test size-worst-lsb-both-orders {the raw LSB is judged at the corner with least margin} -body {
    set low [size_figures lsb 20.5]
    set high [size_figures lsb 30.0]
    list [lindex [::vernier::size::check [dict create a $high b $low] a a] 0 0] \
        [lindex [::vernier::size::check [dict create a $low b $high] a a] 0 0]
} -result {{raw LSB at b >= 11 + 4 sigma} {raw LSB at a >= 11 + 4 sigma}}

test size-worst-range-both-orders {the range is judged at the corner with least margin, a crossing too} -body {
    set short [size_figures range 22.5]
    set ample [size_figures]
    list [lindex [::vernier::size::check [dict create slow $ample slow_cold $short] slow slow] 4 0] \
        [lindex [::vernier::size::check [dict create slow $short slow_cold $ample] slow slow] 4 0]
} -result {{trim range at slow_cold >= LSB - 11 + 4 sigma} {trim range at slow >= LSB - 11 + 4 sigma}}

test size-pick-unknown-corner {a pick with no figures fails} -body {
    ::vernier::size::check [dict create a [size_figures]] a nosuch
} -returnCodes error -result {size: no figures for corner 'nosuch'}

test size-largest-step-both-orders {the largest code step from bit steps, in both orders} -body {
    list [::vernier::size::largest_step {1.0 2.5}] [::vernier::size::largest_step {2.5 1.0}]
} -result {1.5 2.5}

test size-bound-garbled {a figure that is no number fails} -body {
    ::vernier::size::check [dict create fast [size_figures lsb nan?] slow [size_figures]] fast slow
} -returnCodes error -match glob -result {size: corner fast has no numeric value ('nan?')}

# SIGMA SAMPLE PICK
# The sample nearest in inverter widths is scaled, whichever way the sizes lie.
test size-sigma-nearest-sample {a 1.0 um slow chain takes slow10, a 2.0 um one slow20} -body {
    set model [::vernier::model::read [file join $root model extracted typical.tcl]]
    foreach stage {design slow15 slow25} {
        dict set model ${stage}_ts_sigma_ps 50.0
    }
    dict set model slow10_ts_sigma_ps 100.0
    dict set model slow20_ts_sigma_ps 1.0
    set params [::vernier::params::read [file join $root design tdc.params]]
    set narrow [::vernier::size::sigma $model [dict merge $params {slow_wn 1.0 slow_wp 2.0}]]
    set wide [::vernier::size::sigma $model [dict merge $params {slow_wn 2.0 slow_wp 4.0}]]
    list [expr {$narrow > 60}] [expr {$wide < 20}]
} -result {1 1}

test size-lsb-target-margin {a slow load too small for the raw LSB target leaves a negative margin} -body {
    set models [dict create]
    foreach corner {typical slow fast} {
        dict set models $corner [::vernier::model::read [file join $root model extracted $corner.tcl]]
    }
    set params [::vernier::params::read [file join $root design tdc.params]]
    set wires [dict create s_mid 8.0 f_mid 14.0 s_out 3.0 f_out 3.0]
    set locked {typical slow fast}
    set small [::vernier::size::LsbMargin \
        [::vernier::size::LsbFigures $models [dict merge $params {slow_load_w 5}] $wires $locked] $locked]
    set large [::vernier::size::LsbMargin \
        [::vernier::size::LsbFigures $models [dict merge $params {slow_load_w 90}] $wires $locked] $locked]
    list [expr {$small < 0}] [expr {$large > 0}]
} -result {1 1}

test size-no-trim-step-limit {bounds without the specification's trim_step limit fail} -body {
    set saved $::vernier::size::trim_step_limit
    set ::vernier::size::trim_step_limit ""
    set status [catch {::vernier::size::check [dict create fast [size_figures] slow [size_figures]] fast slow} message]
    set ::vernier::size::trim_step_limit $saved
    list $status $message
} -result {1 {size: no trim_step limit from the specification}}

test size-lsb-margin-worked {the margin is taken at the locked corner where it is least, either order} -body {
    # a: 30 - 1.1 x (11 + 8) = 9.1; b: 25 - 1.1 x 19 = 4.1
    set corners [dict create a {lsb 30.0 sigma 2.0} b {lsb 25.0 sigma 2.0}]
    list [format %.2f [::vernier::size::LsbMargin $corners {a b}]] \
        [format %.2f [::vernier::size::LsbMargin $corners {b a}]] \
        [format %.2f [::vernier::size::LsbMargin $corners {a}]]
} -result {4.10 4.10 9.10}

# WIRING INPUT
test size-extracted-caps {capacitors on every piece of a chain net add up, s_in joins s_out} -body {
    # s_mid 2 + 1/2 of the 1 fF to f_mid; f_mid 3 + 1/2; s_out 1.5 + 0.5 of s_in
    set caps [::vernier::size::extracted_caps [file join $cases extracted_good.spice]]
    lmap net {s_mid f_mid s_out f_out} {format %.2f [dict get $caps $net]}
} -result {2.50 3.50 2.00 1.25}

test size-extracted-missing-net {a chain net without capacitance fails} -body {
    ::vernier::size::extracted_caps [file join $cases extracted_no_fmid.spice]
} -returnCodes error -match glob -result {size: * has no capacitance on f_mid}

test size-extracted-garbled {a capacitor value that is no number fails} -body {
    ::vernier::size::extracted_caps [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {size: *: capacitor C3 has value 'three'}

test size-extracted-missing-file {a missing netlist fails} -body {
    ::vernier::size::extracted_caps [file join $cases nosuch.spice]
} -returnCodes error -match glob -result {size: cannot read the extracted netlist *}

test size-wires-garbled {a wire report line that is no number fails} -body {
    set rules [dict create metal2 {area 18.18 perimeter 34.8}]
    ::vernier::size::wire_caps [file join $cases wires_garbled.txt] $rules
} -returnCodes error -match glob -result {size: *: cannot read 'f_mid  metal2   ten  0.280'}

test size-wire-estimate-worked {one metal2 wire against area and edge capacitance worked out below} -body {
    # 10 um x 0.28 um: 2.8 um2 x 18.18 aF + 20.56 um x 34.8 aF = 766.4 aF
    set rules [dict create metal2 {area 18.18 perimeter 34.8}]
    set path [file join $root build tests size_wires.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "s_mid metal2 10.0 0.28\nf_mid metal2 10.0 0.28"
    close $channel
    format %.4f [dict get [::vernier::size::wire_caps $path $rules] s_mid]
} -result 0.7664

# PARAMS INPUT
test size-params-missing-value {a params file without trim_l fails in the schematics writer} -body {
    set params [::vernier::params::read [file join $cases missing_trim_l.params]]
    ::vernier::schematics::write $params [file join $root xschem] [file join $root build tests schematics_missing]
} -returnCodes error -result {params: no value for trim_l}

test size-params-garbled-value {a params file with a garbled value fails} -body {
    ::vernier::params::read [file join $cases garbled_unit.params]
} -returnCodes error -match glob -result {params: *garbled_unit.params:10: trim_unit_w has no numeric value ('0.3x')}

# CHECK AGAINST THE STAGE BENCH
test size-compare-worked {errors of LSB and unit against a bench line, worked out below} -body {
    # lsb 40 against 32: +25%; unit 0.9 against (0.5 + 1.0) / 3 = 0.5: +80%
    set rows [::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_typical.txt]]]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.1f [lindex $row 4]]}
} -result {{typical lsb 25.0} {typical unit 80.0}}

test size-compare-unknown-corner {a bench corner the report lacks fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_fast_unknown.txt]]
} -returnCodes error -result {size: the sizing report has no figures for fast}

test size-compare-no-lsb {a bench line without lsb_ps fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_no_lsb.txt]]
} -returnCodes error -match glob -result {size: *stage_no_lsb.txt prints no lsb_ps}

test size-compare-no-line {a bench output without its figures line fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_empty.txt]]
} -returnCodes error -match glob -result {size: *stage_empty.txt holds no stage bench line}

test size-compare-missing-report {a missing report fails} -body {
    ::vernier::size::compare [file join $cases nosuch.txt] [list [file join $cases stage_typical.txt]]
} -returnCodes error -match glob -result {size: cannot read the sizing report *}

test size-check-limit {the check script fails past its limit and passes inside it} -body {
    set script [file join $root tool check_stage.tcl]
    set report [file join $cases report.txt]
    set bench [file join $cases stage_typical.txt]
    list [catch {exec tclsh $script $report 79 $bench}] [catch {exec tclsh $script $report 81 $bench}]
} -result {1 0}

cleanupTests
