# Sizes the Vernier stage from the fitted corner models: chain inverters, slow load,
# trim bank and sampler. The equations are set out in doc/tdc.rst.

namespace eval ::vernier::size {
    # BOUNDS (ps unless named)
    variable lsb_floor 11.0          ;# calibrated LSB the raw LSB must exceed
    variable sigmas 4.0              ;# sigmas of stage mismatch on top of it
    variable unit_min 1.1            ;# mean trim unit at the slowest corner
    variable unit_max 1.35
    variable step_max 1.6            ;# largest single trim step at the slowest corner
    variable trim_step_limit ""      ;# max of the specification's trim_step row, set by the caller
    variable energy_max 3.5          ;# pJ, 16 calibrated stages at every fitted corner
    variable converter_energy_max 4.2 ;# pJ, the whole converter calibrated, normal mode
    variable span_max 3500.0         ;# 16 slow stages at the slowest corner
    variable devices_max 32          ;# devices of the extracted stage
    variable stages 16

    # TARGETS
    variable unit_target 1.225       ;# middle of the window
    variable model_margin 0.1        ;# on the raw LSB bound, for the model error
    # Time from start to stop in the energy bench's conversion, b0 + 7.5 LSB of 11 ps
    # with b0 taken as one LSB, because the branches' normal-mode offset is not predicted
    variable energy_input 93.5

    # DRAWING LIMITS (um)
    variable unit_widths {0.3 0.45 0.6}  ;# trim unit finger, narrowest first; 0.3 takes a contact
    variable trim_finger_max 2.4     ;# widest trim finger the stage's n area takes
    variable load_finger_max 2.4     ;# widest slow-load finger, as a trim finger
    variable out_wn 0.3
    variable out_wp 0.6
    variable length 0.13
    variable fixed_devices 20        ;# four chain inverters and the sampler

