package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice reference} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases reference]

# The fake flip-flops below are laid out for a read 250 ps after the sample edge
test reference-product-band {the bench reads 2 ns after the sample edge and leaves 20% to 80% of vdd unresolved} -body {
    list $::vernier::reference::read $::vernier::reference::low $::vernier::reference::high \
        [::vernier::reference::decision 0.239 1.2] [::vernier::reference::decision 0.241 1.2] \
        [::vernier::reference::decision 0.959 1.2] [::vernier::reference::decision 0.961 1.2]
} -result {2000.0 0.2 0.8 0 unresolved unresolved 1}
set ::vernier::reference::read 250.0

proc reference_case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# FAKE FLIP-FLOPS
# A simulator whose inputs cross at set times and whose flip-flops change their
# decision at set boundaries. Delays are in ps; each bit k of the RDC adds 2^k
# units on both edges. A soft window reads vdd/2 for that long around one boundary.
namespace eval fake {
    variable vdd 1.2
    variable unit 0.5
    variable arrival {rise {start 700.0 stop 910.0} fall {start 690.0 stop 925.0}}
    variable offset {}
    variable moved {}
    variable soft {}
    variable runs 0
}

proc fake::reset {offsets} {
    variable offset $offsets
    variable moved {}
    variable soft {}
    variable runs 0
}

proc fake::delay {code} {
    variable unit
    return [expr {$unit * $code}]
}

proc fake::arrival {run flipflop} {
    variable arrival
    set time [dict get $arrival [dict get $run edge] $flipflop]
    if {$flipflop eq "stop"} {
        set time [expr {$time + [delay [dict get $run code]]}]
    }
    return $time
}

# Boundary of one flip-flop in a run: its arrival, its offset on that edge and
# any move at that code.
proc fake::boundary {run flipflop} {
    variable offset
    variable moved
    set time [expr {[arrival $run $flipflop] + [dict get $offset [dict get $run edge] $flipflop]}]
    set key [list [dict get $run label] [dict get $run edge] $flipflop]
    if {[dict exists $moved $key]} {
        set time [expr {$time + [dict get $moved $key]}]
    }
    return $time
}

proc fake::read {run flipflop} {
    variable vdd
    variable soft
    set boundary [boundary $run $flipflop]
    set time [dict get $run time]
    set key [list [dict get $run label] [dict get $run edge] $flipflop]
    if {[dict exists $soft $key] && abs($time - $boundary) <= [dict get $soft $key] / 2.0} {
        return [expr {$vdd / 2.0}]
    }
    set after [expr {$time >= $boundary}]
    set high [expr {[dict get $run edge] eq "rise" ? $after : !$after}]
    return [expr {$high ? $vdd : 0.0}]
}

proc fake::simulate {command args} {
    variable vdd
    variable runs
    if {$command eq "start"} {
        return $vdd
    }
    set results {}
    foreach run [lindex $args 0] {
        incr runs
        if {[dict get $run kind] eq "arrival"} {
            lappend results [dict create vdd $vdd end 1000.0 start [arrival $run start] stop [arrival $run stop]]
        } else {
            lappend results [dict create vdd $vdd end [dict get $run until] \
                start [read $run start] stop [read $run stop]]
        }
    }
    return $results
}

# Boundaries of the flip-flops against their inputs' arrivals
set usual {rise {start -14.3 stop -13.1} fall {start -9.7 stop -11.2}}

# DECISIONS
test reference-decision-limits {reads just past 20% and 80% of vdd decide, just inside are unresolved} -body {
    lmap value {0.2399 0.2401 0.9599 0.9601} {::vernier::reference::decision $value 1.2}
} -result {0 unresolved unresolved 1}

# SEARCH
# Closes one search against a fake boundary; returns the search and its probes.
proc close_search {search boundary} {
    set probes 0
    while {1} {
        lassign [::vernier::reference::next $search] times search
        if {[llength $times] == 0} {
            return [list $search $probes]
        }
        foreach time $times {
            incr probes
            set after [expr {$time >= $boundary}]
            set value [expr {([dict get $search edge] eq "rise" ? $after : !$after) ? 1.2 : 0.0}]
            set search [::vernier::reference::record $search $time $value 1.2]
        }
    }
}

