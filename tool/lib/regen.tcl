# the cell check, the read's decision and its delay
source [file join [file dirname [file normalize [info script]]] reference.tcl]

namespace eval ::vernier::regen {
    # TIMING (ps)
    variable clear 300.0        ;# clear releases the hold latches here
    variable reset 400.0        ;# a first sample edge, with both chain inputs low
    variable edge 1000.0        ;# 50% point of the start or stop pin's edge
    variable ramp 20.0          ;# full swing of every pin edge
    variable step 5.0           ;# largest time step
    variable spread 25.0        ;# first probes either side of the chain input's crossing
    variable resolution 0.005   ;# closed bracket of a boundary
    variable widenings 3        ;# doublings of the first bracket before a search fails
    variable bisections 20      ;# halvings of the bracket before a search fails

    # Input times after the boundary, a decade apart, on the side where q rises
    variable large 1.0
    variable small 0.1

    variable limit 30.0         ;# largest time constant
    variable flipflops {start stop}
    variable spice [dict create]
}

# SEARCH
# The boundary of one flip-flop: the latest sample time read 0 (before) and the
# earliest read 1 (after). An unresolved read, a read against an earlier one, a
# first bracket that never changes and a bracket still open after its halvings fail.
proc ::vernier::regen::search {flipflop arrival} {
    variable spread
    return [dict create flipflop $flipflop arrival $arrival before {} after {} \
        reach $spread widened 0 halved 0]
}

# Sample times to simulate next, and the search as it stands; none once closed.
proc ::vernier::regen::next {search} {
    variable resolution
    variable widenings
    variable bisections
    set before [dict get $search before]
    set after [dict get $search after]
    set arrival [dict get $search arrival]
    set reach [dict get $search reach]
    if {$before eq "" && $after eq ""} {
        return [list [list [expr {$arrival - $reach}] [expr {$arrival + $reach}]] $search]
    }
    if {$before eq "" || $after eq ""} {
        if {[dict get $search widened] >= $widenings} {
            error [format "regen: the %s flip-flop reads %d at every sample time within %.1f ps of its input's crossing" \
                [dict get $search flipflop] [expr {$before eq ""}] $reach]
        }
        dict incr search widened
        dict set search reach [expr {2.0 * $reach}]
        set time [expr {$before eq "" ? $arrival - 2.0 * $reach : $arrival + 2.0 * $reach}]
        return [list [list $time] $search]
    }
    if {$after - $before <= $resolution + 1e-9} {
        return [list {} $search]
    }
    if {[dict get $search halved] >= $bisections} {
        error [format "regen: the %s flip-flop's bracket is still %.4f ps wide after %d halvings" \
            [dict get $search flipflop] [expr {$after - $before}] $bisections]
    }
    dict incr search halved
    return [list [list [expr {($before + $after) / 2.0}]] $search]
}

proc ::vernier::regen::record {search time value vdd} {
    set decision [::vernier::reference::decision $value $vdd]
    set where [format "the %s flip-flop at %.4f ps" [dict get $search flipflop] $time]
    if {$decision eq "unresolved"} {
        error [format "regen: %s reads %.3f V, unresolved" $where $value]
    }
    set before [dict get $search before]
    set after [dict get $search after]
    if {$decision == 0} {
        if {$after ne "" && $time >= $after} {
            error [format "regen: %s reads 0, but 1 at %.4f ps before it" $where $after]
        }
        if {$before eq "" || $time > $before} {
            dict set search before $time
        }
    } else {
        if {$before ne "" && $time <= $before} {
            error [format "regen: %s reads 1, but 0 at %.4f ps after it" $where $before]
        }
        if {$after eq "" || $time < $after} {
            dict set search after $time
        }
    }
    return $search
}

proc ::vernier::regen::boundary {search} {
    return [expr {([dict get $search before] + [dict get $search after]) / 2.0}]
}

# TIME CONSTANT
# (tcq small - tcq large) / ln 10, from the clock-to-q delays a decade apart in
# input time. A delay that does not grow closer to the boundary fails, because a
# swapped edge or a probe on the wrong side gives one.
proc ::vernier::regen::tau {large small} {
    foreach value [list $large $small] {
        if {![string is double -strict $value] || $value <= 0} {
            error "regen: '$value' is not a clock-to-q delay"
        }
    }
    if {$small <= $large} {
        error [format "regen: the clock-to-q delay %.3f ps closer to the boundary is not longer than %.3f ps" \
            $small $large]
    }
    return [expr {($small - $large) / log(10.0)}]
}

