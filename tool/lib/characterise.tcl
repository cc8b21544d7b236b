# Short ngspice runs at each corner whose figures the delay model is fitted to.

namespace eval ::vernier::characterise {
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] decks]

    # INVERTER GRID
    variable widths {0.5 1.0 2.0}        ;# nmos W, um
    variable ratios {1 2 3}              ;# pmos W / nmos W
    variable fanouts {1 3 8 20}          ;# load in units of the inverter's own gate
    # Shaper loads {first second} in fF per um of the tested nmos: a heavy second
    # load gives a long tail, a heavy first load a slow edge with a short tail
    variable shapes {{0 0} {0 15} {0 40} {0 80} {40 0} {120 0} {60 10}}
    variable gateCap 1.5                 ;# fF/um, only to space the loads
    # A longer inverter drives only the lighter loads of a slow chain, and its
    # edges take longer, so its runs are spaced out by (L / L0)^1.5
    variable longFanouts {1 3 8}
    variable longShapes {{0 0} {0 15} {0 40} {40 0} {60 10}}

    # CAPACITANCE LOADS
    variable ramps {50 100 200}          ;# ps, full swing
    variable gates {{0.5 1} {2 1} {4 4} {16 8}}
    variable gateLengths {0.13 0.22 0.35}
    variable inverters {{0.5 1} {1 1} {1 3} {2 4}}
    variable diffusions {1 4}

    # MISMATCH
    variable seeds 30
    variable seedGroups 2

    # 0 gives every device the kit's post-layout switch, as an extracted netlist has
    variable pre_layout 1
}

# Fill a deck template. Every {{NAME}} must be given.
proc ::vernier::characterise::template {name values} {
    variable decks
    set path [file join $decks $name]
    set text [::vernier::params::text $path "characterise: no deck template $path"]
    set pairs {}
    dict for {key value} $values {
        lappend pairs "{{$key}}" $value
    }
    set text [string map $pairs $text]
    if {[regexp {\{\{(\w+)\}\}} $text -> missing]} {
        error "characterise: $name needs a value for $missing"
    }
    variable pre_layout
    if {!$pre_layout} {
        set text [regsub -all -line {^(X\S*\s.*\ssg13_lv_[np]mos\s.*)$} $text {\1 pre_layout=0}]
    }
    return $text
}

proc ::vernier::characterise::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Corner values every deck takes.
proc ::vernier::characterise::corner_values {corner length {mismatch 0}} {
    return [dict create \
        SECTION [::vernier::corners::section $corner $mismatch] \
        VDD [dict get $corner vdd] \
        TEMP [dict get $corner temp] \
        LENGTH $length]
}

proc ::vernier::characterise::number {value} {
    return [format %.6g $value]
}

# STAGE NETLIST
# The stage subcircuits for a params dict, in the form of the xschem netlist: trim
# bit b is one device of trim_ngB fingers, and the slow load is left out where it
# has no fingers.
proc ::vernier::characterise::stage_netlist {params} {
    set get {::vernier::params::get}
    set bits [{*}$get $params trim_bits]
    set ports {}
    set devices {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trimb$bit
        set fingers [{*}$get $params trim_ng$bit]
        set width [number [expr {[{*}$get $params trim_w$bit] * $fingers}]]
        lappend devices "XM$bit trimb$bit node trimb$bit vss sg13_lv_nmos w=${width}u\
            l=[{*}$get $params trim_l]u ng=$fingers m=1"
    }
    set load ""
    if {[{*}$get $params slow_load_ng] > 0} {
        set load "XMSL vss s_mid vss vss sg13_lv_nmos w=[{*}$get $params slow_load_w]u\
            l=[{*}$get $params slow_load_l]u ng=[{*}$get $params slow_load_ng] m=1"
    }
    set values [dict create TRIM_PORTS [join $ports] TRIM_DEVICES [join $devices \n] SLOW_LOAD $load]
    foreach name {slow_wn slow_wp slow_l fast_wn fast_wp fast_l nand_wn nand_wp nand_l
                  out_wn out_wp out_l} {
        dict set values [string toupper $name] [{*}$get $params $name]
    }
    return [template stage_cell.sp $values]
}

