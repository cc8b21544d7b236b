# The trim bench: the fast-chain delay of every stage of the extracted converter at
# every trim code, from pipelined launches in VC calibration mode, and the check of
# one of its steps against a boundary bisected in normal mode.
source [file join [file dirname [file normalize [info script]]] reference.tcl]

namespace eval ::vernier::trim {
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] decks]
    variable stages 16
    variable bits 6
    variable rdc_bits 10

    # TIMING (ps)
    variable first 100.0        ;# 50% point of the first cal_edge rise of a transient
    variable ramp 20.0          ;# full swing of cal_edge, the trim lines and the pins
    variable settle 100.0       ;# a code is set this long before an edge reaches its stage
    variable step 5.0           ;# largest time step

    # Launches run at one period. Pulses in flight load each other by up to 2 ps
    # of a stage delay in the extracted converter, and the start unit takes two
    # periods to repeat itself, so two launches lead each transient and one trails
    # it unread, and every read launch has the same neighbours in time.
    variable leads 2

    # Every predicted arrival is taken as uncertain by guard plus spread of the trim
    # delay by which it differs from the lone launch, whose arrivals are measured.
    # The sizing's unit reads 3 to 4% low against the stage bench.
    variable guard 20.0
    variable spread 0.1

    # High time left at the last stage, in fast stage delays. Its rising edge must
    # cross before its input falls, so one stage delay is needed and one more covers
    # an error in the predicted loss.
    variable clearance 2.0

    # Least high and low time of cal_edge, in fast stage delays. The start unit's x_f
    # node carries D0's idle load and falls slowly (178 ps from 90% to 10% at typical
    # in the extracted converter); at typical a 300 ps pulse left s0 low and a 500 ps
    # one launched both branches, and at slow a low time of 2.5 stage delays left s0
    # high from one launch to the next.
    variable least 5.0

    # CHECK
    variable resolution 0.01    ;# closed bracket of a bisected boundary
    variable agreement 0.1      ;# bench step against the boundary shift
    variable resolve 500.0      ;# from the start edge at the stage's output to the read of q
    variable launch 60.0        ;# start edge of the check, and stop's at input time 0
    variable low 0.2            ;# a read between these fractions of vdd is unresolved
    variable high 0.8
}

# CONVERTER
# Ports of tdc, in order.
proc ::vernier::trim::ports {} {
    variable stages
    variable bits
    variable rdc_bits
    set ports {start stop cal rdc_cal cal_edge sample_clk clear}
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        lappend ports rdcb$bit
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend ports trimb${stage}_$bit
        }
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend ports q$stage
    }
    return [concat $ports {cal_start_q cal_stop_q vdd vss}]
}

proc ::vernier::trim::check_converter {paths} {
    set found [::vernier::reference::subcircuits $paths]
    if {![dict exists $found tdc]} {
        error "trim: no subcircuit tdc in [join $paths {, }]"
    }
    if {[dict get $found tdc] ne [ports]} {
        error "trim: tdc has ports '[dict get $found tdc]', expected '[ports]'"
    }
}

# PROBED NAMES
# Every net name used on the element lines of subcircuit cell, its ports included.
proc ::vernier::trim::nets {paths cell} {
    set nets [dict create]
    set inside 0
    foreach path $paths {
        set text [::vernier::params::text $path "trim: cannot read the netlist $path"]
        foreach line [split [regsub -all {\n\+} $text " "] \n] {
            set words [string tolower [string trim $line]]
            if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $words -> name ports]} {
                set inside [expr {$name eq $cell}]
                set words "x $ports"
            } elseif {[regexp {^\.ends} $words]} {
                set inside 0
                continue
            }
            if {!$inside || ![regexp {^[a-z]} $words]} {
                continue
            }
            foreach word [lrange $words 1 end] {
                if {![string match *=* $word]} {
                    dict set nets $word 1
                }
            }
        }
    }
    return $nets
}