# MEASUREMENT
# simulator is a command prefix: "runs LIST" simulates runs (dicts of kind, flipflop
# and time) and returns a result dict for each: vdd, arrival (the chain input's
# crossing, ps), q (the flip-flop's output at the read, V) and, for a delay run,
# tcq (ps from the sample edge to q's rising crossing). Returns {flipflop figures}.
proc ::vernier::regen::measure {simulator} {
    variable flipflops
    variable large
    variable small
    set runs [lmap flipflop $flipflops {dict create kind arrival flipflop $flipflop time {}}]
    set searches {}
    foreach run $runs result [{*}$simulator runs $runs] {
        lappend searches [search [dict get $run flipflop] [dict get $result arrival]]
    }

    while {[llength [set plan [Plan searches]]] > 0} {
        set results [{*}$simulator runs [lmap item $plan {lindex $item 1}]]
        foreach item $plan result $results {
            lassign $item owner run
            lset searches $owner [record [lindex $searches $owner] [dict get $run time] \
                [dict get $result q] [dict get $result vdd]]
        }
    }

    set runs {}
    foreach search $searches {
        foreach offset [list $large $small] {
            lappend runs [dict create kind delay flipflop [dict get $search flipflop] \
                time [expr {[boundary $search] + $offset}]]
        }
    }
    set delays [dict create]
    foreach run $runs result [{*}$simulator runs $runs] {
        set where [format "the %s flip-flop at %.4f ps" [dict get $run flipflop] [dict get $run time]]
        if {[::vernier::reference::decision [dict get $result q] [dict get $result vdd]] ne "1"} {
            error [format "regen: %s reads %.3f V after its boundary, not 1" $where [dict get $result q]]
        }
        dict lappend delays [dict get $run flipflop] [dict get $result tcq]
    }
    set figures {}
    foreach search $searches {
        set flipflop [dict get $search flipflop]
        lassign [dict get $delays $flipflop] tcqLarge tcqSmall
        lappend figures $flipflop [dict create \
            capture [expr {[boundary $search] - [dict get $search arrival]}] \
            bracket [expr {[dict get $search after] - [dict get $search before]}] \
            tcq_large $tcqLarge tcq_small $tcqSmall tau [tau $tcqLarge $tcqSmall]]
    }
    return $figures
}

# The next probes of every open search as {search index, run}, the searches in the
# caller's variable moved on.
proc ::vernier::regen::Plan {variable} {
    upvar 1 $variable searches
    set plan {}
    for {set owner 0} {$owner < [llength $searches]} {incr owner} {
        lassign [next [lindex $searches $owner]] times search
        lset searches $owner $search
        foreach time $times {
            lappend plan [list $owner [dict create kind sample flipflop [dict get $search flipflop] time $time]]
        }
    }
    return $plan
}

# {name value} pairs in print order, the larger time constant last as tau_ps.
proc ::vernier::regen::figures {measured} {
    variable flipflops
    set figures {}
    set worst ""
    foreach flipflop $flipflops {
        if {![dict exists $measured $flipflop]} {
            error "regen: no figures of the $flipflop flip-flop"
        }
        foreach name {capture bracket tcq_large tcq_small tau} {
            if {![dict exists $measured $flipflop $name]} {
                error "regen: no $name of the $flipflop flip-flop"
            }
            lappend figures ${flipflop}_${name}_ps [dict get $measured $flipflop $name]
        }
        set tau [dict get $measured $flipflop tau]
        if {$worst eq "" || $tau > $worst} {
            set worst $tau
        }
    }
    lappend figures tau_ps $worst
    return $figures
}

proc ::vernier::regen::judge {figures} {
    if {[dict get $figures tau_ps] > $::vernier::regen::limit} {
        error [format "regen: a flip-flop's time constant is %.2f ps, over %.1f ps" \
            [dict get $figures tau_ps] $::vernier::regen::limit]
    }
}

# NGSPICE
# One deck for each run: the start unit in normal mode (cal and rdc_cal low, code 0)
# with the RDC and one stage on the chain inputs. clear releases the hold latches,
# a first sample edge sets q low, and the start or stop pin then rises.
proc ::vernier::regen::open_spice {header netlists folder workers} {
    variable spice
    if {![file readable $header]} {
        error "regen: cannot read the header $header"
    }
    set trims [::vernier::reference::check_cells $netlists]
    set folders {}
    for {set worker 0} {$worker < $workers} {incr worker} {
        lappend folders [::vernier::spice::folder [file join $folder worker$worker]]
    }
    set spice [dict create header [file normalize $header] netlists [lmap path $netlists {file normalize $path}] \
        trims $trims folders $folders rounds 0 runs 0]
    return ::vernier::regen::simulate
}

proc ::vernier::regen::simulate {command args} {
    if {$command ne "runs"} {
        error "regen: no simulator command $command"
    }
    return [Runs {*}$args]
}