proc ::vernier::characterise::stage_sizes {params} {
    return [lmap name $::vernier::model::sizeNames {::vernier::params::get $params $name}]
}

proc ::vernier::characterise::trim_lines {params} {
    return [join [lrepeat [::vernier::params::get $params trim_bits] vdd]]
}

# JOBS
# Each job is a dict: label, folder, deck, names (figures it must print) and
# records, a command prefix that turns its figures into result records. stage is
# the netlist of the stage whose mismatch is sampled.
proc ::vernier::characterise::jobs {corner params folder stage} {
    set jobs {}
    variable widths
    foreach length $::vernier::model::lengths {
        foreach wn $widths {
            lappend jobs [inverter_job $corner $length $wn [file join $folder inverter_${length}_$wn]]
        }
    }
    lappend jobs [capacitance_job $corner [file join $folder capacitance]]
    lappend jobs [step_job $corner $params [file join $folder step]]
    variable seeds
    variable seedGroups
    set size [expr {$seeds / $seedGroups}]
    for {set group 0} {$group < $seedGroups} {incr group} {
        set first [expr {$group * $size + 1}]
        set last [expr {$group == $seedGroups - 1 ? $seeds : $first + $size - 1}]
        lappend jobs [sigma_job $corner $params $stage $first $last \
            [file join $folder sigma_$first]]
    }
    return $jobs
}

proc ::vernier::characterise::inverter_job {corner length wn folder} {
    variable ratios
    variable gateCap
    set base [lindex $::vernier::model::lengths 0]
    set stretch [expr {max(1.0, ($length / $base) ** 1.5)}]
    if {$length > $base + 1e-9} {
        set fanouts $::vernier::characterise::longFanouts
        set shapes $::vernier::characterise::longShapes
    } else {
        set fanouts $::vernier::characterise::fanouts
        set shapes $::vernier::characterise::shapes
    }
    set pulse [number [expr {1.1 * $stretch}]]
    set stop [number [expr {2.4 * $stretch}]]
    set vdd [dict get $corner vdd]
    set half [number [expr {$vdd / 2.0}]]
    set low [number [expr {$vdd * 0.2}]]
    set high [number [expr {$vdd * 0.8}]]

    set lines {}
    set names {}
    set points {}
    set index 0
    foreach ratio $ratios {
        set wp [number [expr {$wn * $ratio}]]
        foreach fanout $fanouts {
            set load [number [expr {$fanout * ($wn + $wp) * $gateCap}]]
            foreach shape $shapes {
                lassign $shape first second
                set first [number [expr {$first * $wn}]]
                set second [number [expr {$second * $wn}]]
                # alterparam takes one assignment a line
                lappend lines "alterparam wn=$wn" "alterparam wp=$wp" "alterparam load=$load" \
                    "alterparam first=$first" "alterparam second=$second" reset "tran 0.5p ${stop}n" \
                    "meas tran p${index}_q integ i(vdut) from=0 to=${stop}n" \
                    "let p${index}_supply = -p${index}_q*1e15" \
                    "echo \"p${index}_supply = \$&p${index}_supply\""
                lappend names p${index}_supply
                # the input falls for a rising output
                foreach edge {rise fall} input {fall rise} {
                    set tag p${index}_$edge
                    # a slew is twice the time from 50% to 80% of the swing
                    set inEnd [expr {$input eq "fall" ? $low : $high}]
                    set outEnd [expr {$edge eq "fall" ? $low : $high}]
                    lappend lines \
                        "meas tran ${tag}_d trig v(in) val=$half $input=1 targ v(out) val=$half $edge=1" \
                        "meas tran ${tag}_i trig v(in) val=$half $input=1 targ v(in) val=$inEnd $input=1" \
                        "meas tran ${tag}_o trig v(out) val=$half $edge=1 targ v(out) val=$outEnd $edge=1"
                    foreach figure {delay slew_in slew_out} vector {d i o} scale {1e12 2e12 2e12} {
                        lappend lines "let ${tag}_$figure = ${tag}_$vector*$scale" \
                            "echo \"${tag}_$figure = \$&${tag}_$figure\""
                        lappend names ${tag}_$figure
                    }
                }
                lappend points [list $index $wn $wp $load $first/$second]
                incr index
            }
        }
    }
    set values [corner_values $corner $length]
    dict set values POINTS [join $lines \n]
    dict set values HIGH ${pulse}n
    # one launch only: the next rise falls after the end of the run
    dict set values PERIOD [number [expr {2 * $stop}]]n
    return [dict create label "inverter L $length wn $wn" folder $folder deck inverter.sp \
        text [template inverter.sp $values] names $names \
        records [list ::vernier::characterise::inverter_records $length $points]]
}

