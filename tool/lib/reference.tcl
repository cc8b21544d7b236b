# the RDC step as the sizing computes it
source [file join [file dirname [file normalize [info script]]] size_rdc.tcl]

namespace eval ::vernier::reference {
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] decks]
    variable bits 10

    # TIMING (ps)
    variable edge 20.0          ;# 50% point of cal_edge in every run
    variable ramp 20.0          ;# full swing of cal_edge and sample_clk
    variable read 2000.0        ;# from the sample edge to the read of both flip-flops
    variable step 5.0           ;# largest time step
    variable release 40.0       ;# 50% point of clear's fall in a normal-mode run
    variable resolution 0.1     ;# closed bracket of a boundary
    variable agreement 0.2      ;# ports against arrivals
    variable spread 32.0        ;# first probes either side of the arrival at code 0
    variable seed 1             ;# of the count's sample phases

    # A read between these fractions of vdd is unresolved. Near its boundary the
    # extracted flip-flop's master takes hundreds of ps to resolve (its clock-to-q
    # delay grows by about 170 ps per decade closer to the boundary at typical, from
    # its schematic, and read 1 ns after the edge it still left two reads 0.05 ps
    # apart unresolved at slow), so the read waits 2 ns, as the bus that reads the
    # flip-flops would, and an unresolved read must lie inside a closed bracket.
    variable low 0.2
    variable high 0.8

    # Nets driven by the bench's sources, left out of the nodesets
    variable driven {vdd cal rdc_cal start stop clear cal_edge sample_clk
        rdcb0 rdcb1 rdcb2 rdcb3 rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9}
    variable spice [dict create]
}

# CODES
# {label code}: zero, each single bit and the full code.
proc ::vernier::reference::codes {} {
    variable bits
    set codes [list [list zero 0]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend codes [list b$bit [expr {1 << $bit}]]
    }
    lappend codes [list full [expr {(1 << $bits) - 1}]]
    return $codes
}

# DECISIONS
# 0, 1 or unresolved for a flip-flop output read at vdd.
proc ::vernier::reference::decision {value vdd} {
    variable low
    variable high
    if {$value <= $low * $vdd} {
        return 0
    }
    if {$value >= $high * $vdd} {
        return 1
    }
    return unresolved
}

proc ::vernier::reference::Describe {search} {
    return "the [dict get $search flipflop] flip-flop on the [dict get $search edge] edge at code [dict get $search label]"
}

# A boundary search of one flip-flop on one edge at one code. Times are in ps from
# the start of a run. first and second are the first two probes; the search
# widens outward by doubling steps while both read alike, never past the limits.
# before and after are the latest time read before the boundary and the earliest
# read after it.
proc ::vernier::reference::search {label code flipflop edge first second minimum maximum} {
    return [dict create label $label code $code flipflop $flipflop edge $edge \
        first $first second $second reach [expr {$second - $first}] \
        before {} after {} unresolved {} minimum $minimum maximum $maximum]
}

# The sample times to simulate next and the search as it stands after choosing
# them. No times means the bracket is closed.
proc ::vernier::reference::next {search} {
    variable resolution
    set before [dict get $search before]
    set after [dict get $search after]

    # An unresolved read is read again half the resolution either side of it,
    # where no read has decided yet
    set unresolved [dict get $search unresolved]
    if {$unresolved ne ""} {
        set times {}
        foreach time [list [expr {$unresolved - $resolution / 2.0}] [expr {$unresolved + $resolution / 2.0}]] {
            if {($before eq "" || $time > $before) && ($after eq "" || $time < $after)} {
                lappend times $time
            }
        }
        if {[llength $times] > 0} {
            return [list $times $search]
        }
    }
    if {$before eq "" && $after eq ""} {
        return [list [list [dict get $search first] [dict get $search second]] $search]
    }

    # Every read alike so far
    if {$before eq "" || $after eq ""} {
        set reach [dict get $search reach]
        set time [expr {$after eq "" ? $before + $reach : $after - $reach}]
        if {$time < [dict get $search minimum] || $time > [dict get $search maximum]} {
            error [format "reference: %s never changes between %.1f and %.1f ps" \
                [Describe $search] [dict get $search minimum] [dict get $search maximum]]
        }
        dict set search reach [expr {2.0 * $reach}]
        return [list [list $time] $search]
    }
    if {$after - $before <= $resolution + 1e-9} {
        return [list {} $search]
    }
    return [list [list [expr {($before + $after) / 2.0}]] $search]
}