proc ::vernier::regen::Pwl {points} {
    set text "pwl("
    foreach {time level} $points {
        append text [format " %.6fp %s" $time $level]
    }
    return "$text )"
}

proc ::vernier::regen::Deck {run} {
    variable spice
    variable clear
    variable reset
    variable edge
    variable ramp
    variable step
    set half [expr {$ramp / 2.0}]
    set read [expr {[dict get $run time] eq "" ? 0.0 : [dict get $run time] + $::vernier::reference::read}]
    set until [expr {max($edge + 1000.0, $read) + $step}]
    set lines [list "* Regeneration bench: [dict get $run kind] run of the [dict get $run flipflop] flip-flop" \
        ".include [dict get $spice header]"]
    foreach path [dict get $spice netlists] {
        lappend lines ".include $path"
    }
    lappend lines "vsupply vdd 0 {vdd}" "vcal cal 0 0" "vrdccal rdc_cal 0 0" "vedge cal_edge 0 0" \
        "vclear clear 0 [Pwl [list 0 {{vdd}} [expr {$clear - $half}] {{vdd}} [expr {$clear + $half}] 0]]"
    foreach flipflop {start stop} {
        if {$flipflop eq [dict get $run flipflop]} {
            lappend lines "v$flipflop $flipflop 0 [Pwl [list 0 0 [expr {$edge - $half}] 0 [expr {$edge + $half}] {{vdd}}]]"
        } else {
            lappend lines "v$flipflop $flipflop 0 0"
        }
    }
    set clock [list 0 0 [expr {$reset - $half}] 0 [expr {$reset + $half}] {{vdd}} \
        [expr {$reset + 300.0 - $half}] {{vdd}} [expr {$reset + 300.0 + $half}] 0]
    if {[dict get $run time] ne ""} {
        set time [dict get $run time]
        lappend clock [expr {$time - $half}] 0 [expr {$time + $half}] {{vdd}}
    }
    lappend lines "vsample sample_clk 0 [Pwl $clock]"
    set code {}
    for {set bit 0} {$bit < $::vernier::reference::bits} {incr bit} {
        lappend lines "vrdcb$bit rdcb$bit 0 {vdd}"
        lappend code rdcb$bit
    }
    lappend lines "xunit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out" \
        "+ cal_start_q cal_stop_q vdd 0 start_unit" "xrdc rdc_in [join $code] rdc_out vdd 0 rdc" \
        "xstage s_out f_out [lrepeat [dict get $spice trims] vdd] s1 f1 q0 vdd 0 vernier_stage"

    set input [dict get {start s_out stop f_out} [dict get $run flipflop]]
    set output [dict get {start cal_start_q stop cal_stop_q} [dict get $run flipflop]]
    lappend lines ".control" "set num_threads=1" "option klu" \
        [format "tran %.1fp %.1fp 0 %.1fp" $step $until $step] \
        "let r_vdd = v(vdd)\[0\]" "let input = v($input) / r_vdd" \
        "meas tran crossing when input=0.5 rise=1" "let r_arrival = crossing * 1e12"
    set names {r_vdd r_arrival}
    if {[dict get $run time] ne ""} {
        lappend lines [format "meas tran level find v(%s) at=%.6fp" $output $read] "let r_q = level"
        lappend names r_q
    }
    if {[dict get $run kind] eq "delay"} {
        lappend lines "let output = v($output) / r_vdd" \
            [format "meas tran rising when output=0.5 rise=1 from=%.6fp" $time] \
            [format "let r_tcq = rising * 1e12 - %.6f" $time]
        lappend names r_tcq
    }
    lappend lines "print [join $names]" ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

# Runs dealt round the workers, one deck each, at most one per worker at a time.
proc ::vernier::regen::Runs {runs} {
    variable spice
    set workers [llength [dict get $spice folders]]
    set jobs {}
    set index 0
    foreach run $runs {
        lassign [Deck $run] text names
        set folder [lindex [dict get $spice folders] [expr {$index % $workers}]]
        set deck run[dict get $spice runs].sp
        set channel [open [file join $folder $deck] w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [dict create folder $folder deck $deck names $names]
        dict incr spice runs
        incr index
    }
    dict incr spice rounds
    set results {}
    foreach figures [::vernier::spice::batch $jobs $workers] {
        set result [dict create vdd [dict get $figures r_vdd] arrival [dict get $figures r_arrival]]
        foreach {key name} {q r_q tcq r_tcq} {
            if {[dict exists $figures $name]} {
                dict set result $key [dict get $figures $name]
            }
        }
        lappend results $result
    }
    return $results
}

proc ::vernier::regen::cost {} {
    variable spice
    return [list [dict get $spice rounds] [dict get $spice runs]]
}