test reference-search-closes {a rising and a falling boundary end inside brackets of at most 0.1 ps} -body {
    set result {}
    foreach edge {rise fall} boundary {712.3456 688.8888} {
        lassign [close_search [::vernier::reference::search zero 0 stop $edge 668.0 732.0 20.0 4000.0] $boundary] search probes
        set before [dict get $search before]
        set after [dict get $search after]
        lappend result [expr {$before <= $boundary && $boundary <= $after && $after - $before <= 0.1}] $probes
    }
    set result
} -result {1 12 1 12}

test reference-search-widens {a boundary outside the first probes is found by widening} -body {
    lassign [close_search [::vernier::reference::search b3 8 start rise 700.00 700.05 20.0 4000.0] 700.77] search
    list [expr {[dict get $search before] <= 700.77 && 700.77 <= [dict get $search after]}] \
        [expr {[dict get $search after] - [dict get $search before] <= 0.1}]
} -result {1 1}

test reference-search-never-changes {a flip-flop that never changes within the search range fails} -body {
    close_search [::vernier::reference::search zero 0 start rise 668.0 732.0 20.0 4000.0] 4500.0
} -returnCodes error -result {reference: the start flip-flop on the rise edge at code zero never changes between 20.0 and 4000.0 ps}

test reference-search-stuck-low {a flip-flop that reads after its boundary everywhere fails} -body {
    close_search [::vernier::reference::search zero 0 stop fall 668.0 732.0 20.0 4000.0] 10.0
} -returnCodes error -result {reference: the stop flip-flop on the fall edge at code zero never changes between 20.0 and 4000.0 ps}

# An unresolved read in the middle of a 0.2 ps bracket, and the reads either side of it
proc unresolved_bracket {} {
    set search [::vernier::reference::search zero 0 start rise 100.0 100.2 20.0 4000.0]
    lassign [::vernier::reference::next $search] times search
    set search [::vernier::reference::record $search 100.0 0.0 1.2]
    set search [::vernier::reference::record $search 100.2 1.2 1.2]
    lassign [::vernier::reference::next $search] times search
    return [list $times [::vernier::reference::record $search [lindex $times 0] 0.6 1.2]]
}

test reference-unresolved-inside {an unresolved read inside a closed 0.1 ps bracket is accepted} -body {
    lassign [unresolved_bracket] - search
    lassign [::vernier::reference::next $search] times search
    foreach time $times value {0.0 1.2} {
        set search [::vernier::reference::record $search $time $value 1.2]
    }
    lassign [::vernier::reference::next $search] closing search
    list [lmap time $times {format %.3f $time}] $closing [format %.3f [::vernier::reference::boundary $search]]
} -result {{100.050 100.150} {} 100.100}

test reference-unresolved-twice {an unresolved read next to another is outside any closed bracket} -body {
    lassign [unresolved_bracket] - search
    lassign [::vernier::reference::next $search] times search
    ::vernier::reference::record $search [lindex $times 0] 0.7 1.2
} -returnCodes error -result {reference: the start flip-flop on the rise edge at code zero at 100.0500 ps reads 0.700 V, unresolved again within 0.1 ps of the unresolved read at 100.1000 ps}

test reference-unresolved-outside {an unresolved read left outside the bracket by a later read fails} -body {
    lassign [unresolved_bracket] - search
    ::vernier::reference::record $search 100.05 1.2 1.2
} -returnCodes error -result {reference: the start flip-flop on the rise edge at code zero read unresolved at 100.1000 ps, outside the bracket 100.0000 to 100.0500 ps}

# RE-PROBE
# A first read unresolved 0.02 ps before a boundary at 100.02 ps, with the second
# probe 0.1 ps later deciding; the reads 0.05 ps either side are given as values.
proc reprobed {edge values} {
    set search [::vernier::reference::search b4 16 stop $edge 100.0 100.1 20.0 4000.0]
    lassign [::vernier::reference::next $search] times search
    set late [expr {$edge eq "rise" ? 1.2 : 0.0}]
    set search [::vernier::reference::record $search 100.0 0.6 1.2]
    set search [::vernier::reference::record $search 100.1 $late 1.2]
    lassign [::vernier::reference::next $search] times search
    foreach time $times value $values {
        set search [::vernier::reference::record $search $time $value 1.2]
    }
    lassign [::vernier::reference::next $search] closing search
    return [list [lmap time $times {format %.3f $time}] $closing [format %.3f [::vernier::reference::boundary $search]]]
}