    # CANDIDATES
    # Chain scales {slow fast} of a 1.0/2.0 um inverter, each tried with 5 and 6
    # bits, and with the slow chain's extra delay bought by channel length or by a
    # gate load at L 0.13.
    variable scales {{0.75 1} {1 1} {1.5 1} {0.75 1.5} {1 1.5} {1.5 1.5} {1 2} {1.5 2}}
    variable kinds {length load}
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
# Slow and fast delays (ps) of the measured stage of the bench and the charge (fC)
# it draws, with the chain wiring and a trim code, every gate load as single
# fingers.
proc ::vernier::size::stage {model params wires {code 0} {edge rise}} {
    return [::vernier::model::stage $model $params wires $wires code $code fingers extracted edge $edge]
}

# Sigma of ts - tf at a corner for the given sizes, scaled from the mismatch sample
# of the drawn stage in the model file. Each chain's sigma is taken proportional to
# its delay and to 1/sqrt of its inverter's W L (Pelgrom), and the two chains are
# independent. The drawn stage's wiring and trim bank stand for both. now, where
# given, is the caller's stage figure of the sizes at code 0.
proc ::vernier::size::sigma {model params {wires {}} {now {}}} {
    set get ::vernier::params::get
    set sampled $params
    foreach name $::vernier::model::sizeNames {
        dict set sampled $name [dict get $model stage_$name]
    }
    set then [stage $model $sampled $wires]
    if {$now eq ""} {
        set now [stage $model $params $wires]
    }
    set total 0.0
    foreach chain {slow fast} figure {ts tf} {
        set scale [expr {[dict get $now $chain] / [dict get $then $chain]
            * sqrt([dict get $sampled ${chain}_wn] * [dict get $sampled ${chain}_l]
                / ([{*}$get $params ${chain}_wn] * [{*}$get $params ${chain}_l]))}]
        set total [expr {$total + ([dict get $model stage_${figure}_sigma_ps] * $scale) ** 2}]
    }
    return [expr {sqrt($total)}]
}

# Energy (pJ) of the strip's stages for one conversion and its reset, from the
# stage's figures for a rising and a falling launch at one trim code. Where the
# edge that arrives first also falls first, that stage's sampler flips during the
# reset and decides a second time. start rises input ps before stop (0 in the strip
# bench, which launches both together), and both fall together at the reset.
proc ::vernier::size::energy {model rising falling {input 0.0}} {
    variable stages
    set lead [expr {[dict get $rising slow] - [dict get $rising fast]}]
    set leadBack [expr {[dict get $falling slow] - [dict get $falling fast]}]
    set charge [expr {$stages * [dict get $rising charge]}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        if {($input - $stage * $lead) * (-$stage * $leadBack) > 0} {
            set charge [expr {$charge + [dict get $rising sampler]}]
        }
    }
    return [expr {$charge * [dict get $model vdd] * 1e-3}]
}

# Devices of the extracted stage: the fixed ones, every trim finger and every
# slow-load finger.
proc ::vernier::size::devices {params} {
    variable fixed_devices
    set get ::vernier::params::get
    set count [expr {$fixed_devices + [{*}$get $params slow_load_ng]}]
    for {set bit 0} {$bit < [{*}$get $params trim_bits]} {incr bit} {
        incr count [{*}$get $params trim_ng$bit]
    }
    return $count
}

# FIGURES
# Everything the bounds need at one corner: stage delays, raw LSB, sigma, the step
# of each bit, the mean unit and the largest single step (and with bit 0 removed),
# the trim's pulse loss, the calibrated code and the strip's energy and span, the
# energy also for the energy bench's input time.
proc ::vernier::size::figures {model params wires} {
    variable lsb_floor
    variable stages
    variable energy_input
    set bits [::vernier::params::get $params trim_bits]
    set all [expr {(1 << $bits) - 1}]
    set base [stage $model $params $wires 0]
    set full [stage $model $params $wires $all]
    set steps {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set one [stage $model $params $wires [expr {1 << $bit}]]
        lappend steps [expr {[dict get $one fast] - [dict get $base fast]}]
    }
    set lsb [expr {[dict get $base slow] - [dict get $base fast]}]
    set range [expr {[dict get $full fast] - [dict get $base fast]}]
    set unit [expr {$range / $all}]
    set code [expr {max(0, min($all, round(($lsb - $lsb_floor) / $unit)))}]
    set calibrated [stage $model $params $wires $code]
    set back [stage $model $params $wires 0 fall]
    set backFull [stage $model $params $wires $all fall]
    set backCalibrated [stage $model $params $wires $code fall]
    lassign [largest_step $steps] step stepCode
    lassign [largest_step [lreplace $steps 0 0 0.0]] faultStep
    return [dict create \
        ts [dict get $base slow] tf [dict get $base fast] lsb $lsb \
        sigma [sigma $model $params $wires $base] \
        steps $steps unit $unit range $range step_max $step step_code $stepCode \
        fault_step_max $faultStep \
        loss [expr {$range - ([dict get $backFull fast] - [dict get $back fast])}] \
        code $code \
        energy_out [energy $model $base $back] \
        energy_cal [energy $model $calibrated $backCalibrated] \
        energy_in [energy $model $full $backFull] \
        energy_mid_cal [energy $model $calibrated $backCalibrated $energy_input] \
        energy_mid_in [energy $model $full $backFull $energy_input] \
        span [expr {$stages * [dict get $base slow]}] \
        devices [devices $params]]
}

# Largest change of delay between adjacent codes, from the bit steps added up, and
# the lower code of that pair: {step code}.
proc ::vernier::size::largest_step {steps} {
    set largest ""
    set at ""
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
            set at [expr {$code - 1}]
        }
        set previous $delay
    }
    return [list $largest $at]
}

