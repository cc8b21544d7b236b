package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tool lib spice.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# Runs a deck of tests/cases/hold on the schematic netlists at tt and returns each
# named figure as 0 (under 20% of vdd), 1 (over 80%) or x.
proc hold_levels {deck names} {
    set cases [file join $::root tests cases hold]
    set netlists [file join $::root build xschem]
    set folder [::vernier::spice::folder \
        [file join $::root build tests hold_[file rootname $deck]] \
        [file join $cases $deck] [file join $cases converter.spice] \
        {*}[lmap cell {start_unit rdc vernier_stage} {file join $netlists $cell.spice}]]
    set figures [::vernier::spice::run $folder $deck $names]
    lmap name $names {
        set volts [dict get $figures $name]
        expr {$volts < 0.24 ? 0 : $volts > 0.96 ? 1 : "x"}
    }
}

# Names of q0 to q2 at one read, as the decks print them
proc hold_reads {read} {
    lmap k {0 1 2} {string cat q$k _ $read}
}

# The netlists must be built first (make), or these tests fail. Each deck sets its
# input time for q = 1 1 0, so that a flip in either direction shows.

# BOTH ORDERS
foreach {order other} {stop start start stop} {
    test hold-$order-falls-first "q is kept when $order falls 0.9 ns before $other, and cleared after" -body {
        set reads {decided between held cleared}
        set names [concat {s3_decided f3_decided} {*}[lmap read $reads {hold_reads $read}]]
        set levels [hold_levels ${order}_first.sp $names]
        list [lrange $levels 0 1] {*}[lmap i {0 1 2 3} {lrange $levels [expr {2 + 3*$i}] [expr {4 + 3*$i}]}]
    } -result {{1 1} {1 1 0} {1 1 0} {1 1 0} {0 0 0}}
}

# MODE CHANGE
test hold-mode-change {after RDC calibration mode and a clear, a conversion gives the q of one from power-up} -body {
    set names [concat {s0_latched f0_latched s0_freed f0_freed} [hold_reads fresh] [hold_reads changed]]
    set levels [hold_levels mode_change.sp $names]
    list [lrange $levels 0 1] [lrange $levels 2 3] [lrange $levels 4 6] [lrange $levels 7 9]
} -result {{1 1} {0 0} {1 1 0} {1 1 0}}

# BENCH ON IDEAL CELLS
# benches/hold.sp at tt on tests/cases/hold/ideal_cells.spice, whose exact delays and
# RC latches give every figure in closed form (ideal_figures). Times in ps, caps in fF.
set ideal_defaults {slow_delay 60 fast_delay 30 charge_tau 100 clear_tau_s 100 clear_tau_f 145
    cap_s 100 cap_f 200 resolve_tau 5 hold_inputs 1 hold_decision 1 q_level 1}
set bench_names {unit_energy_pj q_valid_ps clear_idle_ps clear_min_ps hold_input_ps
    stop_first_kept stop_first_cleared start_first_kept start_first_cleared}