test reference-reprobe-closes {an unresolved first read is read again 0.05 ps either side, and opposite reads close the bracket} -body {
    list [reprobed rise {0.0 1.2}] [reprobed fall {1.2 0.0}]
} -result {{{99.950 100.050} {} 100.000} {{99.950 100.050} {} 100.000}}

test reference-reprobe-unresolved {an unresolved first read that stays unresolved 0.05 ps after it fails} -body {
    reprobed rise {0.0 0.5}
} -returnCodes error -result {reference: the stop flip-flop on the rise edge at code b4 at 100.0500 ps reads 0.500 V, unresolved again within 0.1 ps of the unresolved read at 100.0000 ps}

test reference-reprobe-unresolved-before {an unresolved first read that stays unresolved 0.05 ps before it fails} -body {
    reprobed fall {0.6 0.0}
} -returnCodes error -result {reference: the stop flip-flop on the fall edge at code b4 at 99.9500 ps reads 0.600 V, unresolved again within 0.1 ps of the unresolved read at 100.0000 ps}

test reference-reprobe-alike {an unresolved first read with both reads either side alike fails} -body {
    reprobed rise {1.2 1.2}
} -returnCodes error -result {reference: the stop flip-flop on the rise edge at code b4 read unresolved at 100.0000 ps, outside the bracket open to 99.9500 ps}

test reference-reprobe-open {an unresolved read with no read decided yet is read again either side} -body {
    set search [::vernier::reference::search zero 0 stop fall 100.0 164.0 20.0 4000.0]
    set search [::vernier::reference::record $search 100.0 0.5 1.2]
    lassign [::vernier::reference::next $search] times
    lmap time $times {format %.3f $time}
} -result {99.950 100.050}

test reference-search-not-monotonic {a read that contradicts an earlier one fails} -body {
    set search [::vernier::reference::search zero 0 start rise 100.0 164.0 20.0 4000.0]
    set search [::vernier::reference::record $search 100.0 1.2 1.2]
    ::vernier::reference::record $search 164.0 0.0 1.2
} -returnCodes error -result {reference: the start flip-flop on the rise edge at code zero at 164.0000 ps reads 0, but 1 at 100.0000 ps before it}

test reference-soft-flip-flop {a flip-flop unresolved over 0.3 ps of sample time fails the measurement} -body {
    fake::reset $usual
    dict set fake::soft {zero rise stop} 0.3
    ::vernier::reference::measure fake::simulate 4000.0
} -returnCodes error -match glob -result {reference: the stop flip-flop on the rise edge at code zero at * reads 0.600 V, *unresolved*}

# MEASUREMENT
proc measured {} {
    set measurement [::vernier::reference::measure fake::simulate 4000.0]
    set figures [::vernier::reference::figures $measurement 1000 1]
    return [list $measurement $figures]
}

test reference-measure-fake {each code's delay from the ports is within 0.1 ps of the fake's} -body {
    fake::reset $usual
    lassign [measured] measurement figures
    set misses {}
    foreach pair [lrange [::vernier::reference::codes] 1 end] {
        lassign $pair label code
        if {![near [dict get $figures ports_${label}_ps] [fake::delay $code] 0.1]} {
            lappend misses $label
        }
    }
    list $misses [near [dict get $figures range_ps] [fake::delay 1023] 0.1] \
        [near [dict get $figures agree_max_ps] 0.0 0.1] [near [dict get $figures step_ps] 0.5 0.1]
} -result {{} 1 1 1}

# ARRIVALS ONLY
test reference-arrivals-fake {the arrival mode reads each bit, the step and the range of the fake in 24 runs} -body {
    fake::reset $usual
    lassign [::vernier::reference::arrivals fake::simulate 4000.0] vdd arrivals
    set figures [::vernier::reference::arrival_figures $arrivals]
    list $vdd $fake::runs [dict get $figures arrival_b3_ps] [dict get $figures zero_arrival_ps] \
        [dict get $figures step_ps] [dict get $figures range_ps]
} -result {1.2 24 4.0 210.0 0.5 511.5}

