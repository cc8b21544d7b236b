package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice regen} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

proc regen_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# FAKE FLIP-FLOPS
# Each chain input crosses at a set time and each flip-flop decides at a set
# boundary after it; past its boundary q rises after t0 + tau ln(1 ps / input time).
# A soft window reads vdd/2 around the start flip-flop's boundary, and an unsettled
# flip-flop reads vdd/2 in every delay run.
namespace eval regen_fake {
    variable vdd 1.2
    variable arrival {start 1150.0 stop 1180.0}
    variable offset {start -2.0 stop 3.0}
    variable tau {start 36.0 stop 35.0}
    variable t0 300.0
    variable soft 0.0
    variable settled 1
    variable runs 0
}

proc regen_fake::reset {args} {
    variable offset {start -2.0 stop 3.0}
    variable tau {start 36.0 stop 35.0}
    variable soft 0.0
    variable settled 1
    variable runs 0
    foreach {name value} $args {
        variable $name $value
    }
}

proc regen_fake::simulate {command runs} {
    variable vdd
    variable arrival
    variable offset
    variable tau
    variable t0
    variable soft
    variable settled
    set results {}
    foreach run $runs {
        incr ::regen_fake::runs
        set flipflop [dict get $run flipflop]
        set result [dict create vdd $vdd arrival [dict get $arrival $flipflop]]
        if {[dict get $run kind] ne "arrival"} {
            set input [expr {[dict get $run time] - [dict get $arrival $flipflop] - [dict get $offset $flipflop]}]
            if {abs($input) < $soft / 2.0} {
                dict set result q [expr {$vdd / 2.0}]
            } elseif {$input > 0} {
                dict set result q [expr {$settled || [dict get $run kind] ne "delay" ? $vdd : $vdd / 2.0}]
                dict set result tcq [expr {$t0 + [dict get $tau $flipflop] * log(1.0 / $input)}]
            } else {
                dict set result q 0.0
            }
        }
        lappend results $result
    }
    return $results
}

# TIME CONSTANT
test regen-tau-hand {tau from 300 ps at 1 ps and 380 ps at 0.1 ps: 80 / 2.3026 = 34.74 ps} -body {
    format %.2f [::vernier::regen::tau 300.0 380.0]
} -result 34.74

test regen-tau-swapped {the delay closer to the boundary given as the shorter one fails} -body {
    ::vernier::regen::tau 380.0 300.0
} -returnCodes error -result {regen: the clock-to-q delay 300.000 ps closer to the boundary is not longer than 380.000 ps}

test regen-tau-missing {a missing clock-to-q delay fails} -body {
    ::vernier::regen::tau 300.0 {}
} -returnCodes error -result {regen: '' is not a clock-to-q delay}

# LIMIT
foreach {name tau code} {inside 29.99 ok past 30.01 error} {
    test regen-limit-$name "a time constant of $tau ps against the 30 ps limit" -body {
        ::vernier::regen::judge [dict create tau_ps $tau]
    } -returnCodes $code -result [expr {$code eq "ok" ? "" : "regen: a flip-flop's time constant is 30.01 ps, over 30.0 ps"}]
}

# The larger time constant is tau_ps, whichever flip-flop has it
foreach {order start stop} {start-worse 31.0 29.0 stop-worse 29.0 31.0} {
    test regen-worst-$order "tau_ps is the larger of $start and $stop ps" -body {
        set measured [dict create]
        foreach flipflop {start stop} tau [list $start $stop] {
            dict set measured $flipflop [dict create capture 0.0 bracket 0.005 tcq_large 300.0 \
                tcq_small 370.0 tau $tau]
        }
        dict get [::vernier::regen::figures $measured] tau_ps
    } -result 31.0
}