# The search after a read of value at time. Before its boundary a flip-flop reads
# 0 on the rising edge and 1 on the falling edge. An unresolved read is kept
# until the reads either side of it decide; a second one fails.
proc ::vernier::reference::record {search time value vdd} {
    variable resolution
    set decision [decision $value $vdd]
    set early [expr {[dict get $search edge] eq "rise" ? 0 : 1}]
    set before [dict get $search before]
    set after [dict get $search after]
    set where [format "%s at %.4f ps" [Describe $search] $time]
    if {$decision eq "unresolved"} {
        if {($before ne "" && $time <= $before) || ($after ne "" && $time >= $after)} {
            error [format "reference: %s reads %.3f V, unresolved outside its bracket %s to %s ps" \
                $where $value [End $before] [End $after]]
        }
        if {[dict get $search unresolved] ne ""} {
            error [format "reference: %s reads %.3f V, unresolved again within %g ps of the unresolved read at %.4f ps" \
                $where $value $resolution [dict get $search unresolved]]
        }
        dict set search unresolved $time
        return $search
    }
    if {$decision == $early} {
        if {$after ne "" && $time >= $after} {
            error [format "reference: %s reads %d, but %d at %.4f ps before it" $where $decision [expr {1 - $decision}] $after]
        }
        if {$before eq "" || $time > $before} {
            dict set search before $time
        }
    } else {
        if {$before ne "" && $time <= $before} {
            error [format "reference: %s reads %d, but %d at %.4f ps after it" $where $decision [expr {1 - $decision}] $before]
        }
        if {$after eq "" || $time < $after} {
            dict set search after $time
        }
    }
    set unresolved [dict get $search unresolved]
    set before [dict get $search before]
    set after [dict get $search after]
    if {$unresolved ne "" && (($before ne "" && $unresolved <= $before) || ($after ne "" && $unresolved >= $after))} {
        error [format "reference: %s read unresolved at %.4f ps, outside the bracket %s to %s ps" \
            [Describe $search] $unresolved [End $before] [End $after]]
    }
    return $search
}

proc ::vernier::reference::End {time} {
    if {$time eq ""} {
        return open
    }
    return [format %.4f $time]
}

proc ::vernier::reference::boundary {search} {
    return [expr {([dict get $search before] + [dict get $search after]) / 2.0}]
}

# ROUNDS
# Runs every search to its closed bracket. Each round simulates the next probes
# of all open searches together.
proc ::vernier::reference::Rounds {simulator searches} {
    variable read
    variable step
    while {1} {
        set runs {}
        set owners {}
        set index 0
        foreach search $searches {
            lassign [next $search] times search
            lset searches $index $search
            foreach time $times {
                lappend runs [dict create kind sample label [dict get $search label] \
                    code [dict get $search code] edge [dict get $search edge] \
                    flipflop [dict get $search flipflop] time $time until [expr {$time + $read + $step}]]
                lappend owners $index
            }
            incr index
        }
        if {[llength $runs] == 0} {
            return $searches
        }
        foreach run $runs owner $owners result [{*}$simulator runs $runs] {
            set search [lindex $searches $owner]
            lset searches $owner [record $search [dict get $run time] \
                [dict get $result [dict get $run flipflop]] [dict get $result vdd]]
        }
    }
}

# ARRIVALS
# The crossing times (ps) of both chain inputs for every code on both edges, as
# {vdd {label {edge {start time stop time}}}}. Each run stops once f_out has nearly
# settled, and a crossing outside the high time of cal_edge, less the read, fails.
proc ::vernier::reference::arrivals {simulator period} {
    variable edge
    variable read
    set high [expr {$period / 2.0}]
    set vdd [{*}$simulator start]
    set runs {}
    foreach pair [codes] {
        lassign $pair label code
        foreach direction {rise fall} {
            lappend runs [dict create kind arrival label $label code $code edge $direction \
                until [expr {$edge + $high}]]
        }
    }
    set arrivals [dict create]
    foreach run $runs result [{*}$simulator runs $runs] {
        foreach flipflop {start stop} {
            set time [dict get $result $flipflop]
            if {$time <= $edge || $time >= $edge + $high - $read} {
                error [format "reference: the %s input crosses at %.1f ps on the %s edge at code %s, outside the high time" \
                    $flipflop $time [dict get $run edge] [dict get $run label]]
            }
            dict set arrivals [dict get $run label] [dict get $run edge] $flipflop $time
        }
    }
    return [list $vdd $arrivals]
}