# BOUNDS
# corners is a dict of corner name to figures, the crossings included; fastest and
# slowest name the picks among the locked corners. The raw LSB, the range and the
# calibrated energy are held at every corner, crossings included, since the
# converter must calibrate over the whole supply and temperature range; each is
# reported at the corner with the least margin. The unit, the step, the fault and
# the span are held at the slowest corner. Returns a list of {bound value limit
# verdict} rows, verdict "ok" or "missed".
proc ::vernier::size::check {corners fastest slowest} {
    variable lsb_floor
    variable sigmas
    variable unit_min
    variable unit_max
    variable step_max
    variable trim_step_limit
    variable energy_max
    variable span_max
    variable devices_max
    variable stages
    foreach name [list $fastest $slowest] {
        if {![dict exists $corners $name]} {
            error "size: no figures for corner '$name'"
        }
    }
    if {![string is double -strict $trim_step_limit]} {
        error "size: no trim_step limit from the specification"
    }
    set slow [dict get $corners $slowest]
    set rows {}
    lassign [Worst $corners {
        list [dict get $figures lsb] [expr {$lsb_floor + $sigmas * [dict get $figures sigma]}]
    }] name value need
    lappend rows [Row "raw LSB at $name >= 11 + 4 sigma" $value $need >=]
    lappend rows [Row "mean trim unit at $slowest >= $unit_min" [dict get $slow unit] $unit_min >=]
    lappend rows [Row "mean trim unit at $slowest <= $unit_max" [dict get $slow unit] $unit_max <=]
    lappend rows [Row "largest trim step at $slowest <= $step_max (code [dict get $slow step_code] to the next)" \
        [dict get $slow step_max] $step_max <=]
    lassign [Worst $corners {
        list [dict get $figures range] \
            [expr {[dict get $figures lsb] - $lsb_floor + $sigmas * [dict get $figures sigma]}]
    }] name value need
    lappend rows [Row "trim range at $name >= LSB - 11 + 4 sigma" $value $need >=]
    lappend rows [Row "trim_lsb_removed fault: largest step at $slowest > $trim_step_limit" \
        [dict get $slow fault_step_max] $trim_step_limit >]
    lassign [Worst $corners {list $energy_max [dict get $figures energy_cal]}] name limit value
    lappend rows [Row "calibrated energy of $stages stages at $name <= $energy_max pJ" $value $limit <=]
    lappend rows [Row "span of $stages slow stages at $slowest <= $span_max ps" [dict get $slow span] $span_max <=]
    lappend rows [Row "extracted devices a stage <= $devices_max" [dict get $slow devices] $devices_max <=]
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
# Trim fingers of each bit: bit b takes as few fingers as keep each within the
# widest finger, and each finger's width comes from the gate-load model so that the
# switched capacitance of the bit is 2^b units, on a 10 nm grid.
proc ::vernier::size::trim_fingers {model params unit} {
    variable trim_finger_max
    set bits [::vernier::params::get $params trim_bits]
    set length [::vernier::params::get $params trim_l]
    set target [Switched $model 1 $unit $length]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set fingers [expr {max(1, int(ceil((1 << $bit) * $unit / $trim_finger_max - 1e-9)))}]
        set width [Bisect $unit $trim_finger_max 0.01 {
            Switched $model $fingers $x $length
        } [expr {(1 << $bit) * $target * 0.99999}]]
        dict set params trim_w$bit $width
        dict set params trim_ng$bit $fingers
    }
    return $params
}

# Capacitance (fF) that switching in fingers of a width adds to a falling node.
proc ::vernier::size::Switched {model fingers width length} {
    set in [::vernier::model::capacitance $model \
        [lrepeat $fingers [list gate_low $width 1 $length]] delay fall 0.0]
    set out [::vernier::model::capacitance $model \
        [lrepeat $fingers [list gate_high $width 1 $length]] delay fall 0.0]
    return [expr {$in - $out}]
}