# Fails unless every name a bench probes inside cell is a net of it. Under a layout
# fault only the nets labelled in the top cell keep their names.
proc ::vernier::trim::check_probes {paths cell names} {
    set nets [nets $paths $cell]
    if {[dict size $nets] == 0} {
        error "trim: no subcircuit $cell in [join $paths {, }]"
    }
    set missing [lmap name $names {expr {[dict exists $nets [string tolower $name]] ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        error "trim: $cell in [join $paths {, }] has no net [join $missing {, }], which the bench probes"
    }
}

proc ::vernier::trim::probes {} {
    variable stages
    set names {}
    for {set stage 0} {$stage <= $stages} {incr stage} {
        lappend names f$stage
    }
    return $names
}

# PREDICTED FIGURES
# {loss tf unit} of the corner from the params file: the stop pulse's loss a stage at
# full trim, the fast stage delay with every bit out and the mean trim unit, in ps.
proc ::vernier::trim::corner {params name} {
    set figures [dict create]
    foreach {key figure} {loss loss_ps tf tf_ps unit unit_ps} {
        set value [::vernier::params::get $params ${figure}_$name]
        if {$value <= 0} {
            error "trim: ${figure}_$name is $value, not a delay"
        }
        dict set figures $key $value
    }
    return $figures
}

# SCHEDULE
proc ::vernier::trim::full {} {
    variable bits
    return [expr {(1 << $bits) - 1}]
}

# The stage codes of a launch that reads code: the even stages at code and the odd
# ones at full - code. A step of every stage then moves the rising edge at each node
# by at most about one stage's step, where the same code everywhere would move it at
# the last stage by 15 steps, across the edges of other pulses in flight.
proc ::vernier::trim::pattern {code} {
    variable stages
    set codes {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend codes [expr {$stage % 2 ? [full] - $code : $code}]
    }
    return $codes
}

# Sum of the codes of the stages before node, less the same of the lone launch.
proc ::vernier::trim::Excess {base codes node} {
    set excess 0
    foreach code [lrange $codes 0 $node-1] reference [lrange [dict get $base codes] 0 $node-1] {
        incr excess [expr {$code - $reference}]
    }
    return $excess
}

# High time of a launch: the predicted loss of every stage at its code, and the
# margin the last stage needs, no less than the start unit's least.
proc ::vernier::trim::high_time {base figures codes} {
    variable clearance
    variable least
    set tf [dict get $figures tf]
    set narrowing [expr {[lindex [dict get $base rise] end] - [lindex [dict get $base fall] end]}]
    set margin [expr {$clearance * $tf + max(0.0, $narrowing)}]
    set loss [expr {[dict get $figures loss] * [::tcl::mathop::+ {*}$codes] / [full]}]
    return [expr {max($loss + $margin, $least * $tf)}]
}

proc ::vernier::trim::tolerance {base figures codes node} {
    variable guard
    variable spread
    return [expr {$guard + $spread * [dict get $figures unit] * abs([Excess $base $codes $node])}]
}

# A launch whose cal_edge rises at start, with its predicted crossings at f0 .. f16.
# Each stage adds unit a code to the rising edge and loses loss/full of it on the
# falling one, counted from the lone launch.
proc ::vernier::trim::launch {base figures codes start high} {
    variable stages
    set unit [dict get $figures unit]
    set fallUnit [expr {$unit - [dict get $figures loss] / [full]}]
    set rises {}
    set falls {}
    for {set node 0} {$node <= $stages} {incr node} {
        set excess [Excess $base $codes $node]
        lappend rises [expr {$start + [lindex [dict get $base rise] $node] + $unit * $excess}]
        lappend falls [expr {$start + $high + [lindex [dict get $base fall] $node] + $fallUnit * $excess}]
    }
    return [dict create codes $codes start $start high $high rises $rises falls $falls switches {} read 1]
}

# The window in which stage's code may change between two launches: after the
# earlier launch's falling edge has left the stage, and settle before the later
# launch's rising edge reaches it, less the ramp. {open close} are ramp starts.
proc ::vernier::trim::window {base figures earlier later stage} {
    variable settle
    variable ramp
    set open [expr {[lindex [dict get $earlier falls] $stage+1]
        + [tolerance $base $figures [dict get $earlier codes] [expr {$stage + 1}]]}]
    set close [expr {[lindex [dict get $later rises] $stage]
        - [tolerance $base $figures [dict get $later codes] $stage] - $settle - $ramp}]
    return [list $open $close]
}

# Least time from one launch's rise to the next's at which every stage's window is
# open, at high time high.
proc ::vernier::trim::spacing {base figures earlier later high} {
    variable stages
    variable ramp
    variable least
    set one [launch $base $figures $earlier 0.0 $high]
    set two [launch $base $figures $later 0.0 $high]
    set spacing [expr {$high + max($ramp, $least * [dict get $figures tf])}]
    for {set stage 0} {$stage < $stages} {incr stage} {
        lassign [window $base $figures $one $two $stage] open close
        set spacing [expr {max($spacing, $open - $close)}]
    }
    return $spacing
}

# End of a transient: the last launch's falling edge past f16 with room for its
# uncertainty.
proc ::vernier::trim::ending {base figures last} {
    variable stages
    return [expr {[lindex [dict get $last falls] end] + [dict get $figures tf]
        + [tolerance $base $figures [dict get $last codes] $stages]}]
}

# Launches at one period and high time that read every code in order, split into
# transients that end before limit (ps). Each transient has its leads and trailing
# launch, and one after the first reads again the code its predecessor ended with,
# so that every step is read between two launches of one transient. Each code
# change sits in the middle of its stage's window.
proc ::vernier::trim::schedule {base figures codes limit} {
    variable first
    variable leads
    variable stages
    set high 0.0
    foreach code $codes {
        set high [expr {max($high, [high_time $base $figures [pattern $code]])}]
    }
    set period 0.0
    foreach earlier [concat [lindex $codes 0] $codes] later [concat $codes [lindex $codes end]] {
        set period [expr {max($period, [spacing $base $figures [pattern $earlier] [pattern $later] $high])}]
    }
    set period [expr {ceil($period)}]

    # LAUNCHES
    set tail [ending $base $figures [launch $base $figures [pattern [lindex $codes end]] 0.0 $high]]
    set most [expr {int(floor(($limit - $first - $tail) / $period)) + 1 - $leads - 1}]
    if {$most < 2} {
        error [format "trim: a transient of %.0f ps holds fewer than two read launches at a period of %.0f ps" \
            $limit $period]
    }

    # Transients of equal read launches, since each costs its leads and a span
    set count [expr {int(ceil(double([llength $codes] - 1) / ($most - 1)))}]
    set most [expr {int(ceil(double([llength $codes] - 1) / $count)) + 1}]
    set transients {}
    set from 0
    while {1} {
        set chunk [lrange $codes $from [expr {$from + $most - 1}]]
        set plan [concat [lrepeat $leads [list [lindex $chunk 0] 0]] \
            [lmap code $chunk {list $code 1}] [list [list [lindex $chunk end] 0]]]
        set launches {}
        set start $first
        foreach item $plan {
            lassign $item code read
            set next [launch $base $figures [pattern $code] $start $high]
            dict set next read $read
            if {[llength $launches] > 0} {
                set switches {}
                for {set stage 0} {$stage < $stages} {incr stage} {
                    lassign [window $base $figures [lindex $launches end] $next $stage] open close
                    lappend switches [expr {($open + $close) / 2.0}]
                }
                dict set next switches $switches
            }
            lappend launches $next
            set start [expr {$start + $period}]
        }
        lappend transients [dict create launches $launches end [ending $base $figures [lindex $launches end]]]
        if {$from + $most >= [llength $codes]} {
            break
        }
        incr from [expr {$most - 1}]
    }
    return $transients
}

# MEASURE WINDOWS
# Where each launch's crossings at node are read, {from to from to} for the rising
# and the falling one: halfway to the neighbouring crossings of that node, the
# transient's ends outside.
proc ::vernier::trim::reads {transient node} {
    set launches [dict get $transient launches]
    set reads {}
    set from 0.0
    foreach launch $launches next [lrange $launches 1 end] {
        set rise [lindex [dict get $launch rises] $node]
        set fall [lindex [dict get $launch falls] $node]
        set middle [expr {($rise + $fall) / 2.0}]
        set to [expr {$next eq "" ? [dict get $transient end] : ($fall + [lindex [dict get $next rises] $node]) / 2.0}]
        lappend reads [list $from $middle $middle $to]
        set from $to
    }
    return $reads
}

# DECKS
proc ::vernier::trim::Picoseconds {value} {
    return [format %.3fp $value]
}

proc ::vernier::trim::Template {values} {
    variable decks
    set path [file join $decks trim.sp]
    return [::vernier::reference::Template [::vernier::params::text $path "trim: no deck template $path"] $values]
}

# The deck's circuit: a source on every input of tdc at the level given (in V, a
# number or a param expression), the outputs on nets of their names.
proc ::vernier::trim::Circuit {header netlists levels} {
    set sources {}
    set nets {}
    foreach port [ports] {
        if {$port eq "vss"} {
            lappend nets 0
        } elseif {$port eq "vdd"} {
            lappend nets tdc_vdd
        } elseif {[dict exists $levels $port]} {
            lappend sources "v$port $port 0 pwl(0 [dict get $levels $port])"
            lappend nets $port
        } else {
            lappend nets $port
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $nets]} {incr index 12} {
        lappend lines "+ [join [lrange $nets $index [expr {$index + 11}]] { }]"
    }
    return [dict create HEADER [file normalize $header] \
        NETLISTS [join [lmap path $netlists {string cat ".include " [file normalize $path]}] \n] \
        SOURCES [join $sources \n] INSTANCE "xtdc\n[join $lines \n] tdc" NODESETS ""]
}

# Nodesets of every node inside the converter from an operating point of the
# circuit. They spare each transient the dynamic gmin stepping that the extracted
# converter needs from scratch, 20 to 30 s of one core.
proc ::vernier::trim::Nodesets {folder circuit} {
    # operating_point wants a node called vdd
    set control "op\nprint all\nlet vdd = v(tdc_vdd)\nprint vdd"
    set text [Run $folder op.sp [Template [dict merge $circuit [dict create CONTROL $control]]]]
    set lines {}
    dict for {node value} [::vernier::reference::operating_point $text] {
        if {[string match xtdc.* $node]} {
            lappend lines [format ".nodeset v(%s)=%.9g" $node $value]
        }
    }
    return [join $lines \n]
}

# CPU seconds of the ngspice processes this one has run and reaped, from the
# kernel's count of its children's time.
proc ::vernier::trim::cpu {} {
    set path /proc/[pid]/stat
    set text [::vernier::params::text $path "trim: cannot read $path for the CPU time"]
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "trim: $path holds no children's CPU time"
    }
    return [expr {($user + $system) / double([exec getconf CLK_TCK])}]
}

# Source levels of VC calibration mode at RDC code 0, each stage at its code.
proc ::vernier::trim::Levels {vdd codes} {
    variable rdc_bits
    variable bits
    set levels [dict create cal $vdd rdc_cal 0 start 0 stop 0 clear 0 sample_clk 0 cal_edge 0]
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        dict set levels rdcb$bit $vdd
    }
    set stage 0
    foreach code $codes {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set levels trimb${stage}_$bit [expr {($code >> $bit) & 1 ? 0 : $vdd}]
        }
        incr stage
    }
    return $levels
}

