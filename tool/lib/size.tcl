# Sizes the Vernier stage from the fitted corner models: chain inverters, slow load,
# trim bank and sampler. The equations are set out in doc/tdc.rst.

namespace eval ::vernier::size {
    # BOUNDS (ps)
    variable lsb_floor 11.0          ;# calibrated LSB the raw LSB must exceed
    variable sigmas 4.0              ;# sigmas of stage mismatch on top of it
    variable unit_min 1.1            ;# mean trim unit at the slowest corner
    variable unit_max 1.35
    variable step_max 1.6            ;# largest single trim step at the slowest corner
    variable trim_step_limit ""      ;# max of the specification's trim_step row, set by the caller

    # TARGETS
    variable unit_target 1.225       ;# middle of the window
    variable model_margin 0.1        ;# on the raw LSB bound, for the model error

    # DRAWING LIMITS (um)
    variable unit_w_min 0.3          ;# narrowest trim finger with a contact
    variable load_finger_max 2.7     ;# tallest slow-load finger in the n row
    variable out_wn 0.3
    variable out_wp 0.6
    variable length 0.13

    # Chain scales tried, cheapest first: {slow fast} times a 1.0/2.0 um inverter
    variable scales {{1 1} {1.5 1} {2 1} {2.5 1} {2 1.5} {2.5 1.5} {2.5 2}}
}

# WIRING
# Capacitance to substrate per um2 and per um of edge, from the nominal section of
# the kit's Magic extraction rules (aF), for each layer of the wire report.
proc ::vernier::size::wire_rules {techfile} {
    set text [::vernier::params::text $techfile "size: cannot read the kit's extraction rules $techfile"]
    set rules [dict create]
    foreach {layer type} {poly allpoly metal1 allm1 metal2 allm2} {
        foreach {kind key} {area defaultareacap perimeter defaultperimeter} {
            if {![regexp -line "^\\s*$key\\s+$type\\s+\\S+\\s+(\\S+)\\s*$" $text -> value]
                    || ![string is double -strict $value]} {
                error "size: no $key for $type in $techfile"
            }
            dict set rules $layer $kind $value
        }
    }
    return $rules
}

# Chain-wire capacitance (fF) of each net from the layout's wire report. A stage's
# s_out and the next stage's s_in are one net, so s_in is added to s_out.
proc ::vernier::size::wire_caps {report rules} {
    set lines [split [::vernier::params::text $report "size: cannot read the wire report $report (run make first)"] \n]
    set caps [dict create s_in 0 s_mid 0 s_out 0 f_in 0 f_mid 0 f_out 0]
    set count 0
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[llength $line] != 4} {
            error "size: $report: cannot read '$line'"
        }
        lassign $line net layer length width
        if {![dict exists $caps $net] || ![dict exists $rules $layer]
                || ![string is double -strict $length] || ![string is double -strict $width]} {
            error "size: $report: cannot read '$line'"
        }
        set area [dict get $rules $layer area]
        set perimeter [dict get $rules $layer perimeter]
        dict set caps $net [expr {[dict get $caps $net]
            + ($length * $width * $area + 2.0 * ($length + $width) * $perimeter) / 1000.0}]
        incr count
    }
    if {$count == 0} {
        error "size: $report holds no wires"
    }
    foreach chain {s f} {
        dict set caps ${chain}_out [expr {[dict get $caps ${chain}_out] + [dict get $caps ${chain}_in]}]
    }
    return $caps
}