# Supply charge of the inverter under test over one rise and fall of its output, in
# fC, with its input slews of both edges.
proc ::vernier::characterise::inverter_records {length points figures} {
    set records {}
    foreach point $points {
        lassign $point index wn wp load shape
        foreach edge {rise fall} {
            set tag p${index}_$edge
            lappend records [list inverter $length $wn $wp $load $shape $edge \
                [dict get $figures ${tag}_delay] [dict get $figures ${tag}_slew_in] \
                [dict get $figures ${tag}_slew_out]]
        }
        lappend records [list supply $length $wn $wp $load $shape [dict get $figures p${index}_supply] \
            [dict get $figures p${index}_rise_slew_in] [dict get $figures p${index}_fall_slew_in]]
    }
    return $records
}

proc ::vernier::characterise::capacitance_job {corner folder} {
    set length [lindex $::vernier::model::lengths 0]
    variable ramps
    variable gates
    variable gateLengths
    variable inverters
    variable diffusions
    set vdd [dict get $corner vdd]

    set items {}
    foreach gateLength $gateLengths {
        foreach size $gates {
            lappend items [list gate_low {*}$size $gateLength] [list gate_high {*}$size $gateLength]
        }
    }
    foreach inverterLength $::vernier::model::lengths {
        foreach size $inverters {
            lappend items [list inverter {*}$size $inverterLength]
        }
    }
    foreach width $diffusions {
        lappend items [list diffusion_n $width 1 $length] [list diffusion_p $width 1 $length]
    }

    # LOADS
    set loads {}
    set index 0
    foreach item $items {
        lassign $item kind first second itemLength
        set node n$index
        lappend loads "vramp$index $node 0 pwl(0 0 100p 0 {1e-10+ramp*1e-12} {vdd}\
            1n {vdd} {1e-9+ramp*1e-12} 0)"
        switch -- $kind {
            gate_low {
                lappend loads "XG$index 0 $node 0 0 sg13_lv_nmos w=${first}u l=${itemLength}u ng=$second"
            }
            gate_high {
                lappend loads "XG$index vdd $node vdd 0 sg13_lv_nmos w=${first}u l=${itemLength}u ng=$second"
            }
            inverter {
                set load [number [expr {3 * ($first + $second)}]]
                lappend loads \
                    "XIP$index o$index $node vdd vdd sg13_lv_pmos w=${second}u l=${itemLength}u ng=1" \
                    "XIN$index o$index $node 0 0 sg13_lv_nmos w=${first}u l=${itemLength}u ng=1" \
                    "cinv$index o$index 0 ${load}f"
            }
            diffusion_n {
                lappend loads "XD$index $node 0 0 0 sg13_lv_nmos w=${first}u l=${length}u ng=1"
            }
            diffusion_p {
                lappend loads "XD$index $node vdd vdd vdd sg13_lv_pmos w=${first}u l=${length}u ng=1"
            }
        }
        incr index
    }

    # WINDOWS
    # The delay window runs from the start of the ramp to 50%, the slew window
    # from 50% to 80%, and the full window over the whole swing and 150 ps after
    # it, for the charge that a net's driver draws in a whole transition.
    set lines {}
    set names {}
    foreach ramp $ramps {
        lappend lines "alterparam ramp=$ramp" reset "tran 0.2p 1.4n"
        for {set index 0} {$index < [llength $items]} {incr index} {
            foreach edge {rise fall} start {100 1000} sign {- {}} {
                foreach window {delay slew full} from {0 0.5 0} to {0.5 0.8 1} after {0 0 150} {
                    set tag c${index}_${window}_${edge}_$ramp
                    set begin [number [expr {$start + $from * $ramp}]]
                    set end [number [expr {$start + $to * $ramp + $after}]]
                    set swing [number [expr {($to - $from) * $vdd}]]
                    lappend lines \
                        "meas tran ${tag}_q integ i(vramp$index) from=${begin}p to=${end}p" \
                        "let $tag = ${sign}${tag}_q/$swing*1e15" \
                        "echo \"$tag = \$&$tag\""
                    lappend names $tag
                }
            }
        }
    }
    set values [corner_values $corner $length]
    dict set values LOADS [join $loads \n]
    dict set values RAMPS [join $lines \n]
    return [dict create label capacitance folder $folder deck capacitance.sp \
        text [template capacitance.sp $values] names $names \
        records [list ::vernier::characterise::capacitance_records $items]]
}

