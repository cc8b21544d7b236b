package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model size size_rdc} {
    source [file join $root tool lib $library.tcl]
}
set cases [file join $root tests cases front]

# Figures of one corner that meet every bound of the RDC and the start unit.
proc front_figures {args} {
    set figures [dict create zero 300.0 bits {} range 250.0 unit 0.6 step 0.7 carry 0.3 t0 40.0 need 225.0 \
        offset_rise -8.0 offset_fall -1.0 sigma 5.0 d0_rise 60.0 d0_fall 40.0 \
        capture_rise 10.0 capture_fall 10.0 energy 0.1]
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc front_verdicts {corners} {
    return [lmap row [::vernier::size::front_check $corners] {lindex $row 3}]
}

# BOUNDS
# Each bound once just inside and once just past its limit, on the second corner.
# Rows: step, carry overlap, range, T0, D0 on rising edges over the offset and over
# the capture, the same on falling edges, energy. With sigma 5 and offsets -8 and
# -1, T0 needs 20 ps and D0 28 and 21 ps; captures of 10 ps need only 18 and 11.
foreach {name figure inside outside index} {
    step         step      0.99   1.01   0
    carry        carry     0.1201 0.1199 1
    range        range     225.01 224.99 2
    t0           t0        20.01  19.99  3
    d0-rise      d0_rise   28.01  27.99  4
    d0-fall      d0_fall   21.01  20.99  6
    energy       energy    0.699  0.701  8
} {
    test front-bound-$name-inside "$figure just inside its bound passes" -body {
        lindex [front_verdicts [dict create one [front_figures] two [front_figures $figure $inside]]] $index
    } -result ok
    test front-bound-$name-outside "$figure just past its bound fails" -body {
        lindex [front_verdicts [dict create one [front_figures] two [front_figures $figure $outside]]] $index
    } -result missed
}

test front-d0-positive-offset {an offset of either sign counts by its size} -body {
    lindex [front_verdicts [dict create one [front_figures offset_rise 8.0 d0_rise 27.99]]] 4
} -result missed

# A capture of 40 ps on either edge less offsets of -8 and -1 needs D0 of 48 and 41 ps
foreach {edge offset need index} {rise -8.0 48.0 5 fall -1.0 41.0 7} {
    foreach {side delta verdict} {inside 0.01 ok outside -0.01 missed} {
        test front-bound-capture-$edge-$side "D0 on $edge edges just $side the capture less the offset" -body {
            lindex [front_verdicts [dict create one [front_figures] \
                two [front_figures capture_$edge 40.0 d0_$edge [expr {$need + $delta}]]]] $index
        } -result $verdict
    }
}

# CARRY OVERLAP
# Bits 1, 2, 4 under coarse bits 6 and 12: (7 - 6) / 6 and (13 - 12) / 12
test front-carry-least-last {the least overlap is found at the last coarse bit} -body {
    format %.4f [::vernier::size::carry_overlap {1.0 2.0 4.0 6.0 12.0} 3]
} -result 0.0833
test front-carry-least-first {and at the first, where it is the least} -body {
    format %.4f [::vernier::size::carry_overlap {1.0 2.0 4.0 6.8 10.0} 3]
} -result 0.0294
test front-carry-no-delay {a coarse bit without delay fails} -body {
    ::vernier::size::carry_overlap {1.0 2.0 4.0 0.0 10.0} 3
} -returnCodes error -result {size: RDC bit 3 has no delay (0.0 ps)}

# Each row names the corner of least margin, whichever order the corners come in.
foreach order {{one two} {two one}} {
    test front-worst-order-[join $order -] "the worst corner is named in the order $order" -body {
        set corners [dict create]
        foreach name $order {
            dict set corners $name [front_figures step [expr {$name eq "two" ? 0.9 : 0.8}] \
                range [expr {$name eq "two" ? 230.0 : 240.0}]]
        }
        set rows [::vernier::size::front_check $corners]
        list [string match "*at two *" [lindex $rows 0 0]] [string match "*at two *" [lindex $rows 2 0]]
    } -result {1 1}
}

test front-bound-garbled {a figure that is not a number fails} -body {
    ::vernier::size::front_check [dict create one [front_figures step 0.7x]]
} -returnCodes error -match glob -result {*no numeric value*}

# GAPS
test front-gap-binary {binary bits leave gaps of the least bit} -body {
    ::vernier::size::largest_gap {1.0 2.0 4.0}
} -result 1.0
test front-gap-too-large {a bit larger than the ones below it plus one leaves its excess} -body {
    ::vernier::size::largest_gap {1.0 2.0 5.0}
} -result 2.0
test front-gap-order {the bits may come in any order} -body {
    ::vernier::size::largest_gap {5.0 1.0 2.0}
} -result 2.0
test front-gap-below-binary {a bit below binary leaves no gap over the least bit} -body {
    ::vernier::size::largest_gap {1.0 2.0 3.5}
} -result 1.0

# WIRING
test front-caps-read {pieces count on their net and a capacitor between two nets half on each} -body {
    set caps [::vernier::size::net_caps [file join $cases caps_good.spice] {in c1 out}]
    lmap net {in c1 out} {format %.2f [dict get $caps $net]}
} -result {0.50 3.40 0.65}
test front-caps-missing-net {a net without capacitance fails} -body {
    ::vernier::size::net_caps [file join $cases caps_no_out.spice] {in c1 out}
} -returnCodes error -match glob -result {*no capacitance on out*}
test front-caps-garbled {a capacitor line without a value fails} -body {
    ::vernier::size::net_caps [file join $cases caps_garbled.spice] {in c1 out}
} -returnCodes error -match glob -result {*cannot read*}
test front-caps-no-file {a missing netlist fails} -body {
    ::vernier::size::net_caps [file join $cases nothing.spice] {in}
} -returnCodes error -match glob -result {*cannot read the extracted netlist*}

# SIZING
# The committed stage with the committed models: every bound met, and the RDC's
# single-bit delays at slow add up to its range within 2%.
test front-size-committed {the sizing meets every bound of the RDC and start unit} -body {
    set models [dict create]
    foreach name {typical slow fast slow_cold fast_hot} {
        dict set models $name [::vernier::model::read [file join $root model extracted $name.tcl]]
    }
    set stage [::vernier::params::read [file join $root design tdc.params]]
    set lsbs [dict create typical 32.7 slow 47.6 fast 23.8 slow_cold 42.5 fast_hot 34.1]
    lassign [::vernier::size::front $models {} $stage $lsbs] params
    set corners [dict create]
    dict for {name model} $models {
        dict set corners $name [::vernier::size::front_figures $model $params {} [dict get $lsbs $name]]
    }
    set slow [dict get $corners slow]
    set sum [::tcl::mathop::+ {*}[dict get $slow bits]]
    list [::vernier::size::missed [::vernier::size::front_check $corners]] \
        [expr {abs($sum / [dict get $slow range] - 1.0) < 0.02}]
} -result {{} 1}

# CHECK AGAINST THE REFERENCE BENCH
test front-compare-worked {step and range errors against a bench line, worked out below} -body {
    # step 0.6 against 0.5: +20%; range 330 against 300: +10%
    set rows [::vernier::size::compare_rdc [file join $cases report.txt] [list [file join $cases reference_typical.txt]]]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.1f [lindex $row 4]]}
} -result {{typical step 20.0} {typical range 10.0}}
test front-compare-unknown-corner {a bench corner the report lacks fails} -body {
    ::vernier::size::compare_rdc [file join $cases report.txt] [list [file join $cases reference_fast.txt]]
} -returnCodes error -result {size: the sizing report has no rdc figures for fast}
test front-compare-no-range {a bench line without range_ps fails} -body {
    ::vernier::size::compare_rdc [file join $cases report.txt] [list [file join $cases reference_no_range.txt]]
} -returnCodes error -match glob -result {size: *reference_no_range.txt prints no range_ps}
test front-compare-no-line {a bench output without its figures line fails} -body {
    ::vernier::size::compare_rdc [file join $cases report.txt] [list [file join $cases reference_empty.txt]]
} -returnCodes error -match glob -result {size: *reference_empty.txt holds no reference bench line}
test front-check-limit {the check script fails past its limit and passes inside it} -body {
    set script [file join $root tool check_reference.tcl]
    set report [file join $cases report.txt]
    set bench [file join $cases reference_typical.txt]
    list [catch {exec tclsh $script $report 19 $bench}] [catch {exec tclsh $script $report 21 $bench}]
} -result {1 0}

test front-energy-worked {the start unit's energy against the hold bench, worked out below} -body {
    # 0.13 against 0.2: -35%; 0.10 against 0.08: +25%
    set rows [::vernier::size::compare_energy [file join $cases report.txt] \
        [list [file join $cases hold_typical.txt] [file join $cases hold_slow.txt]]]
    lmap row $rows {list [lindex $row 0] [format %.1f [lindex $row 4]]}
} -result {{typical -35.0} {slow 25.0}}
test front-energy-no-figure {a hold line without unit_energy_pj fails} -body {
    ::vernier::size::compare_energy [file join $cases report.txt] [list [file join $cases hold_no_energy.txt]]
} -returnCodes error -match glob -result {size: *hold_no_energy.txt prints no unit_energy_pj}
test front-energy-limit {the energy check fails past its limit and passes inside it} -body {
    set script [file join $root tool check_reference.tcl]
    set report [file join $cases report.txt]
    set bench [file join $cases hold_typical.txt]
    list [catch {exec tclsh $script --energy $report 34 $bench}] [catch {exec tclsh $script --energy $report 36 $bench}]
} -result {1 0}
