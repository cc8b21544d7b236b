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

    # CAPACITANCE LOADS
    variable ramps {50 100 200}          ;# ps, full swing
    variable gates {{0.5 1} {2 1} {4 4} {16 8}}
    variable gateLengths {0.13 0.22 0.35}
    variable inverters {{0.5 1} {1 1} {1 3} {2 4}}
    variable diffusions {1 4}

    # MISMATCH
    variable seeds 30
    variable seedGroups 2
    variable minimum {0.5 1.0}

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
# The stage subcircuits for a params dict, with every trim bit as one device of
# 2^b fingers.
proc ::vernier::characterise::stage_netlist {params} {
    set get {::vernier::params::get}
    set bits [{*}$get $params trim_bits]
    set ports {}
    set devices {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trimb$bit
        set fingers [expr {1 << $bit}]
        set width [number [expr {[{*}$get $params trim_unit_w] * $fingers}]]
        lappend devices "XM$bit trimb$bit node trimb$bit vss sg13_lv_nmos w=${width}u\
            l=[{*}$get $params trim_l]u ng=$fingers m=1"
    }
    set values [dict create TRIM_PORTS [join $ports] TRIM_DEVICES [join $devices \n]]
    foreach name {slow_wn slow_wp fast_wn fast_wp chain_l slow_load_w slow_load_ng
                  slow_load_l nand_wn nand_wp nand_l out_wn out_wp out_l} {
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
# records, a command prefix that turns its figures into result records.
proc ::vernier::characterise::jobs {corner params folder} {
    set length [::vernier::params::get $params chain_l]
    set jobs {}
    variable widths
    foreach wn $widths {
        lappend jobs [inverter_job $corner $length $wn [file join $folder inverter_$wn]]
    }
    lappend jobs [capacitance_job $corner $length [file join $folder capacitance]]
    lappend jobs [step_job $corner $params [file join $folder step]]
    variable seeds
    variable seedGroups
    variable minimum
    set minimumParams $params
    lassign $minimum wn wp
    foreach name {slow_wn fast_wn} {dict set minimumParams $name $wn}
    foreach name {slow_wp fast_wp} {dict set minimumParams $name $wp}
    set stages [dict create design $params minimum $minimumParams]
    set get ::vernier::params::get
    foreach stage [lrange $::vernier::model::sigmaStages 2 end] {
        set scale [expr {[string range $stage 4 end] / 10.0}]
        set scaled $params
        dict set scaled slow_wn [expr {1.0 * $scale}]
        dict set scaled slow_wp [expr {2.0 * $scale}]
        dict set scaled slow_load_w [number [expr {[{*}$get $params slow_load_w] * $scale
            / [{*}$get $params slow_wn]}]]
        dict set stages $stage $scaled
    }
    set size [expr {$seeds / $seedGroups}]
    dict for {stage stageParams} $stages {
        for {set group 0} {$group < $seedGroups} {incr group} {
            set first [expr {$group * $size + 1}]
            set last [expr {$group == $seedGroups - 1 ? $seeds : $first + $size - 1}]
            lappend jobs [sigma_job $corner $params $stage $stageParams $first $last \
                [file join $folder sigma_${stage}_$first]]
        }
    }
    return $jobs
}

proc ::vernier::characterise::inverter_job {corner length wn folder} {
    variable ratios
    variable fanouts
    variable shapes
    variable gateCap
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
                    "alterparam first=$first" "alterparam second=$second" reset "tran 0.5p 2.4n"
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
    return [dict create label "inverter wn $wn" folder $folder deck inverter.sp \
        text [template inverter.sp $values] names $names \
        records [list ::vernier::characterise::inverter_records $length $points]]
}

proc ::vernier::characterise::inverter_records {length points figures} {
    set records [list [list length $length]]
    foreach point $points {
        lassign $point index wn wp load shape
        foreach edge {rise fall} {
            set tag p${index}_$edge
            lappend records [list inverter $wn $wp $load $shape $edge \
                [dict get $figures ${tag}_delay] [dict get $figures ${tag}_slew_in] \
                [dict get $figures ${tag}_slew_out]]
        }
    }
    return $records
}

proc ::vernier::characterise::capacitance_job {corner length folder} {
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
    foreach size $inverters {
        lappend items [list inverter {*}$size $length]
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
                    "XIP$index o$index $node vdd vdd sg13_lv_pmos w=${second}u l=${length}u ng=1" \
                    "XIN$index o$index $node 0 0 sg13_lv_nmos w=${first}u l=${length}u ng=1" \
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
    # from 50% to 80%.
    set lines {}
    set names {}
    foreach ramp $ramps {
        lappend lines "alterparam ramp=$ramp" reset "tran 0.2p 1.4n"
        for {set index 0} {$index < [llength $items]} {incr index} {
            foreach edge {rise fall} start {100 1000} sign {- {}} {
                foreach window {delay slew} from {0 0.5} to {0.5 0.8} {
                    set tag c${index}_${window}_${edge}_$ramp
                    set begin [number [expr {$start + $from * $ramp}]]
                    set end [number [expr {$start + $to * $ramp}]]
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
                foreach window {delay slew} {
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
    set length [{*}$get $params chain_l]
    set unit [{*}$get $params trim_unit_w]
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

proc ::vernier::characterise::sigma_job {corner params stage stageParams first last folder} {
    set get ::vernier::params::get
    set length [{*}$get $params chain_l]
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
    set values [corner_values $corner $length 1]
    dict set values DRIVER_WN [{*}$get $params slow_wn]
    dict set values DRIVER_WP [{*}$get $params slow_wp]
    dict set values TRIM_LINES [trim_lines $stageParams]
    dict set values SAMPLES [join $lines \n]
    return [dict create label "sigma $stage $first-$last" folder $folder deck sigma.sp \
        text [template sigma.sp $values] names $names \
        files [dict create stage.spice [stage_netlist $stageParams]] \
        records [list ::vernier::characterise::sigma_records \
            [list $stage $first $last [stage_sizes $stageParams]]]]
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
# corners is a list of {corner folder jobs}.
proc ::vernier::characterise::run {corners workers} {
    set all {}
    set owners {}
    foreach entry $corners {
        lassign $entry corner folder jobs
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
        set records {}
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