proc ::vernier::trim::Pwl {points} {
    return "\[ [join [lmap {time value} $points {format "%s %.6g" [Picoseconds $time] $value}] { }] \]"
}

# cal_edge of a list of launches.
proc ::vernier::trim::edge_points {launches vdd} {
    variable ramp
    set points {0.0 0.0}
    foreach launch $launches {
        set start [dict get $launch start]
        set end [expr {$start + [dict get $launch high]}]
        lappend points [expr {$start - $ramp / 2.0}] 0.0 [expr {$start + $ramp / 2.0}] $vdd \
            [expr {$end - $ramp / 2.0}] $vdd [expr {$end + $ramp / 2.0}] 0.0
    }
    return $points
}

# One trim line of a list of launches: low while its bit is set.
proc ::vernier::trim::line_points {launches stage bit vdd} {
    variable ramp
    set level [expr {([lindex [dict get [lindex $launches 0] codes] $stage] >> $bit) & 1 ? 0.0 : $vdd}]
    set points [list 0.0 $level]
    foreach launch [lrange $launches 1 end] {
        set next [expr {([lindex [dict get $launch codes] $stage] >> $bit) & 1 ? 0.0 : $vdd}]
        if {$next != $level} {
            set time [lindex [dict get $launch switches] $stage]
            lappend points $time $level [expr {$time + $ramp}] $next
            set level $next
        }
    }
    return $points
}