proc ::vernier::characterise::capacitance_records {items figures} {
    variable ramps
    set records {}
    set index 0
    foreach item $items {
        lassign $item kind first second itemLength
        foreach ramp $ramps {
            foreach edge {rise fall} {
                foreach window $::vernier::model::windows {
                    set value [dict get $figures c${index}_${window}_${edge}_$ramp]
                    if {$value <= 0} {
                        error "characterise: $kind $first $second drew no charge\
                            ($window window, $edge, ramp $ramp ps)"
                    }
                    # twice the ramp's own 50% to 80% time is its slew
                    lappend records [list capacitance $kind $first $second $itemLength $window $edge \
                        [number [expr {0.6 * $ramp}]] $value]
                }
            }
        }
        incr index
    }
    return $records
}

proc ::vernier::characterise::step_job {corner params folder} {
    set get ::vernier::params::get
    set length [{*}$get $params fast_l]
    set unit [{*}$get $params trim_w0]
    set values [corner_values $corner $length]
    dict set values WN [{*}$get $params fast_wn]
    dict set values WP [{*}$get $params fast_wp]
    dict set values UNIT_W $unit
    dict set values OCTET_W [number [expr {8 * $unit}]]
    dict set values TRIM_L [{*}$get $params trim_l]
    set setup [list $unit [{*}$get $params trim_l] [{*}$get $params fast_wn] [{*}$get $params fast_wp]]
    return [dict create label "switched load" folder $folder deck step.sp \
        text [template step.sp $values] \
        names {step_unit_fall step_unit_rise step_octet_fall step_octet_rise} \
        records [list ::vernier::characterise::step_records $setup]]
}

proc ::vernier::characterise::step_records {setup figures} {
    lassign $setup unit trimLength wn wp
    set records {}
    foreach size {unit octet} fingers {1 8} {
        set width [number [expr {$unit * $fingers}]]
        foreach edge {fall rise} {
            lappend records [list step $size $width $fingers $trimLength $wn $wp $edge \
                [dict get $figures step_${size}_$edge]]
        }
    }
    return $records
}

proc ::vernier::characterise::sigma_job {corner params stage first last folder} {
    set get ::vernier::params::get
    set vdd [dict get $corner vdd]
    set half [number [expr {$vdd / 2.0}]]
    set lines {}
    set names {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend lines "setseed $seed" mc_source "tran 0.5p 1.6n" \
            "meas tran slow_$seed trig v(s1) val=$half rise=1 targ v(s2) val=$half rise=1" \
            "meas tran fast_$seed trig v(f1) val=$half rise=1 targ v(f2) val=$half rise=1" \
            "let ts_$seed = slow_$seed*1e12" "let tf_$seed = fast_$seed*1e12" \
            "echo \"ts_$seed = \$&ts_$seed\"" "echo \"tf_$seed = \$&tf_$seed\""
        lappend names ts_$seed tf_$seed
    }
    set values [corner_values $corner [{*}$get $params slow_l] 1]
    dict set values DRIVER_WN [{*}$get $params slow_wn]
    dict set values DRIVER_WP [{*}$get $params slow_wp]
    dict set values TRIM_LINES [trim_lines $params]
    dict set values SAMPLES [join $lines \n]
    return [dict create label "sigma $first-$last" folder $folder deck sigma.sp \
        text [template sigma.sp $values] names $names \
        files [dict create stage.spice $stage] \
        records [list ::vernier::characterise::sigma_records \
            [list stage $first $last [stage_sizes $params]]]]
}