# Sizes for one chain scale, bit count and kind of slow delay. The sampler and
# inverters follow the scale. The trim length is bisected on a 10 nm grid (so that
# gate centres stay on the 5 nm drawing grid) for the unit target at the slowest
# corner, with the narrowest unit finger that reaches it. The slow chain's length
# (kind length) or its gate load (kind load) is bisected for the raw LSB target at
# every corner. All of it three times over, because the sigma and the idle bank
# move with each other.
proc ::vernier::size::candidate {models wires slowest scale bits kind} {
    variable unit_widths
    variable load_finger_max
    variable out_wn
    variable out_wp
    variable length
    variable unit_target
    lassign $scale slow_scale fast_scale
    set params [dict create \
        slow_wn [expr {1.0 * $slow_scale}] slow_wp [expr {2.0 * $slow_scale}] slow_l $length \
        fast_wn [expr {1.0 * $fast_scale}] fast_wp [expr {2.0 * $fast_scale}] fast_l $length \
        slow_load_w 0 slow_load_ng 0 slow_load_l $length \
        trim_bits $bits trim_l 0.22 \
        nand_wn [Round [expr {$fast_scale}] 0.01] nand_wp [Round [expr {0.5 * $fast_scale}] 0.01] nand_l $length \
        out_wn $out_wn out_wp $out_wp out_l $length]
    set slowModel [dict get $models $slowest]
    set lmin [dict get $slowModel gate_length_min]
    set lmax [dict get $slowModel gate_length_max]
    set longest [::tcl::mathfunc::max {*}$::vernier::model::lengths]
    set unit [lindex $unit_widths 0]
    set params [trim_fingers $slowModel $params $unit]
    for {set pass 0} {$pass < 3} {incr pass} {
        foreach unit $unit_widths {
            set trim_l [Bisect $lmin $lmax 0.01 {
                dict set params trim_l $x
                set params [trim_fingers $slowModel $params $unit]
                Unit $slowModel $params $wires
            } $unit_target]
            dict set params trim_l $trim_l
            set params [trim_fingers $slowModel $params $unit]
            if {[Unit $slowModel $params $wires] >= $unit_target - 0.05} break
        }
        if {$kind eq "length"} {
            set slow_l [Bisect $length $longest 0.01 {
                dict set params slow_l $x
                LsbMargin [LsbFigures $models $params $wires]
            } 0.0]
            dict set params slow_l $slow_l
        } else {
            dict set params slow_load_l $lmax
            set load [Bisect 0.3 [expr {20.0 * $slow_scale}] 0.1 {
                dict set params slow_load_w $x
                dict set params slow_load_ng 1
                LsbMargin [LsbFigures $models $params $wires]
            } 0.0]
            dict set params slow_load_w $load
            dict set params slow_load_ng [expr {int(ceil($load / $load_finger_max - 1e-9))}]
        }
    }
    return $params
}

# Mean trim unit (ps) at one corner.
proc ::vernier::size::Unit {model params wires} {
    set bits [::vernier::params::get $params trim_bits]
    set all [expr {(1 << $bits) - 1}]
    set base [stage $model $params $wires 0]
    set full [stage $model $params $wires $all]
    return [expr {([dict get $full fast] - [dict get $base fast]) / $all}]
}