proc ::vernier::trim::Saved {} {
    return "save v(tdc_vdd) v(xtdc.s0) [join [lmap name [probes] {string cat v(xtdc. $name )}] { }]"
}

# Measures of one launch, numbered number: the rising and falling crossing at each
# node within its reads, each stage's delay between the rising crossings, and the
# rise and fall of s0 within f0's reads, moved by offsets {rise fall}. A measured
# time keeps 7 digits, 0.01 ps late in a transient, so each delay is measured as one.
proc ::vernier::trim::Measures {reads number half offsets} {
    set lines {}
    set node 0
    foreach read $reads next [lrange $reads 1 end] {
        lassign [lmap time $read {Picoseconds $time}] from to after until
        lappend lines "meas tran rise${node}_$number when v(xtdc.f$node)=$half rise=1 from=$from to=$to" \
            "meas tran fall${node}_$number when v(xtdc.f$node)=$half fall=1 from=$after to=$until"
        if {$next ne ""} {
            lappend lines "meas tran delay${node}_$number trig v(xtdc.f$node) val=$half rise=1 td=$from\
                targ v(xtdc.f[expr {$node + 1}]) val=$half rise=1 td=[Picoseconds [lindex $next 0]]"
        }
        incr node
    }
    lassign $offsets rise fall
    lassign [lmap time [lindex $reads 0] offset [list $rise $rise $fall $fall] {Picoseconds [expr {$time + $offset}]}] \
        from to after until
    lappend lines "meas tran start_$number when v(xtdc.s0)=$half rise=1 from=$from to=$to" \
        "meas tran finish_$number when v(xtdc.s0)=$half fall=1 from=$after to=$until"
    return $lines
}

# One print a value, since a print of several prints none when one is missing.
proc ::vernier::trim::Printed {number} {
    variable stages
    set lines {}
    for {set node 0} {$node <= $stages} {incr node} {
        lappend lines "print rise${node}_$number" "print fall${node}_$number"
        if {$node < $stages} {
            lappend lines "print delay${node}_$number"
        }
    }
    return [concat $lines [list "print start_$number" "print finish_$number"]]
}

# Control lines of one transient, its launches numbered from first.
proc ::vernier::trim::Control {base transient index first vdd} {
    variable stages
    variable bits
    variable step
    set launches [dict get $transient launches]
    set lines [list "destroy all" [Saved] "alter @vcal_edge\[pwl\] = [Pwl [edge_points $launches $vdd]]"]
    for {set stage 0} {$stage < $stages} {incr stage} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "alter @vtrimb${stage}_$bit\[pwl\] = [Pwl [line_points $launches $stage $bit $vdd]]"
        }
    }
    lappend lines "tran [Picoseconds $step] [Picoseconds [dict get $transient end]] 0 [Picoseconds $step]" \
        "let end$index = time\[length(time)-1\]" "print end$index"
    set half [format %.6g [expr {$vdd / 2.0}]]
    set offsets [list [expr {[dict get $base start] - [lindex [dict get $base rise] 0]}] \
        [expr {[dict get $base finish] - [lindex [dict get $base fall] 0]}]]
    set nodes {}
    for {set node 0} {$node <= $stages} {incr node} {
        lappend nodes [reads $transient $node]
    }
    for {set launch 0} {$launch < [llength $launches]} {incr launch} {
        lappend lines {*}[Measures [lmap node $nodes {lindex $node $launch}] [expr {$first + $launch}] $half $offsets] \
            {*}[Printed [expr {$first + $launch}]]
    }
    return $lines
}

# LOGS
# Values (V or s) a log printed by name, and the reason ngspice gave for each measure
# that failed. An error line that names no measure fails.
proc ::vernier::trim::log_values {text} {
    set values [dict create]
    set reasons [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error: measure\s+(\w+)\s+\S+\s*:\s*(.*)$} $line -> name reason]} {
            dict set reasons $name $reason
        } elseif {[string match Error* $line]} {
            error "trim: ngspice: $line"
        } elseif {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            if {![::vernier::reference::Finite $value]} {
                error "trim: ngspice printed $name = '$value'"
            }
            dict set values $name $value
        }
    }
    return [list $values $reasons]
}


proc ::vernier::trim::Describe {launch number transient} {
    set codes [dict get $launch codes]
    return "launch $number (codes [lindex $codes 0] and [lindex $codes 1], transient $transient)"
}