test reference-arrivals-missing {an arrival missing for one code fails} -body {
    fake::reset $usual
    lassign [::vernier::reference::arrivals fake::simulate 4000.0] - arrivals
    dict unset arrivals b3
    ::vernier::reference::arrival_figures $arrivals
} -returnCodes error -match glob -result {*b3*}

test reference-arrivals-outside {a chain input that crosses after the high time less the read fails} -body {
    fake::reset $usual
    ::vernier::reference::arrivals fake::simulate 1000.0
} -returnCodes error -match glob -result {reference: the * input crosses at * outside the high time}

test reference-measure-cost {code 0 is searched in full and every other boundary in two runs} -body {
    fake::reset $usual
    measured
    set fake::runs
} -result [expr {24 + 4 * 12 + 11 * 4 * 2}]

# The rising boundaries at code 0 in either order, stop late by 5 ps on the falling edge
foreach {name rise} {stop-late 7.0 stop-early -3.0} {
    test reference-order-$name "zero_rise reads $rise ps and the count takes only the late edges" -body {
        fake::reset [list rise [list start -14.0 stop [expr {-14.0 - 210.0 + $rise}]] \
            fall {start -10.0 stop -240.0}]
        lassign [measured] measurement figures
        set boundaries [dict get $measurement boundaries]
        set four [lmap {edge flipflop} {rise start fall start rise stop fall stop} {dict get $boundaries zero $edge $flipflop}]
        lassign [::vernier::reference::sampled [::vernier::reference::count \
            [::vernier::reference::phases 4000.0 100000 1] $four 4000.0] 100000 4000.0] sampled sigma
        set expected [expr {max($rise, 0.0)}]
        list [format %.1f [dict get $figures zero_rise_ps]] [format %.1f [dict get $figures zero_fall_ps]] \
            [expr {abs($sampled - $expected) <= 0.1 + $sigma}]
    } -result [list [format %.1f $rise] 5.0 1]
}

# AGREEMENT
# A measurement built from boundaries and arrivals: every code's delay is 2^k units
# at both, and bit 3's stop boundary moves by the amount given.
proc built {move} {
    set arrivals {}
    set boundaries {}
    foreach pair [::vernier::reference::codes] {
        lassign $pair label code
        set delay [fake::delay $code]
        dict set arrivals $label rise [dict create start 700.0 stop [expr {910.0 + $delay}]]
        dict set arrivals $label fall [dict create start 690.0 stop [expr {925.0 + $delay}]]
        set stop [expr {896.0 + $delay + ($label eq "b3" ? $move : 0.0)}]
        dict set boundaries $label rise [dict create start 686.0 stop $stop]
        dict set boundaries $label fall [dict create start 2680.0 stop [expr {2913.0 + $delay}]]
    }
    return [dict create vdd 1.2 period 4000.0 arrivals $arrivals boundaries $boundaries]
}

test reference-agree-inside {ports 0.199 ps from the arrivals pass} -body {
    set figures [::vernier::reference::figures [built 0.199] 1000 1]
    ::vernier::reference::judge $figures
    format %.3f [dict get $figures agree_max_ps]
} -result 0.199

test reference-agree-past {ports 0.201 ps from the arrivals fail} -body {
    ::vernier::reference::judge [::vernier::reference::figures [built 0.201] 1000 1]
} -returnCodes error -result {reference: ports and arrivals differ by 0.201 ps, more than 0.2 ps}

test reference-agree-early {ports 0.201 ps early fail too} -body {
    ::vernier::reference::judge [::vernier::reference::figures [built -0.201] 1000 1]
} -returnCodes error -result {reference: ports and arrivals differ by 0.201 ps, more than 0.2 ps}

test reference-agree-largest {the largest disagreement is reported whichever code holds it} -body {
    set result {}
    foreach {first second} {b2 b6 b6 b2} {
        set measurement [built 0.0]
        dict set measurement boundaries $first rise stop [expr {[dict get $measurement boundaries $first rise stop] + 0.15}]
        dict set measurement boundaries $second rise stop [expr {[dict get $measurement boundaries $second rise stop] - 0.05}]
        lappend result [format %.3f [dict get [::vernier::reference::figures $measurement 1000 1] agree_max_ps]]
    }
    set result
} -result {0.150 0.150}