# Chain-wire capacitance (fF) of each net from Magic's extracted netlist of the stage:
# every capacitor on a piece of a chain net (NET or NET__*) counts. One between two
# chain nets counts half on each, since both edges fall together in the bench and
# pass each other during a conversion, where it counts somewhere between nothing and
# in full. s_in is added to s_out as above.
proc ::vernier::size::extracted_caps {netlist} {
    set lines [split [::vernier::params::text $netlist "size: cannot read the extracted netlist $netlist (run signoff extract)"] \n]
    set caps [dict create s_in 0 s_mid 0 s_out 0 f_in 0 f_mid 0 f_out 0]
    set found [dict create]
    foreach line $lines {
        if {![string match {[Cc]*} $line]} continue
        if {[llength $line] < 4} {
            error "size: $netlist: cannot read '$line'"
        }
        lassign $line name first second value
        if {![string is double -strict $value]} {
            error "size: $netlist: capacitor $name has value '$value'"
        }
        set nets {}
        foreach node [list $first $second] {
            set net ""
            regexp {^([a-z]+_[a-z]+)(__.*)?$} $node -> net
            if {[dict exists $caps $net]} {
                lappend nets $net
            }
        }
        set share [expr {[llength $nets] == 2 && [lindex $nets 0] ne [lindex $nets 1] ? 0.5 : 1.0}]
        foreach net $nets {
            dict set caps $net [expr {[dict get $caps $net] + $share * $value * 1e15}]
            dict set found $net 1
        }
    }
    foreach net {s_mid f_mid s_out f_out} {
        if {![dict exists $found $net]} {
            error "size: $netlist has no capacitance on $net"
        }
    }
    foreach chain {s f} {
        dict set caps ${chain}_out [expr {[dict get $caps ${chain}_out] + [dict get $caps ${chain}_in]}]
    }
    return $caps
}

# STAGE
# Slow and fast delays (ps) of the measured stage of the bench, with the chain
# wiring and a trim code, every gate load as single fingers.
proc ::vernier::size::stage {model params wires {code 0}} {
    return [::vernier::model::stage $model $params wires $wires code $code fingers extracted]
}

# Sigma of ts - tf at a corner for the given sizes, from the mismatch runs of the
# model file whose chain inverters are nearest in width (the stage of the params
# file, or one of its slow-chain scalings). The runs have no wiring. Each chain's
# sigma is then taken proportional to its delay, wiring included, and to 1/sqrt of
# its inverter width (Pelgrom), and the two chains are independent.
proc ::vernier::size::sigma {model params {wires {}}} {
    set get ::vernier::params::get
    set best ""
    foreach stage $::vernier::model::sigmaStages {
        if {$stage eq "minimum"} continue
        set distance [expr {abs(log([dict get $model ${stage}_slow_wn] / [{*}$get $params slow_wn]))
            + abs(log([dict get $model ${stage}_fast_wn] / [{*}$get $params fast_wn]))}]
        if {$best eq "" || $distance < $bestDistance - 1e-9} {
            set best $stage
            set bestDistance $distance
        }
    }
    set sampled [dict create]
    foreach name $::vernier::model::sizeNames {
        dict set sampled $name [dict get $model ${best}_$name]
    }
    set sampled [dict merge $params $sampled]
    set then [stage $model $sampled {}]
    set now [stage $model $params $wires]
    set total 0.0
    foreach chain {slow fast} figure {ts tf} {
        set scale [expr {[dict get $now $chain] / [dict get $then $chain]
            * sqrt([dict get $sampled ${chain}_wn] / [{*}$get $params ${chain}_wn])}]
        set total [expr {$total + ([dict get $model ${best}_${figure}_sigma_ps] * $scale) ** 2}]
    }
    return [expr {sqrt($total)}]
}

# FIGURES
# Everything the bounds need at one corner: stage delays, raw LSB, sigma, the step
# of each bit, the mean unit and the largest single step (and with bit 0 removed).
proc ::vernier::size::figures {model params wires} {
    set bits [::vernier::params::get $params trim_bits]
    set base [stage $model $params $wires 0]
    set all [stage $model $params $wires [expr {(1 << $bits) - 1}]]
    set steps {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set one [stage $model $params $wires [expr {1 << $bit}]]
        lappend steps [expr {[dict get $one fast] - [dict get $base fast]}]
    }
    set codes [expr {(1 << $bits) - 1}]
    return [dict create \
        ts [dict get $base slow] tf [dict get $base fast] \
        lsb [expr {[dict get $base slow] - [dict get $base fast]}] \
        sigma [sigma $model $params $wires] \
        steps $steps \
        unit [expr {([dict get $all fast] - [dict get $base fast]) / $codes}] \
        range [expr {[dict get $all fast] - [dict get $base fast]}] \
        step_max [largest_step $steps] \
        fault_step_max [largest_step [lreplace $steps 0 0 0.0]]]
}