# Crossing times and stage delays (ps) of every launch, as {rises falls delays} by
# launch number, from the values of a log. Fails on a vector the log lacks, a transient that ended before
# its reads, a launch whose pulse never rose at f16 or whose start branch never
# rose at s0, and any other failed measure.
proc ::vernier::trim::crossings {transients values reasons} {
    variable stages
    dict for {name reason} $reasons {
        if {[regexp {no such vector as '([^']+)'} $reason -> vector]} {
            error "trim: ngspice has no vector $vector, so the netlist lacks a probed net (measure $name)"
        }
    }
    set crossings {}
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        if {![dict exists $values end$index]} {
            error "trim: transient $index printed no end time"
        }
        set end [expr {1e12 * [dict get $values end$index]}]
        if {$end < [dict get $transient end] - 0.001} {
            error [format "trim: transient %d ended at %.1f ps, before its reads up to %.1f ps" \
                $index $end [dict get $transient end]]
        }
        foreach launch [dict get $transient launches] {
            set found {}
            foreach kind {rise fall} {
                set times {}
                for {set node 0} {$node <= $stages} {incr node} {
                    set name $kind${node}_$number
                    if {[dict exists $values $name]} {
                        lappend times [expr {1e12 * [dict get $values $name]}]
                    } elseif {$kind eq "rise" && ![dict exists $values rise${stages}_$number]} {
                        set reached [expr {$node > 0 ? "it rose last at f[expr {$node - 1}]" : "it never rose at f0"}]
                        error "trim: the pulse of [Describe $launch $number $index] has not reached the last stage: f$stages never rises, and $reached"
                    } else {
                        set reason [expr {[dict exists $reasons $name] ? [dict get $reasons $name] : "no value printed"}]
                        error "trim: measure $name of [Describe $launch $number $index] failed: $reason"
                    }
                }
                lappend found $times
            }
            set delays {}
            for {set stage 0} {$stage < $stages} {incr stage} {
                set name delay${stage}_$number
                if {![dict exists $values $name]} {
                    set reason [expr {[dict exists $reasons $name] ? [dict get $reasons $name] : "no value printed"}]
                    error "trim: measure $name of [Describe $launch $number $index] failed: $reason"
                }
                lappend delays [expr {1e12 * [dict get $values $name]}]
            }
            lappend found $delays
            if {![dict exists $values start_$number]} {
                error "trim: the start branch of [Describe $launch $number $index] did not launch: s0 never rises"
            }
            if {![dict exists $values finish_$number]} {
                error "trim: the start branch of [Describe $launch $number $index] stays high: s0 never falls"
            }
            lappend crossings $found
            incr number
        }
    }
    return $crossings
}

# Fails where a code change landed inside its forbidden window at the measured
# crossings: before the earlier launch's falling edge left the stage, or less than
# settle before the later one's rising edge reached it.
proc ::vernier::trim::check_switches {transients crossings} {
    variable stages
    variable settle
    variable ramp
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        set earlier ""
        foreach launch [dict get $transient launches] {
            set rises [lindex $crossings $number 0]
            for {set stage 0} {$earlier ne "" && $stage < $stages} {incr stage} {
                if {[lindex [dict get $launch codes] $stage] == [lindex [dict get $earlier codes] $stage]} {
                    continue
                }
                set start [lindex [dict get $launch switches] $stage]
                set left [lindex $crossings $number-1 1 $stage+1]
                set reached [lindex $rises $stage]
                if {$start < $left || $start + $ramp > $reached - $settle} {
                    error [format "trim: stage %d's code change in transient %d at %.1f ps lands inside its forbidden window: the earlier falling edge left at %.1f ps and the next rising edge reached it at %.1f ps" \
                        $stage $index $start $left $reached]
                }
            }
            set earlier $launch
            incr number
        }
    }
}

# STEPS
# Each stage's fast-chain delay (ps) from f(k) to f(k+1) of every launch, as
# {transient launch read codes delays}.
proc ::vernier::trim::delays {transients crossings} {
    set rows {}
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        foreach launch [dict get $transient launches] {
            lappend rows [list $index $number [dict get $launch read] [dict get $launch codes] \
                [lindex $crossings $number 2]]
            incr number
        }
    }
    return $rows
}

# Steps {stage code step}, the delay at code + 1 less the delay at code, each
# between two adjacent read launches of one transient. Every step of every stage
# must be there.
proc ::vernier::trim::steps {rows} {
    variable stages
    set rows [lmap row $rows {expr {[lindex $row 2] ? $row : [continue]}}]
    set steps [dict create]
    foreach earlier $rows later [lrange $rows 1 end] {
        if {$later eq "" || [lindex $earlier 0] != [lindex $later 0]} {
            continue
        }
        for {set stage 0} {$stage < $stages} {incr stage} {
            set one [lindex $earlier 3 $stage]
            set two [lindex $later 3 $stage]
            set change [expr {[lindex $later 4 $stage] - [lindex $earlier 4 $stage]}]
            if {abs($two - $one) == 1} {
                dict set steps $stage [expr {min($one, $two)}] [expr {$two > $one ? $change : -$change}]
            }
        }
    }
    set list {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        for {set code 0} {$code < [full]} {incr code} {
            if {![dict exists $steps $stage $code]} {
                error "trim: no step of stage $stage from code $code to [expr {$code + 1}]"
            }
            lappend list [list $stage $code [dict get $steps $stage $code]]
        }
    }
    return $list
}