proc ::vernier::characterise::sigma_records {setup figures} {
    lassign $setup stage first last sizes
    set records [list [list sizes $stage {*}$sizes]]
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend records [list sigma $stage $seed [dict get $figures ts_$seed] \
            [dict get $figures tf_$seed]]
    }
    return $records
}

# RUN
# Write each job's folder and deck, run them all with up to `workers` ngspice
# processes, and write results.txt of each corner once all of its runs have passed.
# corners is a list of {corner folder jobs}. Records of the kinds in keep are taken
# over from each corner's earlier results, which must exist.
proc ::vernier::characterise::run {corners workers {keep {}}} {
    set all {}
    set owners {}
    set kept [dict create]
    foreach entry $corners {
        lassign $entry corner folder jobs
        set earlier {}
        if {[llength $keep] > 0} {
            foreach record [read_results [file join $folder results.txt]] {
                if {[lindex $record 0] in $keep} {
                    lappend earlier $record
                }
            }
        }
        dict set kept [dict get $corner name] $earlier
        file delete -force $folder
        file mkdir $folder
        foreach job $jobs {
            ::vernier::spice::folder [dict get $job folder]
            write [file join [dict get $job folder] [dict get $job deck]] [dict get $job text]
            if {[dict exists $job files]} {
                dict for {name text} [dict get $job files] {
                    write [file join [dict get $job folder] $name] $text
                }
            }
            lappend all $job
            lappend owners [dict get $corner name]
        }
    }

    variable progress
    array unset progress
    foreach owner $owners {
        incr progress($owner,total)
        set progress($owner,done) 0
    }
    set started [clock milliseconds]
    set figures [::vernier::spice::batch $all $workers \
        [list ::vernier::characterise::report $all $owners $started]]

    set index 0
    set written {}
    foreach entry $corners {
        lassign $entry corner folder jobs
        set records [dict get $kept [dict get $corner name]]
        foreach job $jobs {
            lappend records {*}[{*}[dict get $job records] [lindex $figures $index]]
            incr index
        }
        set path [file join $folder results.txt]
        write_results $path $corner $records
        lappend written $path
    }
    return $written
}

proc ::vernier::characterise::report {jobs owners started index seconds} {
    variable progress
    set owner [lindex $owners $index]
    incr progress($owner,done)
    set total [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "characterise %s: %s done in %.1f s (%d of %d, %.0f s so far)" \
        $owner [dict get [lindex $jobs $index] label] $seconds \
        $progress($owner,done) $progress($owner,total) $total]
    flush stdout
}

# RESULTS FILE
# One record a line; written to a temporary file and renamed at the end.
proc ::vernier::characterise::write_results {path corner records} {
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel "# Written by tool/vernier characterise at corner [dict get $corner name]\
        ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C)."
    puts $channel [list corner [dict get $corner name] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp]]
    foreach record $records {
        puts $channel $record
    }
    puts $channel end
    close $channel
    file rename -force $temporary $path
}

proc ::vernier::characterise::read_results {path} {
    set lines [split [::vernier::params::text $path "characterise: no results at $path; run tool/vernier characterise first"] \n]
    set records {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$ended} {
            error "characterise: $path:$number: text after the end line"
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        if {![string is list $line] || [llength $line] < 2} {
            error "characterise: $path:$number: cannot parse '$line'"
        }
        lappend records $line
    }
    if {!$ended} {
        error "characterise: $path is truncated (no end line)"
    }
    return $records
}