# Largest change of delay between adjacent codes, from the bit steps added up.
proc ::vernier::size::largest_step {steps} {
    set largest ""
    set previous 0.0
    for {set code 1} {$code < (1 << [llength $steps])} {incr code} {
        set delay 0.0
        for {set bit 0} {$bit < [llength $steps]} {incr bit} {
            if {($code >> $bit) & 1} {
                set delay [expr {$delay + [lindex $steps $bit]}]
            }
        }
        set step [expr {abs($delay - $previous)}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
        }
        set previous $delay
    }
    return $largest
}

# BOUNDS
# corners is a dict of corner name to figures, the crossings included; fastest and
# slowest name the picks among the locked corners, which locked lists. The raw LSB
# is held at every locked corner, where the specification is judged, and the range
# at every corner, crossings included; each is reported at the corner with the least
# margin. The unit, the step and the fault are held at the slowest corner. Returns a
# list of {bound value limit verdict} rows, verdict "ok" or "missed".
proc ::vernier::size::check {corners fastest slowest {locked {}}} {
    variable lsb_floor
    variable sigmas
    variable unit_min
    variable unit_max
    variable step_max
    variable trim_step_limit
    foreach name [list $fastest $slowest] {
        if {![dict exists $corners $name]} {
            error "size: no figures for corner '$name'"
        }
    }
    if {![string is double -strict $trim_step_limit]} {
        error "size: no trim_step limit from the specification"
    }
    set slow [dict get $corners $slowest]
    if {[llength $locked] == 0} {
        set locked [dict keys $corners]
    }
    set lockedCorners [dict filter $corners script {name figures} {expr {$name in $locked}}]
    set rows {}
    lassign [Worst $lockedCorners {
        list [dict get $figures lsb] [expr {$lsb_floor + $sigmas * [dict get $figures sigma]}]
    }] name value need
    lappend rows [Row "raw LSB at $name >= 11 + 4 sigma" $value $need >=]
    lappend rows [Row "mean trim unit at $slowest >= $unit_min" [dict get $slow unit] $unit_min >=]
    lappend rows [Row "mean trim unit at $slowest <= $unit_max" [dict get $slow unit] $unit_max <=]
    lappend rows [Row "largest trim step at $slowest <= $step_max" [dict get $slow step_max] $step_max <=]
    lassign [Worst $corners {
        list [dict get $figures range] \
            [expr {[dict get $figures lsb] - $lsb_floor + $sigmas * [dict get $figures sigma]}]
    }] name value need
    lappend rows [Row "trim range at $name >= LSB - 11 + 4 sigma" $value $need >=]
    lappend rows [Row "trim_lsb_removed fault: largest step at $slowest > $trim_step_limit" \
        [dict get $slow fault_step_max] $trim_step_limit >]
    return $rows
}

# The corner whose {value need} from the script has the least value - need, as
# {corner value need}. The script sees figures and the caller's variables.
proc ::vernier::size::Worst {corners script} {
    set worst ""
    dict for {name figures} $corners {
        lassign [uplevel 1 [list set figures $figures] \; $script] value need
        foreach number [list $value $need] {
            if {![string is double -strict $number]} {
                error "size: corner $name has no numeric value ('$number')"
            }
        }
        if {$worst eq "" || $value - $need < $margin} {
            set worst [list $name $value $need]
            set margin [expr {$value - $need}]
        }
    }
    if {$worst eq ""} {
        error "size: no corner figures"
    }
    return $worst
}