proc ideal_cells {} {
    set channel [open [file join $::root tests cases hold ideal_cells.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the bench with the given cells text and parameter changes. Returns its figures,
# or fails with the first error line of the run, the bench's own or ngspice's.
proc ideal_bench {name changes {cells {}}} {
    if {$cells eq ""} {
        set cells [ideal_cells]
    }
    set folder [::vernier::spice::folder [file join $::root build tests hold_bench_$name]]
    set channel [open [file join $::root benches hold.sp]]
    set lines [split [read $channel] \n]
    close $channel

    set params [dict merge $::ideal_defaults $changes]
    set values [lmap {key value} $params {
        if {[string match cap_* $key]} {
            set value ${value}f
        } elseif {![string match {hold_*} $key] && $key ne "q_level"} {
            set value ${value}p
        }
        string cat $key = $value
    }]
    set deck [open [file join $folder hold.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".param vdd=1.2 [join $values]"
    puts $deck ".include cells.spice"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck
    set output [open [file join $folder cells.spice] w]
    puts -nonewline $output $cells
    close $output

    if {[catch {::vernier::spice::run $folder hold.sp $::bench_names} figures]} {
        set log [open [file join $folder hold.out]]
        set text [read $log]
        close $log
        if {[regexp -line -nocase {^error: .*$} $text reason]} {
            error $reason
        }
        error $figures
    }
    return $figures
}

# The figures that the ideal cells give, from their parameters. A chain input reaches
# half swing charge_tau ln 2 after its pin, and stage k's outputs see start lead by
# 80 - (k + 1) (ts - tf). q charges to 80% in resolve_tau ln(level / (level - 0.8)).
proc ideal_figures {changes} {
    set p [dict merge $::ideal_defaults $changes]
    dict with p {}
    set ts $slow_delay
    set tf $fast_delay
    set arrival [expr {$charge_tau*log(2)}]
    set valid {}
    set idle [list [expr {$clear_tau_s*log(5) + 3*$ts}] [expr {$clear_tau_f*log(5) + 3*$tf}]]
    foreach k {0 1 2} {
        set lead [expr {80 - ($k + 1)*($ts - $tf)}]
        if {$lead <= 0} {
            continue
        }
        if {$hold_decision} {
            lappend valid [expr {$arrival + ($k + 1)*$ts - 80 + $resolve_tau*log($q_level/($q_level - 0.8))}]
            lappend idle [expr {$clear_tau_s*log(2) + ($k + 1)*$ts + $resolve_tau*log($q_level/0.2)}]
        } else {
            # held only while start alone is high, so q falls back once stop arrives
            set peak [expr {$q_level*(1 - exp(-$lead/$resolve_tau))}]
            lappend valid [expr {$arrival + ($k + 1)*$tf + $resolve_tau*log($peak/0.2)}]
        }
    }
    dict create \
        unit_energy_pj [expr {($cap_s + $cap_f)*1.44e-3}] \
        q_valid_ps [tcl::mathfunc::max {*}$valid] \
        clear_idle_ps [tcl::mathfunc::max {*}$idle] \
        clear_min_ps [expr {int(max($clear_tau_s, $clear_tau_f)*log(2)) + 1}] \
        hold_input_ps [expr {2.5*($ts - $tf)}]
}

# Each named figure against the closed form: 1 within the tolerance, else the two values.
# The bench's 5 ps step places the ideal latch's switching within about 2 ps, so the
# clear is allowed 2.5 ps, other times 1.5 ps and the energy 0.5%.
proc ideal_compare {figures changes names} {
    set expected [ideal_figures $changes]
    lmap name $names {
        set value [dict get $figures $name]
        set want [dict get $expected $name]
        if {$name eq "unit_energy_pj"} {
            set close [expr {abs($value/$want - 1) < 0.005}]
        } elseif {$name eq "clear_min_ps"} {
            set close [expr {abs($value - $want) < 2.5}]
        } else {
            set close [expr {abs($value - $want) < 1.5}]
        }
        expr {$close ? 1 : [list $value $want]}
    }
}

proc ideal_check {name changes names} {
    ideal_compare [ideal_bench $name $changes] $changes $names
}

test hold-bench-ideal-middle {q = 1 1 0: q1 valid last, s3 idle last, the stop chain sets the clear} -body {
    set figures [ideal_bench middle {}]
    concat [ideal_compare $figures {} {unit_energy_pj q_valid_ps clear_idle_ps clear_min_ps hold_input_ps}] \
        [lmap name {stop_first_kept stop_first_cleared start_first_kept start_first_cleared} {
            dict get $figures $name
        }]
} -result {1 1 1 1 1 1 1 1 1}

test hold-bench-ideal-last {q = 1 1 1: q2 valid last, the start chain sets the clear} -body {
    ideal_check last {slow_delay 45 clear_tau_s 145 clear_tau_f 100} {q_valid_ps clear_idle_ps clear_min_ps}
} -result {1 1 1}

test hold-bench-ideal-first {q = 1 0 0: q0 valid last, f3 idle last} -body {
    ideal_check first {slow_delay 80 clear_tau_f 201.3} {q_valid_ps clear_idle_ps clear_min_ps}
} -result {1 1 1}

test hold-bench-ideal-glitch {a q that decides low is valid once it falls back under 20%} -body {
    ideal_check glitch {hold_decision 0} {q_valid_ps}
} -result 1

test hold-bench-ideal-no-hold {inputs that fall through the start unit flip q in both orders} -body {
    set figures [ideal_bench no_hold {hold_inputs 0 clear_tau_s 300 clear_tau_f 300}]
    lmap name {stop_first_kept stop_first_cleared start_first_kept start_first_cleared} {
        dict get $figures $name
    }
} -result {0 1 0 1}

# LIMITS
# Each pair stands clear of the bench's limit by more than the ideal cells' error.
test hold-bench-ideal-clear-inside {a chain that needs 250 ps of clear is measured} -body {
    ideal_check clear_inside {clear_tau_f 360.67} {clear_min_ps}
} -result 1

test hold-bench-ideal-clear-past {a chain that needs 262 ps of clear fails the bench} -body {
    ideal_bench clear_past {clear_tau_f 378}
} -returnCodes error -result {error: a clear pulse of 256 ps leaves the converter uncleared}

test hold-bench-ideal-resolved-inside {q settling at 81% of vdd is resolved} -body {
    ideal_check resolved_inside {q_level 0.81} {q_valid_ps}
} -result 1

test hold-bench-ideal-resolved-past {q settling at 79% of vdd fails the bench} -body {
    ideal_bench resolved_past {q_level 0.79}
} -returnCodes error -result {error: q0 is unresolved at the read}

# f3, the later, passes 80% at 380 ps + charge_tau ln 5 + 3 tf, against the read at 1750 ps
test hold-bench-ideal-read-inside {a stop edge past 80% at the third stage 9 ps before the read} -body {
    ideal_check read_inside {slow_delay 420 fast_delay 400} {q_valid_ps}
} -result 1

test hold-bench-ideal-read-past {a stop edge past 80% at the third stage 9 ps after the read fails the bench} -body {
    ideal_bench read_past {slow_delay 426 fast_delay 406}
} -returnCodes error -result {error: an edge has not reached the third stage by the read}

# MISSING CELL
test hold-bench-ideal-no-reference {the bench fails without the reference chain's cell} -body {
    regsub {\.subckt rdc .*?\.ends\n} [ideal_cells] {} cells
    ideal_bench no_reference {} $cells
} -returnCodes error -match glob -result {Error: unknown subckt: xreference *}