test reference-measure-moved {a boundary moved 0.3 ps at one code is found, and the agreement fails} -body {
    fake::reset $usual
    dict set fake::moved {b5 rise stop} 0.3
    lassign [measured] measurement figures
    list [near [expr {[dict get $figures ports_b5_ps] - [dict get $figures arrival_b5_ps]}] 0.3 0.1] \
        [catch {::vernier::reference::judge $figures}]
} -result {1 1}

# COUNT
# One period of 100 ps, start high from 10 to 60 ps
proc counted {stopRise stopFall} {
    set phases [::vernier::reference::phases 100.0 100000 1]
    set count [::vernier::reference::count $phases [list 10.0 60.0 $stopRise $stopFall] 100.0]
    ::vernier::reference::sampled $count 100000 100.0
}

test reference-count-negative {stop early by 2 ps on both edges counts +2 ps within two sigma, the signed difference -2 ps} -body {
    lassign [counted 8.0 58.0] sampled sigma
    list [expr {8.0 - 10.0}] [near $sampled 2.0 [expr {2.0 * $sigma}]]
} -result {-2.0 1}

test reference-count-positive {stop late by 5 ps on both edges counts the boundary difference within its sigma} -body {
    lassign [counted 15.0 65.0] sampled sigma
    list [format %.4f $sigma] [near $sampled 5.0 $sigma]
} -result {0.0689 1}

test reference-count-wrapped {a stop high time past the end of the period counts the same} -body {
    set phases [::vernier::reference::phases 100.0 100000 1]
    expr {[::vernier::reference::count $phases {10.0 60.0 15.0 65.0} 100.0]
        == [::vernier::reference::count $phases {10.0 60.0 115.0 165.0} 100.0]}
} -result 1

# 100 * sqrt(0.02 * 0.98 / 100000) = 100 * sqrt(1.96e-7) = 0.0442719
test reference-sigma-hand {the binomial sigma of 2000 in 100000 samples over 100 ps} -body {
    lmap value [::vernier::reference::sampled 2000 100000 100.0] {format %.7f $value}
} -result {2.0000000 0.0442719}

# STEP
test reference-step-both-orders {the largest gap between code sums whichever bit is larger} -body {
    list [::vernier::size::largest_gap {1.0 3.0}] [::vernier::size::largest_gap {3.0 1.0}]
} -result {2.0 2.0}

# NGSPICE OUTPUT
proc log_results {name} {
    set runs [list \
        [dict create kind arrival label zero code 0 edge rise until 5020.0] \
        [dict create kind sample label zero code 0 edge rise flipflop start time 694.4561 until 949.4561]]
    ::vernier::reference::results [::vernier::params::text [reference_case $name] "no case"] $runs {4 5}
}

test reference-log-good {both runs' figures come back} -body {
    log_results log_good.txt
} -result {{vdd 1.200000000000e+00 end 9.425000000000e+02 start 7.024561000000e+02 stop 9.105990000000e+02} {vdd 1.200000000000e+00 end 9.494561000000e+02 start 1.199981000000e+00 stop 3.352279000000e-04}}

foreach {name message} {
    log_garbled.txt {reference: run 5 printed start = '1.1999.81000000e+00'}
    log_nan.txt {reference: run 5 printed stop = 'nan'}
    log_missing.txt {reference: run 5 (start flip-flop on the rise edge at code zero, sample at 694.4561 ps) printed no stop}
    log_failed_measure.txt {reference: run 5 (start flip-flop on the rise edge at code zero, sample at 694.4561 ps) printed no stop; ngspice: Error: measure  m5_stop  find(AT) : out of interval}
    log_error.txt {reference: ngspice: Error: measure  m4_start  when(WHEN) : out of interval}
    log_short.txt {reference: run 5 (start flip-flop on the rise edge at code zero, sample at 694.4561 ps) ends at 939.456 ps, before its read}
} {
    test reference-[file rootname $name] "a broken log fails" -body {
        log_results $name
    } -returnCodes error -result $message
}