# {name value} pairs: the largest |step| with its stage and code, the least step
# (signed, so a delay that falls with the code shows) with its own, and the mean unit.
# The first of equal steps is kept.
proc ::vernier::trim::figures {steps} {
    variable stages
    set largest ""
    set least ""
    set total 0.0
    foreach row $steps {
        set step [lindex $row 2]
        if {$largest eq "" || abs($step) > abs([lindex $largest 2])} {
            set largest $row
        }
        if {$least eq "" || $step < [lindex $least 2]} {
            set least $row
        }
        set total [expr {$total + $step}]
    }
    return [list step_ps [expr {abs([lindex $largest 2])}] step_stage [lindex $largest 0] \
        step_code [lindex $largest 1] least_step_ps [lindex $least 2] least_stage [lindex $least 0] \
        least_code [lindex $least 1] unit_ps [expr {$total / ($stages * [full])}]]
}

# DELAY TABLE
# One row a launch, read by the check.
proc ::vernier::trim::write_delays {path rows} {
    set channel [open $path w]
    puts $channel "# transient, launch, 1 where read, then each stage's code and delay (ps)"
    foreach row $rows {
        lassign $row index number read codes delays
        puts $channel "$index $number $read [join [lmap code $codes delay $delays {format "%d %.4f" $code $delay}] { }]"
    }
    close $channel
}

proc ::vernier::trim::read_delays {path} {
    variable stages
    set text [::vernier::params::text $path "trim: no delay table $path; run the trim bench first"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set numbers [lmap word $words {expr {[string is double -strict $word] ? $word : [continue]}}]
        if {[llength $words] != 2 * $stages + 3 || [llength $numbers] != [llength $words]} {
            error "trim: $path:$number: garbled delay row '$line'"
        }
        set pairs [lrange $words 3 end]
        lappend rows [list {*}[lrange $words 0 2] [lmap {code delay} $pairs {set code}] \
            [lmap {code delay} $pairs {set delay}]]
    }
    if {[llength $rows] == 0} {
        error "trim: $path holds no delay rows"
    }
    return $rows
}

# NGSPICE
# Header's supply, from its .param line.
proc ::vernier::trim::supply {header} {
    set text [::vernier::params::text $header "trim: cannot read the header $header"]
    if {![regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]
            || ![string is double -strict $vdd] || $vdd <= 0} {
        error "trim: the header $header sets no vdd"
    }
    return $vdd
}

# Run one deck in folder; returns its log. A failed run fails with ngspice's reason.
proc ::vernier::trim::Run {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {::vernier::spice::batch [list [dict create folder $folder deck $name names {}]] 1} message]
    set log [file join $folder [file rootname $name].out]
    set text [::vernier::params::text $log "trim: ngspice left no log $log ($message)"]

    # batch also fails on the error line of a failed measure, which the log's reader
    # names better, so only a failed ngspice is raised here
    if {$status && [string match "spice: ngspice failed on *" $message]} {
        error "trim: $message"
    }
    return $text
}

# The lone launch at the codes the circuit's sources hold: crossing times at f0 ..
# f16 from the 50% points of cal_edge, and the rise and fall of s0. It runs until
# f16 has fallen. Returns the base of the schedule and the simulated time (s).
proc ::vernier::trim::base {folder circuit vdd figures codes} {
    variable first
    variable stages
    variable step
    set flat [dict create codes $codes rise [lrepeat [expr {$stages + 1}] 0.0] fall [lrepeat [expr {$stages + 1}] 0.0]]
    set high [high_time $flat $figures $codes]
    set limit [expr {$first + $high + 2.0 * $stages * [dict get $figures tf] + 4000.0}]
    set launch [dict create start $first high $high]
    set lines [list [Saved] "alter @vcal_edge\[pwl\] = [Pwl [edge_points [list $launch] $vdd]]"]
    lappend lines [format "stop when v(xtdc.f%d) > %.6g" $stages [expr {0.9 * $vdd}]] \
        "tran [Picoseconds $step] [Picoseconds $limit] 0 [Picoseconds $step]" \
        "if time\[length(time)-1\] < [Picoseconds [expr {$limit - $step}]]" "delete all" \
        [format "stop when v(xtdc.f%d) < %.6g" $stages [expr {0.1 * $vdd}]] resume end \
        "let end1 = time\[length(time)-1\]" "print end1" "let supply = v(tdc_vdd)\[0\]" "print supply"
    set reads [lrepeat [expr {$stages + 1}] [list 0.0 $limit 0.0 $limit]]
    lappend lines {*}[Measures $reads 0 [format %.6g [expr {$vdd / 2.0}]] {0.0 0.0}] {*}[Printed 0]
    set text [Run $folder base.sp [Template [dict merge $circuit [dict create CONTROL [join $lines \n]]]]]
    lassign [log_values $text] values reasons
    if {![dict exists $values supply] || abs([dict get $values supply] - $vdd) > 1e-3} {
        error "trim: the lone launch's supply is not the header's $vdd V"
    }
    set transient [dict create launches [list [dict create codes $codes]] end 0.0]
    lassign [lindex [crossings [list $transient] $values $reasons] 0] rises falls
    set fallen [expr {$first + $high}]
    set base [dict create codes $codes rise [lmap time $rises {expr {$time - $first}}] \
        fall [lmap time $falls {expr {$time - $fallen}}] \
        start [expr {1e12 * [dict get $values start_0] - $first}] \
        finish [expr {1e12 * [dict get $values finish_0] - $fallen}]]
    return [list $base [dict get $values end1]]
}