# Figures from the arrivals alone: each single bit and the full code on the rising
# edge, stop less start less the same at code 0, with the step and range they give.
proc ::vernier::reference::arrival_figures {arrivals} {
    set zero [expr {[dict get $arrivals zero rise stop] - [dict get $arrivals zero rise start]}]
    set figures {}
    set bits {}
    foreach pair [lrange [codes] 1 end] {
        set label [lindex $pair 0]
        set delay [expr {[dict get $arrivals $label rise stop] - [dict get $arrivals $label rise start] - $zero}]
        lappend figures arrival_${label}_ps $delay
        if {$label ne "full"} {
            lappend bits $delay
        } else {
            set range $delay
        }
    }
    lappend figures zero_arrival_ps $zero step_ps [::vernier::size::largest_gap $bits] range_ps $range
    return $figures
}

# MEASUREMENT
# Arrival times and boundaries of every code on both edges. simulator is a
# command prefix: "start" returns vdd, "runs LIST" simulates the runs and returns
# a result dict for each (arrival: start and stop crossing times in ps; sample:
# start and stop flip-flop outputs in V). period is Tcal in ps, with cal_edge high
# for its first half.
proc ::vernier::reference::measure {simulator period} {
    variable edge
    variable spread
    variable read
    set high [expr {$period / 2.0}]
    lassign [arrivals $simulator $period] vdd arrivals

    # CODE 0
    set minimum $edge
    set maximum [expr {$edge + $high - $read}]
    set searches {}
    foreach direction {rise fall} {
        foreach flipflop {start stop} {
            set time [dict get $arrivals zero $direction $flipflop]
            lappend searches [search zero 0 $flipflop $direction \
                [expr {$time - $spread}] [expr {$time + $spread}] $minimum $maximum]
        }
    }
    set searches [Rounds $simulator $searches]
    set brackets [dict create]
    foreach search $searches {
        dict set brackets zero [dict get $search edge] [dict get $search flipflop] $search
    }

    # OTHER CODES
    # Each starts from code 0's bracket moved by the change in its arrival time
    set searches {}
    foreach pair [lrange [codes] 1 end] {
        lassign $pair label code
        foreach direction {rise fall} {
            foreach flipflop {start stop} {
                set zero [dict get $brackets zero $direction $flipflop]
                set shift [expr {[dict get $arrivals $label $direction $flipflop] - [dict get $arrivals zero $direction $flipflop]}]
                lappend searches [search $label $code $flipflop $direction \
                    [expr {[dict get $zero before] + $shift}] [expr {[dict get $zero after] + $shift}] $minimum $maximum]
            }
        }
    }
    foreach search [Rounds $simulator $searches] {
        dict set brackets [dict get $search label] [dict get $search edge] [dict get $search flipflop] $search
    }

    # Boundaries in the frame of one cal_edge period, from its rising edge. A
    # falling run starts settled with cal_edge high, as at the end of the high
    # time, so its times count from the middle of the period.
    set boundaries [dict create]
    dict for {label edges} $brackets {
        dict for {direction flipflops} $edges {
            dict for {flipflop search} $flipflops {
                set time [expr {[boundary $search] - $edge}]
                if {$direction eq "fall"} {
                    set time [expr {$time + $high}]
                }
                dict set boundaries $label $direction $flipflop $time
            }
        }
    }
    return [dict create vdd $vdd period $period arrivals $arrivals boundaries $boundaries brackets $brackets]
}

# COUNT
# Phases of N samples, uniform over one period, from a fixed seed.
proc ::vernier::reference::phases {period samples seed} {
    expr {srand($seed)}
    set phases {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend phases [expr {rand() * $period}]
    }
    return $phases
}

# High from the rising to the falling boundary, in the periodic frame.
proc ::vernier::reference::High {phase rise fall period} {
    set rise [expr {$rise - floor($rise / $period) * $period}]
    set fall [expr {$fall - floor($fall / $period) * $period}]
    if {$rise <= $fall} {
        return [expr {$phase >= $rise && $phase < $fall}]
    }
    return [expr {$phase >= $rise || $phase < $fall}]
}