proc ::vernier::size::Row {bound value limit sense} {
    foreach number [list $value $limit] {
        if {![string is double -strict $number]} {
            error "size: '$bound' has no numeric value ('$number')"
        }
    }
    set met [expr "\$value $sense \$limit"]
    return [list $bound $value $limit [expr {$met ? "ok" : "missed"}]]
}

proc ::vernier::size::missed {rows} {
    return [lmap row $rows {expr {[lindex $row 3] eq "missed" ? [lindex $row 0] : [continue]}}]
}

# SIZING
# Sizes for one chain scale and bit count: the sampler and inverters follow the
# scale, the trim length is bisected on a 10 nm grid (so that the gate centres stay on
# the 5 nm drawing grid) for the unit target at the slowest corner, and
# the slow load for the raw LSB target at every locked corner, three times over because the
# sigma and the idle bank move with both.
proc ::vernier::size::candidate {models wires slowest locked scale bits} {
    variable unit_w_min
    variable load_finger_max
    variable out_wn
    variable out_wp
    variable length
    variable unit_target
    lassign $scale slow_scale fast_scale
    set params [dict create \
        slow_wn [expr {1.0 * $slow_scale}] slow_wp [expr {2.0 * $slow_scale}] \
        fast_wn [expr {1.0 * $fast_scale}] fast_wp [expr {2.0 * $fast_scale}] \
        chain_l $length slow_load_w 20.0 slow_load_ng 1 slow_load_l $length \
        trim_bits $bits trim_unit_w [Round [expr {$unit_w_min * $fast_scale}] 0.01] trim_l 0.22 \
        nand_wn [Round [expr {$fast_scale}] 0.01] nand_wp [Round [expr {0.5 * $fast_scale}] 0.01] nand_l $length \
        out_wn $out_wn out_wp $out_wp out_l $length]
    set slowModel [dict get $models $slowest]
    set lmin [dict get $slowModel gate_length_min]
    set lmax [dict get $slowModel gate_length_max]
    for {set pass 0} {$pass < 3} {incr pass} {
        set trim_l [Bisect $lmin $lmax 0.01 {
            dict set params trim_l $x
            dict get [figures $slowModel $params $wires] unit
        } $unit_target]
        dict set params trim_l $trim_l
        set load [Bisect 1.0 [expr {40.0 * $slow_scale}] 0.1 {
            dict set params slow_load_w $x
            LsbMargin [LsbFigures $models $params $wires $locked] $locked
        } 0.0]
        dict set params slow_load_w $load
        dict set params slow_load_ng [expr {int(ceil($load / $load_finger_max))}]
    }
    return $params
}