# MEASUREMENT
# Runs the bench: the lone launch, then every code in one deck. Returns the figures
# as {name value} pairs and writes the delay table to folder.
proc ::vernier::trim::measure {header netlists folder figures limit} {
    check_probes $netlists tdc [concat s0 [probes]]
    check_converter $netlists
    set vdd [supply $header]
    set work [::vernier::spice::folder [file join $folder worker0]]
    set before [cpu]
    set circuit [Circuit $header $netlists [Levels $vdd [pattern 0]]]
    dict set circuit NODESETS [Nodesets $work $circuit]
    lassign [base $work $circuit $vdd $figures [pattern 0]] base simulated

    set codes {}
    for {set code 0} {$code <= [full]} {incr code} {
        lappend codes $code
    }
    set transients [schedule $base $figures $codes $limit]
    set lines {}
    set number 0
    set index 0
    foreach transient $transients {
        incr index
        lappend lines {*}[Control $base $transient $index $number $vdd]
        incr number [llength [dict get $transient launches]]
    }
    set text [Run $work schedule.sp [Template [dict merge $circuit [dict create CONTROL [join $lines \n]]]]]
    lassign [log_values $text] values reasons
    set crossings [crossings $transients $values $reasons]
    check_switches $transients $crossings
    set rows [delays $transients $crossings]
    write_delays [file join $folder delays.txt] $rows

    lassign [dict get [lindex $transients 0] launches] launch next
    set period [expr {[dict get $next start] - [dict get $launch start]}]
    foreach transient $transients {
        set simulated [expr {$simulated + 1e-12 * [dict get $transient end]}]
    }
    return [list {*}[figures [steps $rows]] high_ps [dict get $launch high] period_ps $period \
        transients [llength $transients] launches $number simulated_ns [expr {1e9 * $simulated}] \
        cpu_s [expr {[cpu] - $before}]]
}

# CHECK
# The boundary shift of one stage between two codes, bisected in normal mode, against
# the bench's reading of the same step. The other stages keep the codes they had in
# the bench's launch at the lower code.

# The step the bench read at stage and code (the code of the stage's largest step
# when code is empty), from its delay table: {code step}.
proc ::vernier::trim::reading {path stage code} {
    variable stages
    if {![string is integer -strict $stage] || $stage < 0 || $stage >= $stages} {
        error "trim: no stage '$stage'"
    }
    set picked ""
    foreach row [steps [read_delays $path]] {
        lassign $row rowStage rowCode step
        if {$rowStage != $stage} {
            continue
        }
        if {$code eq "" ? ($picked eq "" || abs($step) > abs([lindex $picked 1])) : $rowCode == $code} {
            set picked [list $rowCode $step]
        }
    }
    if {$picked eq ""} {
        error "trim: no step of stage $stage from code $code in $path"
    }
    return $picked
}

# Control lines that read q of stage at input time probe (a vector, s) into decision:
# 1 (start ahead, above the boundary), 0 or 2 (unresolved).
proc ::vernier::trim::Read {stage vdd} {
    variable low
    variable high
    variable step
    variable ramp
    variable launch
    set stop [list 0 0 \$&edge_a 0 \$&edge_b $vdd]
    return [list "let edge_a = [Picoseconds [expr {$launch - $ramp / 2.0}]] + probe" \
        "let edge_b = [Picoseconds [expr {$launch + $ramp / 2.0}]] + probe" "alter @vstop\[pwl\] = \[ $stop \]" \
        "tran [Picoseconds $step] \$&until 0 [Picoseconds $step]" \
        "meas tran qread find v(q$stage) at=\$&readtime" \
        "let decision = 2" \
        [format "if qread lt %.6g" [expr {$low * $vdd}]] "let decision = 0" end \
        [format "if qread gt %.6g" [expr {$high * $vdd}]] "let decision = 1" end \
        "let runs = runs + 1"]
}

# Control lines that bisect the boundary of stage at code from the bracket
# guess +- spread and print it as boundary_CODE (s). The bracket moves out, doubling,
# while both ends agree; an unresolved read is taken as the boundary only inside a
# bracket of the plan's 0.1 ps.
proc ::vernier::trim::Bisect {stage code vdd} {
    variable bits
    variable resolution
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alterparam tb$bit = [expr {($code >> $bit) & 1 ? 0 : 1}]"
    }
    lappend lines reset
    set read [Read $stage $vdd]
    lappend lines "let lo = guess - 2p" "let hi = guess + 2p" \
        "let probe = lo" {*}$read "let dlo = decision" \
        "let probe = hi" {*}$read "let dhi = decision" \
        "let tries = 0" \
        "while (dlo eq dhi) and (dlo ne 2) and (tries lt 8)" \
        "  let width = hi - lo" \
        "  if dlo eq 1" "    let hi = lo" "    let lo = lo - 2*width" "    let probe = lo" {*}$read "    let dlo = decision" \
        "  else" "    let lo = hi" "    let hi = hi + 2*width" "    let probe = hi" {*}$read "    let dhi = decision" \
        "  end" "  let tries = tries + 1" end \
        "if (dlo ne 0) or (dhi ne 1)" \
        "  echo \"Error: trim check: stage $stage at code $code reads \$&dlo at \$&lo s and \$&dhi at \$&hi s, no closed bracket\"" \
        "  quit 1" end \
        "let found = 0" \
        "while hi - lo gt [Picoseconds $resolution]" \
        "  let probe = (lo + hi)/2" {*}$read \
        "  if decision eq 2" \
        "    if hi - lo gt 0.1p" \
        "      echo \"Error: trim check: stage $stage at code $code is unresolved at \$&probe s, outside a 0.1 ps bracket\"" \
        "      quit 1" "    end" \
        "    let boundary = probe" "    let found = 1" "    let lo = probe" "    let hi = probe" \
        "  end" \
        "  if decision eq 1" "    let hi = probe" "  end" \
        "  if decision eq 0" "    let lo = probe" "  end" \
        end \
        "if found eq 0" "  let boundary = (lo + hi)/2" end \
        "let boundary_$code = boundary" "print boundary_$code"
    return $lines
}