# Samples that read start high and stop low, each decided from the four
# boundaries {start rise, start fall, stop rise, stop fall}.
proc ::vernier::reference::count {phases boundaries period} {
    lassign $boundaries startRise startFall stopRise stopFall
    set count 0
    foreach phase $phases {
        if {[High $phase $startRise $startFall $period] && ![High $phase $stopRise $stopFall $period]} {
            incr count
        }
    }
    return $count
}

# p * Tcal and its binomial sigma, in the unit of period.
proc ::vernier::reference::sampled {count samples period} {
    set fraction [expr {double($count) / $samples}]
    return [list [expr {$fraction * $period}] \
        [expr {$period * sqrt($fraction * (1.0 - $fraction) / $samples)}]]
}

# FIGURES
# {name value} pairs in print order, from a measurement.
proc ::vernier::reference::figures {measurement samples seed} {
    set arrivals [dict get $measurement arrivals]
    set boundaries [dict get $measurement boundaries]
    set period [dict get $measurement period]
    set phases [phases $period $samples $seed]
    set zeroPorts [expr {[dict get $boundaries zero rise stop] - [dict get $boundaries zero rise start]}]
    set arrived [arrival_figures $arrivals]

    set figures {}
    set agree 0.0
    set bitDelays {}
    foreach pair [codes] {
        set label [lindex $pair 0]
        set four [list [dict get $boundaries $label rise start] [dict get $boundaries $label fall start] \
            [dict get $boundaries $label rise stop] [dict get $boundaries $label fall stop]]
        lassign [sampled [count $phases $four $period] $samples $period] sampled sigma
        if {$label eq "zero"} {
            set zeroSampled $sampled
        } else {
            set ports [expr {[lindex $four 2] - [lindex $four 0] - $zeroPorts}]
            set arrival [dict get $arrived arrival_${label}_ps]
            set agree [expr {max($agree, abs($ports - $arrival))}]
            lappend figures ports_${label}_ps $ports arrival_${label}_ps $arrival \
                count_${label}_ps [expr {$sampled - $zeroSampled}]
            if {$label ne "full"} {
                lappend bitDelays $ports
            } else {
                set range $ports
            }
        }
        lappend figures sampled_${label}_ps $sampled sigma_${label}_ps $sigma
    }
    lappend figures zero_rise_ps $zeroPorts \
        zero_fall_ps [expr {[dict get $boundaries zero fall stop] - [dict get $boundaries zero fall start]}] \
        agree_max_ps $agree step_ps [::vernier::size::largest_gap $bitDelays] range_ps $range
    return $figures
}

# Error when ports and arrivals disagree by more than the limit.
proc ::vernier::reference::judge {figures} {
    variable agreement
    set agree [dict get $figures agree_max_ps]
    if {$agree > $agreement} {
        error [format "reference: ports and arrivals differ by %.3f ps, more than %.1f ps" $agree $agreement]
    }
}

# NETLISTS
# Ports of each subcircuit defined in the files, continuation lines joined. A
# subcircuit defined twice fails, since ngspice would take one of them silently.
proc ::vernier::reference::subcircuits {paths} {
    set found [dict create]
    set where [dict create]
    foreach path $paths {
        set text [::vernier::params::text $path "reference: cannot read the netlist $path"]
        set text [regsub -all {\n\+} $text " "]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
                set name [string tolower $name]
                if {[dict exists $where $name]} {
                    error "reference: subcircuit $name is defined in [dict get $where $name] and again in $path"
                }
                set ports [lmap port $ports {expr {[string match *=* $port] ? [continue] : $port}}]
                dict set found $name $ports
                dict set where $name $path
            }
        }
    }
    return $found
}