# Least margin over the locked corners of the raw LSB above (11 ps + 4 sigma) times
# one plus the model margin. corners maps a corner to figures holding lsb and sigma.
proc ::vernier::size::LsbMargin {corners locked} {
    variable lsb_floor
    variable sigmas
    variable model_margin
    set least ""
    foreach name $locked {
        if {![dict exists $corners $name]} {
            error "size: no figures for corner '$name'"
        }
        set figures [dict get $corners $name]
        set margin [expr {[dict get $figures lsb]
            - (1.0 + $model_margin) * ($lsb_floor + $sigmas * [dict get $figures sigma])}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# Raw LSB and sigma alone at every locked corner, for the slow-load bisection.
proc ::vernier::size::LsbFigures {models params wires locked} {
    set corners [dict create]
    foreach name $locked {
        set model [dict get $models $name]
        set base [stage $model $params $wires 0]
        dict set corners $name [dict create lsb [expr {[dict get $base slow] - [dict get $base fast]}] \
            sigma [sigma $model $params $wires]]
    }
    return $corners
}

# Smallest x on a grid in [low, high] at which the script's value reaches target,
# for a script that rises with x. The script sees x and the caller's variables.
proc ::vernier::size::Bisect {low high grid script target} {
    set low [Round $low $grid]
    set high [Round $high $grid]
    set x $high
    set top [uplevel 1 [list set x $x] \; $script]
    set x $low
    set bottom [uplevel 1 [list set x $x] \; $script]
    if {$bottom >= $target} {
        return $low
    }
    if {$top < $target} {
        return $high
    }
    for {set count 0} {$count < 40 && $high - $low > $grid * 1.5} {incr count} {
        set x [Round [expr {($low + $high) / 2.0}] $grid]
        if {[uplevel 1 [list set x $x] \; $script] >= $target} {
            set high $x
        } else {
            set low $x
        }
    }
    if {$high - $low > $grid * 1.5} {
        error "size: bisection did not close between $low and $high"
    }
    return $high
}

proc ::vernier::size::Round {value grid} {
    return [expr {round($value / $grid) * $grid}]
}

# Try each chain scale and bit count, cheapest first, and return the first sizes
# that meet every bound, or the last tried with its misses. The picks are made among
# the locked corners; the crossings count only where a bound is held at every corner.
proc ::vernier::size::tdc {models wires locked} {
    variable scales
    set delays [dict create]
    foreach name $locked {
        if {![dict exists $models $name]} {
            error "size: no model of the locked corner $name"
        }
        dict set delays $name [::vernier::model::reference_delay [dict get $models $name]]
    }
    set fastest [::vernier::corners::fastest $delays]
    set slowest [::vernier::corners::slowest $delays]
    set tried {}
    foreach scale $scales {
        foreach bits {5 6} {
            set params [candidate $models $wires $slowest $locked $scale $bits]
            set corners [dict create]
            dict for {name model} $models {
                dict set corners $name [figures $model $params $wires]
            }
            set rows [check $corners $fastest $slowest $locked]
            # a slow load at the end of its range may leave the target unmet
            lappend rows [Row "slow load meets the raw LSB target (margin, ps)" \
                [LsbMargin $corners $locked] 0.0 >=]
            lappend tried [list $scale $bits [missed $rows]]
            if {[llength [missed $rows]] == 0} {
                return [dict create params $params corners $corners rows $rows \
                    fastest $fastest slowest $slowest tried $tried]
            }
        }
    }
    return [dict create params $params corners $corners rows $rows \
        fastest $fastest slowest $slowest tried $tried]
}

# OUTPUT
proc ::vernier::size::format_value {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

# The sizing report: sigma and figures at each corner, then each bound at its worst
# corner.
proc ::vernier::size::report {result} {
    set lines {}
    lappend lines "corner picks from the fitted FO4 delay: fastest [dict get $result fastest],\
        slowest [dict get $result slowest]"
    lappend lines [format "%-8s %7s %7s %7s %7s %7s %7s %7s" corner ts tf lsb sigma unit range step]
    dict for {name figures} [dict get $result corners] {
        lappend lines [format "%-8s %7.1f %7.1f %7.1f %7.2f %7.3f %7.1f %7.3f" $name \
            [dict get $figures ts] [dict get $figures tf] [dict get $figures lsb] \
            [dict get $figures sigma] [dict get $figures unit] [dict get $figures range] \
            [dict get $figures step_max]]
    }
    lappend lines "bit steps at [dict get $result slowest] (ps):\
        [lmap step [dict get $result corners [dict get $result slowest] steps] {format %.2f $step}]"
    foreach row [dict get $result rows] {
        lassign $row bound value limit verdict
        lappend lines [format "%-62s %8.2f  limit %8.2f  %s" $bound $value $limit $verdict]
    }
    foreach attempt [dict get $result tried] {
        lassign $attempt scale bits misses
        lappend lines "tried chain scale $scale, $bits bits: [expr {[llength $misses] ? [join $misses {; }] : {every bound met}}]"
    }
    return [join $lines \n]
}

proc ::vernier::size::params_text {result} {
    set params [dict get $result params]
    set slowest [dict get $result slowest]
    set fastest [dict get $result fastest]
    set slow [dict get $result corners $slowest]
    set fast [dict get $result corners $fastest]
    set text "# Generated by tool/vernier size tdc from model/extracted and the extracted stage's chain wiring; do not edit.
# Widths and lengths in um. Figures are the tool's predictions for the extracted stage.

# CHAIN INVERTERS
# The smallest scale of a 1.0/2.0 um inverter whose mismatch allows every bound.
slow_wn [format_value [dict get $params slow_wn]]
slow_wp [format_value [dict get $params slow_wp]]
fast_wn [format_value [dict get $params fast_wn]]
fast_wp [format_value [dict get $params fast_wp]]
chain_l [format_value [dict get $params chain_l]]

# SLOW LOAD
# Holds the raw LSB [format %.0f [expr {100 * $::vernier::size::model_margin}]]% over 11 ps + 4 sigma at every locked corner:
# [format %.1f [dict get $fast lsb]] ps predicted at $fastest, with [format %.2f [dict get $fast sigma]] ps sigma.
slow_load_w [format_value [dict get $params slow_load_w]]
slow_load_ng [format_value [dict get $params slow_load_ng]]
slow_load_l [format_value [dict get $params slow_load_l]]

# TRIM BANK
# The length sets the mean unit at $slowest to [format %.3f [dict get $slow unit]] ps; [dict get $params trim_bits] bits give [format %.1f [dict get $slow range]] ps there.
trim_bits [format_value [dict get $params trim_bits]]
trim_unit_w [format_value [dict get $params trim_unit_w]]
trim_l [format_value [dict get $params trim_l]]

# SAMPLER
# NAND input of a third of a fast inverter's gate, minimum output inverters.
nand_wn [format_value [dict get $params nand_wn]]
nand_wp [format_value [dict get $params nand_wp]]
nand_l [format_value [dict get $params nand_l]]
out_wn [format_value [dict get $params out_wn]]
out_wp [format_value [dict get $params out_wp]]
out_l [format_value [dict get $params out_l]]
"
    return $text
}

# CHECK AGAINST THE STAGE BENCH
# Reads the corner table of a sizing report and the stage bench's line of each corner,
# and returns {corner figure predicted simulated error_pct} rows for the raw LSB and
# the mean trim unit (falling trim node).
proc ::vernier::size::compare {report benches} {
    set text [::vernier::params::text $report "size: cannot read the sizing report $report"]
    set predicted [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)$} \
                $line -> corner ts tf lsb sigma unit range step]} {
            dict set predicted $corner [dict create lsb $lsb unit $unit]
        }
    }
    set rows {}
    foreach bench $benches {
        set text [::vernier::params::text $bench "size: cannot read the stage bench output $bench"]
        if {![regexp -line {^stage (\w+): (.*)$} $text -> corner figures]} {
            error "size: $bench holds no stage bench line"
        }
        if {![dict exists $predicted $corner]} {
            error "size: the sizing report has no figures for $corner"
        }
        set values [dict create]
        foreach pair [split $figures ,] {
            if {[regexp {^\s*(\w+)=([-0-9.eE+]+)$} $pair -> name value]} {
                dict set values $name $value
            }
        }
        if {![dict exists $values lsb_ps]} {
            error "size: $bench prints no lsb_ps"
        }
        set sum 0.0
        set bits 0
        while {[dict exists $values trim_fall_b$bits]} {
            set sum [expr {$sum + [dict get $values trim_fall_b$bits]}]
            incr bits
        }
        if {$bits == 0} {
            error "size: $bench prints no trim steps"
        }
        set simulated(lsb) [dict get $values lsb_ps]
        set simulated(unit) [expr {$sum / ((1 << $bits) - 1)}]
        foreach figure {lsb unit} {
            set value [dict get $predicted $corner $figure]
            lappend rows [list $corner $figure $value $simulated($figure) \
                [expr {100.0 * ($value - $simulated($figure)) / $simulated($figure)}]]
        }
    }
    return $rows
}