test regen-figures-missing {a flip-flop without its time constant fails} -body {
    ::vernier::regen::figures [dict create \
        start [dict create capture 0.0 bracket 0.005 tcq_large 300.0 tcq_small 370.0 tau 30.4] \
        stop [dict create capture 0.0 bracket 0.005 tcq_large 300.0 tcq_small 370.0]]
} -returnCodes error -result {regen: no tau of the stop flip-flop}

# MEASUREMENT ON FAKE FLIP-FLOPS
test regen-measure-fake {both boundaries and time constants come back from a bisection to 5 fs} -body {
    regen_fake::reset
    set measured [::vernier::regen::measure regen_fake::simulate]
    list [regen_near [dict get $measured start capture] -2.0 0.003] \
        [regen_near [dict get $measured stop capture] 3.0 0.003] \
        [regen_near [dict get $measured start tau] 36.0 0.5] \
        [regen_near [dict get $measured stop tau] 35.0 0.5] \
        [expr {[dict get $measured start bracket] <= $::vernier::regen::resolution}]
} -result {1 1 1 1 1}

test regen-measure-unresolved {an unresolved read fails} -body {
    regen_fake::reset soft 0.2
    ::vernier::regen::measure regen_fake::simulate
} -returnCodes error -match glob -result {regen: the start flip-flop at * reads 0.600 V, unresolved}

test regen-measure-never-changes {a boundary beyond every widened probe fails} -body {
    regen_fake::reset offset {start -2.0 stop 500.0}
    ::vernier::regen::measure regen_fake::simulate
} -returnCodes error -result {regen: the stop flip-flop reads 0 at every sample time within 200.0 ps of its input's crossing}

test regen-measure-not-closed {a bracket still open after its halvings fails} -setup {
    set saved $::vernier::regen::bisections
    set ::vernier::regen::bisections 5
} -body {
    regen_fake::reset
    ::vernier::regen::measure regen_fake::simulate
} -cleanup {
    set ::vernier::regen::bisections $saved
} -returnCodes error -match glob -result {regen: the start flip-flop's bracket is still * ps wide after 5 halvings}

test regen-measure-unsettled-delay {a delay run whose q is not high at the read fails} -body {
    regen_fake::reset settled 0
    ::vernier::regen::measure regen_fake::simulate
} -returnCodes error -match glob -result {regen: the start flip-flop at * ps reads 0.600 V after its boundary, not 1}

test regen-record-against {a 1 read before an earlier 0 fails} -body {
    set search [::vernier::regen::search start 1000.0]
    set search [::vernier::regen::record $search 1010.0 0.0 1.2]
    ::vernier::regen::record $search 1005.0 1.2 1.2
} -returnCodes error -result {regen: the start flip-flop at 1005.0000 ps reads 1, but 0 at 1010.0000 ps after it}

# DECK
test regen-deck-delay {a delay run reads q 2 ns after its sample edge and measures its rise from that edge} -setup {
    set ::vernier::regen::spice [dict create header /h.spice netlists {/a.spice} trims 6 folders {} rounds 0 runs 0]
} -body {
    lassign [::vernier::regen::Deck [dict create kind delay flipflop stop time 1200.0]] text names
    list $names [regexp -line {^meas tran level find v\(cal_stop_q\) at=3200\.000000p$} $text] \
        [regexp -line {^meas tran rising when output=0.5 rise=1 from=1200\.000000p$} $text] \
        [regexp -line {^vstart start 0 0$} $text] \
        [regexp -line {^xstage s_out f_out vdd vdd vdd vdd vdd vdd s1 f1 q0 vdd 0 vernier_stage$} $text]
} -result {{r_vdd r_arrival r_q r_tcq} 1 1 1 1}

test regen-log-missing-measure {a run whose log lacks its clock-to-q delay fails} -body {
    ::vernier::spice::figures [file join $root tests cases regen log_missing.txt] run7.sp {r_vdd r_arrival r_q r_tcq}
} -returnCodes error -match glob -result {spice: run7.sp: Error: measure  rising  when(WHEN) : out of interval, see *log_missing.txt}

cleanupTests
