# The trim bench's CPU count and the reference bench's simulator
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval ::vernier::mode {
    variable bits 10
    variable targets 16
    variable lsb 10.0           ;# target spacing, the middle of the specification's LSB range
    variable span 150.0         ;# window end less its start, 15 LSB
    variable margin 1.1         ;# codes judged and stop edges swept up to this times the window end
    variable sweep 10.0         ;# largest step of the stop pin in normal mode
    variable bound 1.0          ;# each figure's bound
    variable figures {mode_diff_ps start_move_ps normal_move_ps}

    # TIMING (ps)
    variable pin 100.0          ;# start pin's 50% point in normal mode, after clear has fallen
    variable until 5000.0       ;# end of a run that never settles, so a crossing must come before it
}

# RUNS
proc ::vernier::mode::Run {mode code} {
    variable until
    return [dict create kind arrival label $code code $code edge rise mode $mode until $until]
}

proc ::vernier::mode::Normal {input} {
    variable pin
    variable until
    return [dict create kind arrival label [format "input %.3f ps" $input] code 0 edge rise mode normal \
        start_pin $pin stop_pin [expr {$pin + $input}] until $until]
}

# The arrivals of both chain inputs for each run, as {start time stop time}. A
# crossing before the edge that launched it or after the run's end fails, as does
# a run without both.
proc ::vernier::mode::Simulate {simulator runs} {
    set results [{*}$simulator runs $runs]
    if {[llength $results] != [llength $runs]} {
        error "mode: [llength $runs] runs gave [llength $results] results"
    }
    set arrivals {}
    foreach run $runs result $results {
        set where "[dict get $run mode] mode at [dict get $run label]"
        foreach name {start stop end} {
            if {![dict exists $result $name] || ![::vernier::reference::Finite [dict get $result $name]]} {
                error "mode: no $name from the run in $where"
            }
        }
        if {[dict get $run mode] eq "normal"} {
            set launch [dict create start [dict get $run start_pin] stop [dict get $run stop_pin]]
        } else {
            set launch [dict create start $::vernier::reference::edge stop $::vernier::reference::edge]
        }
        foreach input {start stop} {
            set time [dict get $result $input]
            if {$time <= [dict get $launch $input] || $time > [dict get $result end]} {
                error [format "mode: the %s input crosses at %.3f ps in %s, outside the run from %.3f to %.3f ps" \
                    $input $time $where [dict get $launch $input] [dict get $result end]]
            }
        }
        lappend arrivals [dict create start [dict get $result start] stop [dict get $result stop]]
    }
    return $arrivals
}

# TARGETS
# The code whose sum of single-bit delays is nearest each target, the lower code
# where two are equally near.
proc ::vernier::mode::place {delays targets} {
    set sums {0.0}
    foreach delay $delays {
        set sums [concat $sums [lmap sum $sums {expr {$sum + $delay}}]]
    }
    set codes {}
    foreach target $targets {
        set best 0
        set code 0
        foreach sum $sums {
            if {abs($sum - $target) < abs([lindex $sums $best] - $target)} {
                set best $code
            }
            incr code
        }
        lappend codes $best
    }
    return $codes
}

# R(code) - R(0) in one calibration mode, f_out's arrival less s_out's.
proc ::vernier::mode::Delay {arrivals mode code} {
    foreach key [list $code 0] {
        if {![dict exists $arrivals $mode $key start] || ![dict exists $arrivals $mode $key stop]} {
            error "mode: no [string toupper $mode]-mode arrival at code $key"
        }
    }
    set zero [dict get $arrivals $mode 0]
    set arrival [dict get $arrivals $mode $code]
    return [expr {[dict get $arrival stop] - [dict get $arrival start] - [dict get $zero stop] + [dict get $zero start]}]
}

# WINDOW
# The branches' offset o from VC mode at code 0, the window end o + 150 ps, the
# limit of the judged codes and of the normal-mode sweep, and the 16 targets.
proc ::vernier::mode::window {arrivals} {
    variable span
    variable margin
    variable targets
    variable lsb
    if {![dict exists $arrivals vc 0 start] || ![dict exists $arrivals vc 0 stop]} {
        error "mode: no VC-mode arrival at code 0"
    }
    set offset [expr {max(0.0, [dict get $arrivals vc 0 start] - [dict get $arrivals vc 0 stop])}]
    set end [expr {$offset + $span}]
    set times {}
    for {set target 0} {$target < $targets} {incr target} {
        lappend times [expr {$offset + $target * $lsb}]
    }
    return [dict create offset $offset end $end limit [expr {$margin * $end}] targets $times]
}

# Input times of the normal-mode sweep, from 0 to limit in equal steps of at most
# the sweep.
proc ::vernier::mode::inputs {limit} {
    variable sweep
    set steps [expr {max(1, int(ceil($limit / $sweep - 1e-9)))}]
    set inputs {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend inputs [expr {$limit * $index / $steps}]
    }
    return $inputs
}