# The cells the bench instantiates, checked port by port. Returns the stage's
# trim line count.
proc ::vernier::reference::check_cells {paths} {
    variable bits
    set found [subcircuits $paths]
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines rdcb$bit
    }
    set expected [dict create \
        rdc [list in {*}$lines out vdd vss] \
        start_unit {start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out
            cal_start_q cal_stop_q vdd vss}]
    dict for {cell ports} $expected {
        if {![dict exists $found $cell]} {
            error "reference: no subcircuit $cell in [join $paths {, }]"
        }
        if {[dict get $found $cell] ne [list {*}$ports]} {
            error "reference: $cell has ports '[dict get $found $cell]', expected '$ports'"
        }
    }
    if {![dict exists $found vernier_stage]} {
        error "reference: no subcircuit vernier_stage in [join $paths {, }]"
    }
    set ports [dict get $found vernier_stage]
    set trims [expr {[llength $ports] - 7}]
    set expected [list s_in f_in]
    for {set bit 0} {$bit < $trims} {incr bit} {
        lappend expected trimb$bit
    }
    lappend expected s_out f_out q vdd vss
    if {$trims < 1 || $ports ne $expected} {
        error "reference: vernier_stage has ports '$ports', expected s_in f_in trimb0 ... s_out f_out q vdd vss"
    }
    return $trims
}

# NGSPICE OUTPUT
proc ::vernier::reference::Finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Results of the runs of one deck from its log, numbers giving each run's number.
# Each run prints rN_NAME = VALUE for every name it owes. ngspice writes its errors
# unbuffered and the rest buffered, so an error line cannot be placed by the
# lines around it; the first run that misses a value is named with the first
# error. A missing or non-numeric value or any error line fails.
proc ::vernier::reference::results {text runs numbers} {
    variable read
    set values [dict create]
    set errors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match Error* $line]} {
            lappend errors $line
        } elseif {[regexp {^r(\d+)_(\w+) = (.*)$} $line -> number name value]} {
            if {![Finite $value]} {
                error "reference: run $number printed $name = '$value'"
            }
            dict set values $number $name $value
        }
    }
    set said [expr {[llength $errors] > 0 ? "; ngspice: [lindex $errors 0]" : ""}]
    set results {}
    foreach run $runs number $numbers {
        set result [dict create]
        foreach name {vdd end start stop} {
            if {![dict exists $values $number $name]} {
                error "reference: run $number ([Name $run]) printed no $name$said"
            }
            dict set result $name [dict get $values $number $name]
        }
        if {[dict get $run kind] eq "sample" && [dict get $result end] < [dict get $run time] + $read} {
            error [format "reference: run %d (%s) ends at %.3f ps, before its read" \
                $number [Name $run] [dict get $result end]]
        }
        lappend results $result
    }
    if {[llength $errors] > 0} {
        error "reference: ngspice: [lindex $errors 0]"
    }
    return $results
}

proc ::vernier::reference::Name {run} {
    if {[dict get $run kind] eq "arrival"} {
        return "arrival on the [dict get $run edge] edge at code [dict get $run label]"
    }
    return [format "%s flip-flop on the %s edge at code %s, sample at %.4f ps" [dict get $run flipflop] \
        [dict get $run edge] [dict get $run label] [dict get $run time]]
}