# Runs the check in folder: one estimate, then both bisections in one ngspice
# process. Returns the boundaries (ps) at code and code + 1, and the runs.
proc ::vernier::trim::bisect {header netlists folder stage code} {
    variable stages
    variable bits
    variable ramp
    variable step
    variable resolve
    variable launch
    check_converter $netlists
    set next [expr {$stage + 1}]
    check_probes $netlists tdc [list s$next f$next q$stage]
    set vdd [supply $header]
    set folder [::vernier::spice::folder $folder]

    # NORMAL MODE
    # A power-up clear until 30 ps, and start and stop together at launch. Each read
    # moves stop by alter, which spares it the reset that a param needs; the edge
    # is early, since a value passed to alter keeps 6 digits.
    set waves [Levels $vdd [pattern [expr {$stage % 2 ? [full] - $code : $code}]]]
    dict set waves cal 0
    dict set waves clear "$vdd [Picoseconds 25] $vdd [Picoseconds 35] 0"
    set edge "0 [Picoseconds [expr {$launch - $ramp / 2.0}]] 0 [Picoseconds [expr {$launch + $ramp / 2.0}]] $vdd"
    dict set waves start $edge
    dict set waves stop $edge
    set params ".param"
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set waves trimb${stage}_$bit "{$vdd*tb$bit}"
        append params " tb$bit=[expr {($code >> $bit) & 1 ? 0 : 1}]"
    }
    set circuit [Circuit $header $netlists $waves]
    dict set circuit SOURCES "$params\n[dict get $circuit SOURCES]"
    set before [cpu]
    dict set circuit NODESETS [Nodesets $folder $circuit]

    # Vectors made before the first transient live in the constants plot, where a
    # later let updates them; one made after it is lost at the next reset.
    set lines {}
    foreach name [list runs guess readtime until probe edge_a edge_b decision lo hi dlo dhi tries width found boundary \
            boundary_$code boundary_[expr {$code + 1}]] {
        lappend lines "let $name = 0"
    }

    # ESTIMATE
    # The boundary lies near the input at which both chain edges reach the stage's
    # outputs together; q is read resolve after the start edge arrives there.
    set limit [expr {$launch + 4000.0 + 4.0 * $next * 300.0}]
    lappend lines "let runs = 1" \
        [format "stop when v(xtdc.f%d) > %.6g" $next [expr {0.9 * $vdd}]] \
        "tran [Picoseconds $step] [Picoseconds $limit] 0 [Picoseconds $step]" \
        "if time\[length(time)-1\] < [Picoseconds [expr {$limit - $step}]]" "delete all" \
        [format "stop when v(xtdc.s%d) > %.6g" $next [expr {0.9 * $vdd}]] resume end "delete all" \
        [format "meas tran s_at when v(xtdc.s%d)=%.6g rise=1" $next [expr {$vdd / 2.0}]] \
        [format "meas tran f_at when v(xtdc.f%d)=%.6g rise=1" $next [expr {$vdd / 2.0}]] \
        "let guess = s_at - f_at" "let readtime = s_at + [Picoseconds $resolve]" \
        "let until = readtime + [Picoseconds [expr {2.0 * $step}]]" "print guess readtime"
    lappend lines {*}[Bisect $stage $code $vdd] {*}[Bisect $stage [expr {$code + 1}] $vdd] "print runs"
    set text [Run $folder check.sp [Template [dict merge $circuit [dict create CONTROL [join $lines \n]]]]]
    lassign [log_values $text] values reasons
    if {[dict size $reasons] > 0} {
        dict for {name reason} $reasons {
            error "trim: measure $name of the check failed: $reason"
        }
    }
    foreach name [list boundary_$code boundary_[expr {$code + 1}] runs] {
        if {![dict exists $values $name]} {
            error "trim: the check printed no $name"
        }
    }
    return [list [expr {1e12 * [dict get $values boundary_$code]}] \
        [expr {1e12 * [dict get $values boundary_[expr {$code + 1}]]}] \
        [expr {int([dict get $values runs])}] [expr {[cpu] - $before}]]
}

# {name value} pairs of the check, and whether the shift and the reading agree.
# A longer fast delay makes the start edge win at a smaller input time, so the
# boundary moves down by the step.
proc ::vernier::trim::compare {stage code reading lower upper} {
    variable agreement
    set shift [expr {$lower - $upper}]
    set difference [expr {$shift - $reading}]
    set figures [list check_stage $stage check_code $code bench_step_ps $reading \
        boundary_low_ps $lower boundary_high_ps $upper boundary_shift_ps $shift difference_ps $difference]
    return [list $figures [expr {abs($difference) <= $agreement}]]
}