# Least margin over the corners of the raw LSB above (11 ps + 4 sigma) times one
# plus the model margin. corners maps a corner to figures holding lsb and sigma.
proc ::vernier::size::LsbMargin {corners} {
    variable lsb_floor
    variable sigmas
    variable model_margin
    set least ""
    dict for {name figures} $corners {
        set margin [expr {[dict get $figures lsb]
            - (1.0 + $model_margin) * ($lsb_floor + $sigmas * [dict get $figures sigma])}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    if {$least eq ""} {
        error "size: no corner figures"
    }
    return $least
}

# Raw LSB and sigma alone at every corner, for the slow chain's bisection.
proc ::vernier::size::LsbFigures {models params wires} {
    set corners [dict create]
    dict for {name model} $models {
        set base [stage $model $params $wires 0]
        dict set corners $name [dict create lsb [expr {[dict get $base slow] - [dict get $base fast]}] \
            sigma [sigma $model $params $wires $base]]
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

# Try every candidate and return the one of least calibrated energy (the largest
# over the fitted corners) among those that meet every bound, or, where none does,
# the one that missed fewest bounds. The picks are made among the locked corners.
proc ::vernier::size::tdc {models wires locked {frontWires {}}} {
    variable scales
    variable kinds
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
    set best ""
    foreach kind $kinds {
        foreach scale $scales {
            foreach bits {5 6} {
                set params [candidate $models $wires $slowest $scale $bits $kind]
                set corners [dict create]
                dict for {name model} $models {
                    dict set corners $name [figures $model $params $wires]
                }
                set rows [check $corners $fastest $slowest]
                # a slow chain at the end of its range may leave the target unmet
                lappend rows [Row "slow chain meets the raw LSB target (margin, ps)" \
                    [LsbMargin $corners] 0.0 >=]
                set energy [::tcl::mathfunc::max {*}[dict values [dict map {name figures} $corners {
                    dict get $figures energy_cal}]]]
                set attempt [dict create kind $kind scale $scale bits $bits params $params \
                    corners $corners rows $rows energy $energy \
                    span [dict get $corners $slowest span] misses [missed $rows]]
                lappend tried $attempt
                if {$best eq "" || [Better $attempt $best]} {
                    set best $attempt
                }
            }
        }
    }

    # reference delay chain and start unit for the chosen stage
    set lsbs [dict map {name figures} [dict get $best corners] {dict get $figures lsb}]
    set slows [dict map {name figures} [dict get $best corners] {dict get $figures ts}]
    lassign [front $models $frontWires [dict get $best params] $lsbs $slows] params fraction
    set front [dict create]
    dict for {name model} $models {
        dict set front $name [front_figures $model $params $frontWires [dict get $lsbs $name]]
    }
    set corners [converter [dict get $best corners] $front]
    return [dict create params $params corners $corners \
        rows [concat [dict get $best rows] [front_check $front] [converter_check $corners]] kind [dict get $best kind] \
        front $front fraction $fraction fastest $fastest slowest $slowest tried $tried]
}

# CONVERTER
# The whole converter's energy at each corner for the energy bench's conversion and
# its reset: the strip at the calibrated code (converter_cal) and with every trim
# load in (converter_in), each with the start unit and the RDC.
proc ::vernier::size::converter {corners front} {
    dict for {name figures} $corners {
        if {![dict exists $front $name energy]} {
            error "size: no start unit energy for corner $name"
        }
        set unit [dict get $front $name energy]
        dict set corners $name converter_cal [expr {[dict get $figures energy_mid_cal] + $unit}]
        dict set corners $name converter_in [expr {[dict get $figures energy_mid_in] + $unit}]
    }
    return $corners
}

proc ::vernier::size::converter_check {corners} {
    variable converter_energy_max
    lassign [Worst $corners {list $converter_energy_max [dict get $figures converter_cal]}] name limit value
    return [list [Row "calibrated converter energy at $name <= $converter_energy_max pJ" $value $limit <=]]
}

# Whether one attempt beats another: fewer missed bounds, then less energy.
proc ::vernier::size::Better {attempt other} {
    set misses [llength [dict get $attempt misses]]
    set otherMisses [llength [dict get $other misses]]
    if {$misses != $otherMisses} {
        return [expr {$misses < $otherMisses}]
    }
    return [expr {[dict get $attempt energy] < [dict get $other energy]}]
}

# OUTPUT
proc ::vernier::size::format_value {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

# The sizing report: figures at each corner, the strip's energy and span, each
# bound at its worst corner, and every candidate tried.
proc ::vernier::size::report {result} {
    variable stages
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
    lappend lines "$stages-stage strip, one conversion and its reset: energy with every bit out, at the\
        calibrated code and with every bit in, span of the slow chain, pulse loss a stage at full trim"
    dict for {name figures} [dict get $result corners] {
        lappend lines [format "strip %s: energy_out_pj=%.3f energy_cal_pj=%.3f energy_in_pj=%.3f cal_code=%d span_ns=%.3f loss_ps=%.1f" \
            $name [dict get $figures energy_out] [dict get $figures energy_cal] \
            [dict get $figures energy_in] [dict get $figures code] \
            [expr {[dict get $figures span] / 1000.0}] [dict get $figures loss]]
    }
    lappend lines "reference delay chain: delay at code 0, mean fine unit, largest gap between the delays of\
        two codes, range (full code less code 0), stage 0's boundary at code 0 (T0) and the range it needs"
    dict for {name figures} [dict get $result front] {
        lappend lines [format "rdc %s: zero_ps=%.1f unit_ps=%.3f step_ps=%.3f range_ps=%.1f t0_ps=%.1f need_ps=%.1f" \
            $name [dict get $figures zero] [dict get $figures unit] [dict get $figures step] \
            [dict get $figures range] [dict get $figures t0] [dict get $figures need]]
    }
    lappend lines "rdc bit delays at [dict get $result slowest] (ps):\
        [lmap delay [dict get $result front [dict get $result slowest] bits] {format %.2f $delay}]"
    lappend lines "start unit: stop less start branch at code 0 on each edge without D0, its sigma, D0 on\
        each edge, and the energy of one normal-mode conversion with the RDC"
    dict for {name figures} [dict get $result front] {
        lappend lines [format "start %s: offset_rise_ps=%.2f offset_fall_ps=%.2f sigma_ps=%.2f d0_rise_ps=%.1f d0_fall_ps=%.1f energy_pj=%.3f" \
            $name [dict get $figures offset_rise] [dict get $figures offset_fall] [dict get $figures sigma] \
            [dict get $figures d0_rise] [dict get $figures d0_fall] [dict get $figures energy]]
    }
    lappend lines "converter, one normal-mode conversion with stop [format %.1f $::vernier::size::energy_input] ps\
        after start and its reset: energy at the calibrated code and with every trim load in, the start unit and\
        RDC included"
    dict for {name figures} [dict get $result corners] {
        lappend lines [format "converter %s: energy_cal_pj=%.3f energy_in_pj=%.3f" \
            $name [dict get $figures converter_cal] [dict get $figures converter_in]]
    }
    foreach row [dict get $result rows] {
        lassign $row bound value limit verdict
        lappend lines [format "%-66s %8.2f  limit %8.2f  %s" $bound $value $limit $verdict]
    }
    foreach attempt [dict get $result tried] {
        set misses [dict get $attempt misses]
        lappend lines [format "tried %-6s chain scale %-8s %d bits: energy %.2f pJ, span %.2f ns, %s" \
            [dict get $attempt kind] [dict get $attempt scale] [dict get $attempt bits] \
            [dict get $attempt energy] [expr {[dict get $attempt span] / 1000.0}] \
            [expr {[llength $misses] ? "first missed: [lindex $misses 0]" : "every bound met"}]]
    }
    return [join $lines \n]
}

proc ::vernier::size::params_text {result} {
    set params [dict get $result params]
    set slowest [dict get $result slowest]
    set fastest [dict get $result fastest]
    set slow [dict get $result corners $slowest]
    set fast [dict get $result corners $fastest]
    set energy [::tcl::mathfunc::max {*}[dict values [dict map {name figures} [dict get $result corners] {
        dict get $figures energy_cal}]]]
    set value {apply {{params name} {::vernier::size::format_value [dict get $params $name]}}}
    lassign [Worst [dict get $result corners] {
        list [dict get $figures lsb] [expr {$::vernier::size::lsb_floor
            + $::vernier::size::sigmas * [dict get $figures sigma]}]
    }] least lsb need
    set holds "holds the raw LSB [format %.0f [expr {100 * $::vernier::size::model_margin}]]% over 11 ps + 4 sigma at every fitted corner,
# least over at $least: [format %.1f $lsb] ps predicted against [format %.1f $need] ps."
    if {[dict get $result kind] eq "length"} {
        set chainNote "# The slow chain's length $holds"
        set loadNote "# None: the slow chain's length gives the delay for less energy."
    } else {
        set chainNote "# Both chains at the shortest length, so that their delays track over temperature."
        set loadNote "# The load $holds"
    }
    set trim {}
    for {set bit 0} {$bit < [dict get $params trim_bits]} {incr bit} {
        append trim "trim_w$bit [{*}$value $params trim_w$bit]\ntrim_ng$bit [{*}$value $params trim_ng$bit]\n"
    }
    set text "# Generated by tool/vernier size tdc from model/extracted and the extracted stage's chain wiring; do not edit.
# Widths and lengths in um. Figures are the tool's predictions for the extracted stage.
# The candidate of least calibrated energy that meets every bound: [format %.2f $energy] pJ for 16 stages.

# CHAIN INVERTERS
$chainNote
slow_wn [{*}$value $params slow_wn]
slow_wp [{*}$value $params slow_wp]
slow_l [{*}$value $params slow_l]
fast_wn [{*}$value $params fast_wn]
fast_wp [{*}$value $params fast_wp]
fast_l [{*}$value $params fast_l]

# SLOW LOAD
$loadNote
slow_load_w [{*}$value $params slow_load_w]
slow_load_ng [{*}$value $params slow_load_ng]
slow_load_l [{*}$value $params slow_load_l]

# TRIM BANK
# The length sets the mean unit at $slowest to [format %.3f [dict get $slow unit]] ps; [dict get $params trim_bits] bits give [format %.1f [dict get $slow range]] ps there.
# Bit B is trim_ngB fingers of trim_wB, binary in switched capacitance.
trim_bits [{*}$value $params trim_bits]
trim_l [{*}$value $params trim_l]
${trim}
# SAMPLER
# NAND input of a third of a fast inverter's gate, minimum output inverters.
nand_wn [{*}$value $params nand_wn]
nand_wp [{*}$value $params nand_wp]
nand_l [{*}$value $params nand_l]
out_wn [{*}$value $params out_wn]
out_wp [{*}$value $params out_wp]
out_l [{*}$value $params out_l]
[front_text $result][corner_text $result]"
    return $text
}

# The params file's section of predicted figures at each fitted corner.
proc ::vernier::size::corner_text {result} {
    set text "
# PREDICTED FIGURES
# At each fitted corner: the trim code that brings a stage's raw LSB down to 11 ps, the
# stop pulse's loss in one stage at full trim, the slow and fast stage delays with every
# trim bit out and the mean trim unit, in ps.
"
    dict for {name figures} [dict get $result corners] {
        foreach {key figure} {cal_code code loss_ps loss ts_ps ts tf_ps tf unit_ps unit} {
            append text "${key}_$name [format_value [dict get $figures $figure]]\n"
        }
    }
    return $text
}

# ENERGY BENCH CORNERS
# sg13g2_lv_nmos_ctl of each section of the kit's cornerMOSlv.lib, which differs
# between the process sections, so that a deck can tell which one it was given.
proc ::vernier::size::process_controls {path} {
    set text [::vernier::params::text $path "size: cannot read the kit's corner library $path"]
    set controls [dict create]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*\.lib\s+mos_(\w+)\s*$} $line -> name]} {
            set section $name
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            set section ""
        } elseif {$section ne "" && [regexp {^\s*\.param\s+sg13g2_lv_nmos_ctl\s*=\s*(\S*)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "size: $path:$number: sg13g2_lv_nmos_ctl is '$value'"
            }
            dict set controls $section $value
        }
    }
    if {[dict size $controls] == 0} {
        error "size: $path sets sg13g2_lv_nmos_ctl in no section"
    }
    return $controls
}

# The energy bench's corner table as SPICE: for each corner, a behavioural source
# that is 1 where the deck runs at the corner's process, supply and temperature,
# then the number of corners that match and the calibrated trim code of the one
# that does. corners are dicts of name, process, vdd and temp; the codes come from
# the params file.
proc ::vernier::size::energy_corners {params corners controls} {
    variable energy_input
    set all [expr {(1 << [::vernier::params::get $params trim_bits]) - 1}]
    set text "* Corner table of benches/energy.sp, generated by tool/vernier schematics from
* design/tdc.params, the corners files and the kit's cornerMOSlv.lib; do not edit.
* corner_NAME is 1 at that corner's process (told by sg13g2_lv_nmos_ctl), supply and
* temperature. energy_input is the time from start to stop of the bench's conversion.
.param energy_input=[format %g $energy_input]p
"
    set matches {}
    set codes {}
    set seen [dict create]
    foreach corner $corners {
        dict with corner {}
        set code [::vernier::params::get $params cal_code_$name]
        if {![string is integer -strict $code] || $code < 0 || $code > $all} {
            error "size: cal_code_$name is $code, not a trim code"
        }
        if {![dict exists $controls $process]} {
            error "size: the kit's corner library sets no sg13g2_lv_nmos_ctl for mos_$process"
        }
        set control [dict get $controls $process]
        set key [list $control [expr {double($vdd)}] [expr {double($temp)}]]
        if {[dict exists $seen $key]} {
            error "size: corners [dict get $seen $key] and $name cannot be told apart"
        }
        dict set seen $key $name
        append text "* $name: $process, $vdd V, $temp C, trim code $code\n"
        append text "bcorner_$name corner_$name 0 v=(abs(sg13g2_lv_nmos_ctl - $control) < 1e-4)\
            * (abs(vdd - $vdd) < 1e-4) * (abs(temper - ($temp)) < 0.01)\n"
        lappend matches "v(corner_$name)"
        lappend codes "$code * v(corner_$name)"
    }
    if {[llength $matches] == 0} {
        error "size: no corners for the energy bench"
    }
    append text "bcorner_matches corner_matches 0 v=[join $matches { + }]\n"
    append text "bcorner_code corner_code 0 v=[join $codes { + }]\n"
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

# Print each {corner figure predicted simulated error_pct} row in the given format,
# with "ok" or "over" the limit (percent) after it, and return 1 if any is over.
proc ::vernier::size::judge {rows limit format} {
    set failed 0
    foreach row $rows {
        lassign $row corner figure predicted simulated error
        set verdict [expr {abs($error) > $limit ? "over" : "ok"}]
        if {$verdict ne "ok"} {
            set failed 1
        }
        puts [format $format $corner $figure $predicted $simulated $error $verdict]
    }
    return $failed
}

# CHECK AGAINST THE ENERGY BENCH
# The sizing report's converter energies at each corner against the energy bench's
# line of the same corner ("energy typical: name=value, ..."), which holds energy_pj
# at the calibrated code and energy_all_in_pj: {corner figure predicted simulated
# error_pct} rows.
proc ::vernier::size::compare_converter {report benches} {
    set text [::vernier::params::text $report "size: cannot read the sizing report $report"]
    set predicted [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^converter (\w+): (.*)$} $line -> corner figures]} {
            continue
        }
        if {[dict exists $predicted $corner]} {
            error "size: $report:$number: a second converter line for $corner"
        }
        foreach pair $figures {
            if {![regexp {^(\w+)=([-0-9.eE+]+)$} $pair -> name value] || ![string is double -strict $value]} {
                error "size: $report:$number: cannot read '$pair'"
            }
            dict set predicted $corner $name $value
        }
    }
    set rows {}
    set seen {}
    foreach bench $benches {
        set text [::vernier::params::text $bench "size: cannot read the energy bench output $bench"]
        set lines [regexp -all -inline -line {^energy \w+: .*$} $text]
        if {[llength $lines] != 1} {
            error "size: $bench holds [llength $lines] energy bench lines, not one"
        }
        regexp {^energy (\w+): (.*)$} [lindex $lines 0] -> corner figures
        if {$corner in $seen} {
            error "size: two energy bench outputs for $corner"
        }
        lappend seen $corner
        set values [dict create]
        foreach pair [split [string map {", " \n} $figures] \n] {
            if {[regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                dict set values $name $value
            }
        }
        foreach figure {energy_pj energy_all_in_pj} key {energy_cal_pj energy_in_pj} {
            if {![dict exists $values $figure]} {
                error "size: $bench prints no $figure"
            }
            set simulated [dict get $values $figure]
            if {![string is double -strict $simulated] || $simulated <= 0} {
                error "size: $bench gives $figure as '$simulated'"
            }
            if {![dict exists $predicted $corner $key]} {
                error "size: the sizing report has no converter $key for $corner"
            }
            set value [dict get $predicted $corner $key]
            lappend rows [list $corner $figure $value $simulated [expr {100.0 * ($value - $simulated) / $simulated}]]
        }
    }
    return $rows
}