# Node voltages of the operating point in an op log, the devices' inner nodes
# left out.
proc ::vernier::reference::operating_point {text} {
    set point [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match Error* $line]} {
            error "reference: ngspice: $line"
        }
        if {[regexp {^([^\s#=]+) = (\S+)$} $line -> node value]} {
            if {![Finite $value]} {
                error "reference: the operating point has $node = '$value'"
            }
            dict set point $node $value
        }
    }
    if {![dict exists $point vdd]} {
        error "reference: ngspice printed no operating point"
    }
    return $point
}

# NGSPICE
# The simulator of measure. spice holds the deck's fixed parts, the workers'
# folders, and counts of rounds, runs and simulated time.
proc ::vernier::reference::Template {text values} {
    set pairs {}
    dict for {key value} $values {
        lappend pairs "{{$key}}" $value
    }
    set text [string map $pairs $text]
    if {[regexp {\{\{(\w+)\}\}} $text -> missing]} {
        error "reference: reference.sp needs a value for $missing"
    }
    return $text
}

proc ::vernier::reference::Picoseconds {value} {
    return [format %.6fp $value]
}

# Check the cells and make a run folder for each worker. Returns the simulator.
proc ::vernier::reference::open_spice {header netlists folder workers} {
    variable spice
    variable decks
    variable edge
    variable ramp
    if {![file readable $header]} {
        error "reference: cannot read the header $header"
    }
    set trims [check_cells $netlists]
    set folders {}
    for {set worker 0} {$worker < $workers} {incr worker} {
        lappend folders [::vernier::spice::folder [file join $folder worker$worker]]
    }
    set includes [join [lmap path $netlists {string cat ".include " [file normalize $path]}] \n]
    set stage "xstage s_out f_out [lrepeat $trims vdd] s1 f1 q0 vdd 0 vernier_stage"
    set path [file join $decks reference.sp]
    set template [::vernier::params::text $path "reference: no deck template $path"]
    set spice [dict create template $template folders $folders nodesets "" vdd "" rounds 0 runs 0 simulated 0.0 \
        values [dict create HEADER [file normalize $header] NETLISTS $includes STAGE $stage \
            EDGE_START [Picoseconds [expr {$edge - $ramp / 2.0}]] EDGE_END [Picoseconds [expr {$edge + $ramp / 2.0}]] \
            SAMPLE_START 1u SAMPLE_END 1.1u]]
    return ::vernier::reference::simulate
}

proc ::vernier::reference::simulate {command args} {
    switch -- $command {
        start {return [Start]}
        runs {return [Runs {*}$args]}
        default {error "reference: no simulator command $command"}
    }
}

proc ::vernier::reference::Deck {control} {
    variable spice
    set values [dict get $spice values]
    dict set values NODESETS [dict get $spice nodesets]
    dict set values RUNS [join $control \n]
    return [Template [dict get $spice template] $values]
}

# Run one deck in each worker's folder at once. Returns the batch's status and
# message and the text of each log.
proc ::vernier::reference::Batch {texts} {
    variable spice
    set name round[dict get $spice rounds].sp
    dict incr spice rounds
    set jobs {}
    foreach text $texts folder [lrange [dict get $spice folders] 0 [llength $texts]-1] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [dict create folder $folder deck $name names {}]
    }
    set status [catch {::vernier::spice::batch $jobs [llength $jobs]} message]
    set logs {}
    foreach job $jobs {
        set log [file join [dict get $job folder] [file rootname $name].out]
        lappend logs [::vernier::params::text $log "reference: ngspice left no log $log ($message)"]
    }
    return [list $status $message $logs]
}

# The operating point with cal_edge low at code 0. It becomes the nodesets of
# every later run, which spares each run its own gmin stepping.
proc ::vernier::reference::Start {} {
    variable spice
    variable driven
    lassign [Batch [list [Deck {op "print all"}]]] status message logs
    set point [operating_point [lindex $logs 0]]
    if {$status} {
        error $message
    }
    set lines {}
    dict for {node value} $point {
        if {$node ni $driven} {
            lappend lines [format ".nodeset v(%s)=%.9g" $node $value]
        }
    }
    dict set spice nodesets [join $lines \n]
    dict set spice vdd [dict get $point vdd]
    return [dict get $spice vdd]
}

# A source's pwl points: from, then a ramp centred on at to to.
proc ::vernier::reference::Ramp {from to at} {
    variable ramp
    return [format "\[ 0 %g %s %g %s %g \]" $from [Picoseconds [expr {$at - $ramp / 2.0}]] \
        $from [Picoseconds [expr {$at + $ramp / 2.0}]] $to]
}

# Control lines of one run, numbered index. A run's mode sets cal and rdc_cal
# (RDC calibration where it names none). In normal mode the pins carry the edges
# at start_pin and stop_pin, and clear is high at the operating point and falls at
# release, because with clear low both hold latches have two stable states.
proc ::vernier::reference::Control {run index} {
    variable spice
    variable step
    variable read
    variable bits
    variable edge
    variable ramp
    variable release
    set vdd [dict get $spice vdd]
    set direction [dict get $run edge]
    set mode [expr {[dict exists $run mode] ? [dict get $run mode] : "rdc"}]
    if {$mode ni {normal vc rdc}} {
        error "reference: no mode $mode"
    }
    set before [expr {$direction eq "rise" ? 0.0 : $vdd}]
    set lines [list "destroy all" "delete all" \
        "save v(vdd) v(s_out) v(f_out) v(cal_start_q) v(cal_stop_q)" \
        [format "alter @vcal\[dc\] = %g" [expr {$mode eq "normal" ? 0.0 : $vdd}]] \
        [format "alter @vrdccal\[dc\] = %g" [expr {$mode eq "rdc" ? $vdd : 0.0}]]]
    if {$mode eq "normal"} {
        set waves [dict create edge [Ramp 0 0 $edge] clear [Ramp $vdd 0 $release] \
            start [Ramp $before [expr {$vdd - $before}] [dict get $run start_pin]] \
            stop [Ramp $before [expr {$vdd - $before}] [dict get $run stop_pin]]]
    } else {
        set waves [dict create edge [Ramp $before [expr {$vdd - $before}] $edge] \
            clear [Ramp 0 0 $release] start [Ramp 0 0 $edge] stop [Ramp 0 0 $edge]]
    }
    dict for {source wave} $waves {
        lappend lines "alter @v$source\[pwl\] = $wave"
    }
    set code [dict get $run code]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines [format "alter @vrdcb%d\[dc\] = %g" $bit [expr {($code >> $bit) & 1 ? 0.0 : $vdd}]]
    }

    # An arrival run has its sample edge after its end and stops once both chain
    # inputs have nearly settled, whichever comes last
    set until [dict get $run until]
    set sample [expr {[dict get $run kind] eq "arrival" ? $until + 1000.0 : [dict get $run time]}]
    lappend lines "alter @vsample\[pwl\] = [Ramp 0 $vdd $sample]"
    if {[dict get $run kind] eq "arrival"} {
        set settled [expr {$direction eq "rise" ? [format "> %.6g" [expr {0.9 * $vdd}]] : [format "< %.6g" [expr {0.1 * $vdd}]]}]
        lappend lines "stop when v(s_out) $settled when v(f_out) $settled"
    }
    lappend lines "tran [Picoseconds $step] [Picoseconds $until] 0 [Picoseconds $step]" \
        "let r${index}_vdd = v(vdd)\[0\]" \
        "let r${index}_end = time\[length(time)-1\]*1e12"
    if {[dict get $run kind] eq "arrival"} {
        set half [format %.6g [expr {$vdd / 2.0}]]
        foreach flipflop {start stop} node {s_out f_out} {
            lappend lines "meas tran m${index}_$flipflop when v($node)=$half $direction=1" \
                "let r${index}_$flipflop = m${index}_$flipflop*1e12"
        }
    } else {
        set at [Picoseconds [expr {[dict get $run time] + $read}]]
        foreach flipflop {start stop} node {cal_start_q cal_stop_q} {
            lappend lines "meas tran m${index}_$flipflop find v($node) at=$at" \
                "let r${index}_$flipflop = m${index}_$flipflop"
        }
    }
    lappend lines "print r${index}_vdd r${index}_end r${index}_start r${index}_stop"
    return $lines
}