test reference-op-good {the operating point without the devices' inner nodes} -body {
    ::vernier::reference::operating_point [::vernier::params::text [reference_case op_good.txt] "no case"]
} -result {cal_edge 0.000000000000e+00 s_out 9.670340691010e-08 vdd 1.200000000000e+00 xunit.x_s 1.199999900000e+00}

test reference-op-no-vdd {an operating point without vdd fails} -body {
    ::vernier::reference::operating_point [::vernier::params::text [reference_case op_no_vdd.txt] "no case"]
} -returnCodes error -result {reference: ngspice printed no operating point}

test reference-op-garbled {a garbled node voltage fails} -body {
    ::vernier::reference::operating_point [::vernier::params::text [reference_case op_garbled.txt] "no case"]
} -returnCodes error -result {reference: the operating point has s_out = '9.6703406.91010e-08'}

# NETLISTS
test reference-cells-good {the cells' ports read across continuation lines, six trim lines} -body {
    ::vernier::reference::check_cells [list [reference_case cells_good.spice]]
} -result 6

foreach {name message} {
    cells_no_rdc.spice {reference: no subcircuit rdc in *cells_no_rdc.spice}
    cells_swapped.spice {reference: start_unit has ports '* rdc_in f_out s_out *', expected *}
    cells_stage_no_q.spice {reference: vernier_stage has ports '*', expected s_in f_in trimb0 ... s_out f_out q vdd vss}
    cells_twice.spice {reference: subcircuit rdc is defined in *cells_twice.spice and again in *cells_twice.spice}
    nosuch.spice {reference: cannot read the netlist *nosuch.spice}
} {
    test reference-[file rootname $name] "a netlist without the bench's cells fails" -body {
        ::vernier::reference::check_cells [list [reference_case $name]]
    } -returnCodes error -match glob -result $message
}

test reference-command-netlists {signoff's netlist is read with the ones given, so a cell in both fails} -body {
    set status [catch {exec env SIGNOFF_HEADER=[reference_case typical.spice] \
        SIGNOFF_NETLIST=[reference_case cells_good.spice] SIGNOFF_DIR=[file join $root build tests reference_command] \
        tclsh [file join $root tool vernier] reference --netlist [reference_case cells_good.spice]} output]
    list $status [string match "*rdc is defined in *cells_good.spice and again in *cells_good.spice*" $output]
} -result {1 1}

test reference-no-header {a missing header fails before any run} -body {
    ::vernier::reference::open_spice [reference_case nosuch.spice] [list [reference_case cells_good.spice]] \
        [file join $root build tests reference_no_header] 1
} -returnCodes error -match glob -result {reference: cannot read the header *nosuch.spice}

# SCHEMATIC NETLISTS
# Arrivals at code 0 and full code, and one read well before and one well after
# the start flip-flop's rising boundary, at typical.
set schematics [lmap cell {rdc start_unit vernier_stage} {file join $root build xschem $cell.spice}]
testConstraint schematics [expr {[llength [lmap path $schematics {expr {[file exists $path] ? $path : [continue]}}]] == 3}]

test reference-schematic-runs {the full code delays stop, and the start flip-flop decides either side, well clear of its offset from the arrival} -constraints schematics -body {
    set simulator [::vernier::reference::open_spice [reference_case typical.spice] $schematics \
        [file join $root build tests reference_schematic] 1]
    set vdd [{*}$simulator start]
    lassign [{*}$simulator runs [list \
        [dict create kind arrival label zero code 0 edge rise until 3020.0] \
        [dict create kind arrival label full code 1023 edge rise until 3020.0]]] zero full
    set start [dict get $zero start]
    set runs {}
    foreach time [list [expr {$start - 300.0}] [expr {$start + 400.0}]] {
        lappend runs [dict create kind sample label zero code 0 edge rise flipflop start time $time until [expr {$time + 255.0}]]
    }
    lassign [{*}$simulator runs $runs] early late
    list [format %.1f $vdd] [expr {[dict get $full stop] > [dict get $zero stop] + 100.0}] \
        [::vernier::reference::decision [dict get $early start] $vdd] \
        [::vernier::reference::decision [dict get $late start] $vdd]
} -result {1.2 1 0 1}

cleanupTests