# MEASUREMENT
# Arrivals in RDC mode at code 0 and every single bit, and in VC mode at code 0,
# give the window and the target codes. Then VC mode at every bit inside the
# limit, both modes at each target and the normal-mode sweep. Returns {vc {code
# {start time stop time}} rdc {...} normal {{input time start time stop time}
# ...}} with the target codes under targets.
proc ::vernier::mode::measure {simulator} {
    variable bits
    {*}$simulator start
    set runs [list [Run vc 0] [Run rdc 0]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend runs [Run rdc [expr {1 << $bit}]]
    }
    set arrivals [dict create]
    foreach run $runs arrival [Simulate $simulator $runs] {
        dict set arrivals [dict get $run mode] [dict get $run code] $arrival
    }

    # TARGETS AND SWEEP
    set window [window $arrivals]
    set delays {}
    set runs {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set delay [Delay $arrivals rdc [expr {1 << $bit}]]
        lappend delays $delay
        if {$delay <= [dict get $window limit]} {
            lappend runs [Run vc [expr {1 << $bit}]]
        }
    }
    set codes [place $delays [dict get $window targets]]
    foreach code [lsort -integer -unique $codes] {
        foreach mode {rdc vc} {
            if {![dict exists $arrivals $mode $code]} {
                lappend runs [Run $mode $code]
            }
        }
    }
    set inputs [inputs [dict get $window limit]]
    foreach input $inputs {
        lappend runs [Normal $input]
    }
    set normal {}
    foreach run $runs arrival [Simulate $simulator $runs] {
        if {[dict get $run mode] eq "normal"} {
            lappend normal [dict merge [dict create input [expr {[dict get $run stop_pin] - [dict get $run start_pin]}]] $arrival]
        } else {
            dict set arrivals [dict get $run mode] [dict get $run code] $arrival
        }
    }
    dict set arrivals normal $normal
    dict set arrivals targets $codes
    return $arrivals
}

# FIGURES
# {name value} pairs in print order. The codes judged are those measured whose
# RDC-mode delay is inside the limit, and each must have been measured in VC mode
# too. The worst code is the lowest of those with the largest difference.
proc ::vernier::mode::figures {arrivals} {
    variable sweep
    variable bits
    set window [window $arrivals]
    set limit [dict get $window limit]
    if {![dict exists $arrivals rdc]} {
        error "mode: no RDC-mode arrivals"
    }

    # RDC mode holds code 0, every single bit and every target
    set measured [expr {[dict exists $arrivals targets] ? [dict get $arrivals targets] : {}}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend measured [expr {1 << $bit}]
    }
    foreach code $measured {
        Delay $arrivals rdc $code
    }
    set worst 0.0
    set worstCode 0
    set starts {}
    set judged 0
    foreach code [lsort -integer [dict keys [dict get $arrivals rdc]]] {
        set rdc [Delay $arrivals rdc $code]
        if {$rdc > $limit} {
            continue
        }
        set difference [expr {abs([Delay $arrivals vc $code] - $rdc)}]
        if {$difference > $worst} {
            set worst $difference
            set worstCode $code
        }
        lappend starts [dict get $arrivals vc $code start]
        incr judged
    }

    # NORMAL MODE
    if {![dict exists $arrivals normal]} {
        error "mode: no normal-mode arrivals"
    }
    set normal [dict get $arrivals normal]
    set inputs [lsort -real [lmap arrival $normal {dict get $arrival input}]]
    set gaps [lmap earlier [lrange $inputs 0 end-1] later [lrange $inputs 1 end] {expr {$later - $earlier}}]
    if {[llength $inputs] < 2 || [lindex $inputs 0] > 1e-6 || [lindex $inputs end] < $limit - 1e-6
            || [tcl::mathfunc::max {*}$gaps] > $sweep + 1e-6} {
        error [format "mode: the normal-mode inputs (%s ps) do not cover 0 to %.3f ps in steps of at most %g ps" \
            [join [lmap input $inputs {format %.3f $input}] " "] $limit $sweep]
    }
    set normalStarts [lmap arrival $normal {dict get $arrival start}]

    return [list mode_diff_ps $worst mode_diff_code $worstCode \
        start_move_ps [expr {[tcl::mathfunc::max {*}$starts] - [tcl::mathfunc::min {*}$starts]}] \
        normal_move_ps [expr {[tcl::mathfunc::max {*}$normalStarts] - [tcl::mathfunc::min {*}$normalStarts]}] \
        offset_ps [dict get $window offset] window_end_ps [dict get $window end] codes $judged \
        inputs [llength $inputs]]
}

# CHECK
# Figures of a bench output: the line "mode CORNER: name=value, ...". A line
# that cannot be read fails.
proc ::vernier::mode::bench_output {path} {
    set text [::vernier::params::text $path "mode: cannot read the bench output $path"]
    if {![regexp -line {^mode (\w+): (.*)$} $text -> corner line]} {
        error "mode: $path holds no mode bench line"
    }
    set values [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![::vernier::reference::Finite $value]} {
            error "mode: cannot read '[string trim $pair]' in the mode line of $path"
        }
        dict set values $name $value
    }
    return [list $corner $values]
}

# Rows {corner figure value verdict} of each bounded figure, and whether any
# missed. A missing figure fails.
proc ::vernier::mode::judge {corner values} {
    variable figures
    variable bound
    set rows {}
    set failed 0
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "mode: the $corner figures hold no $figure"
        }
        set value [dict get $values $figure]
        set pass [expr {$value >= 0.0 && $value <= $bound}]
        if {!$pass} {
            set failed 1
        }
        lappend rows [list $corner $figure $value [expr {$pass ? "pass" : "FAIL"}]]
    }
    return [list $rows $failed]
}