# Simulate a list of runs, dealt to the workers longest first onto the least
# loaded. Returns a result dict for each run, in order.
proc ::vernier::reference::Runs {runs} {
    variable spice
    set workers [llength [dict get $spice folders]]
    set loads [lrepeat $workers 0.0]
    set dealt [lrepeat $workers {}]
    set order [lsort -real -decreasing -indices [lmap run $runs {dict get $run until}]]
    foreach index $order {
        set least 0
        for {set worker 1} {$worker < $workers} {incr worker} {
            if {[lindex $loads $worker] < [lindex $loads $least]} {
                set least $worker
            }
        }
        lset loads $least [expr {[lindex $loads $least] + [dict get [lindex $runs $index] until]}]
        lset dealt $least [concat [lindex $dealt $least] $index]
    }

    set base [dict get $spice runs]
    set texts {}
    set groups {}
    foreach indexes $dealt {
        if {[llength $indexes] == 0} {
            continue
        }
        set indexes [lsort -integer $indexes]
        set control {}
        foreach index $indexes {
            lappend control {*}[Control [lindex $runs $index] [expr {$base + $index}]]
        }
        lappend texts [Deck $control]
        lappend groups $indexes
    }
    lassign [Batch $texts] status message logs

    set results [lrepeat [llength $runs] {}]
    foreach indexes $groups log $logs {
        set group [lmap index $indexes {lindex $runs $index}]
        set numbers [lmap index $indexes {expr {$base + $index}}]
        foreach index $indexes result [results $log $group $numbers] {
            lset results $index $result
            dict set spice simulated [expr {[dict get $spice simulated] + [dict get $result end]}]
        }
    }
    if {$status} {
        error $message
    }
    dict incr spice runs [llength $runs]
    return $results
}

# Rounds, runs and simulated ns so far.
proc ::vernier::reference::cost {} {
    variable spice
    return [list [dict get $spice rounds] [dict get $spice runs] [expr {[dict get $spice simulated] / 1000.0}]]
}
