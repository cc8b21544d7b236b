package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases model]
set vernier [file join $root tool vernier]

proc scratch {name} {
    set folder [file join $::root build tests model_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# MODEL FILES
test model-files-read {the committed model of every locked corner reads back} -body {
    lmap name {typical slow fast} {
        dict get [::vernier::model::read [file join $root model $name.tcl]] process
    }
} -result {tt ss ff}

test model-missing {a missing model file fails} -body {
    ::vernier::model::read [file join $cases nowhere.tcl]
} -returnCodes error -match glob -result {model: no model file *nowhere.tcl; run tool/vernier fit}

test model-truncated {a model file cut short fails} -body {
    ::vernier::model::read [file join $cases truncated.tcl]
} -returnCodes error -match glob -result {model: *truncated.tcl is truncated (no end line)}

test model-missing-value {a model file that lacks a value fails} -body {
    ::vernier::model::read [file join $cases missing_value.tcl]
} -returnCodes error -match glob -result {model: *missing_value.tcl has no delay_rise_tau}

test model-garbled {a garbled line fails with its line number} -body {
    ::vernier::model::read [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {model: *garbled.tcl:3: cannot parse 'vdd 1.2 V'}

test model-no-generator {a model file without its generator line fails} -body {
    ::vernier::model::read [file join $cases no_generator.tcl]
} -returnCodes error -match glob -result {model: *no_generator.tcl does not start with the generator line}

test model-write-read {a written model reads back with the same values} -body {
    set model [::vernier::model::read [file join $root model slow.tcl]]
    set path [file join [scratch write] slow.tcl]
    ::vernier::model::write $path $model
    set again [::vernier::model::read $path]
    expr {[dict get $again delay_fall_tau] == [dict get $model delay_fall_tau]
          && [dict get $again l35_supply_p] == [dict get $model l35_supply_p]
          && [dict get $again corner] eq "slow"}
} -result 1

test model-write-incomplete {a model that lacks a value is not written, not even in part} -body {
    set model [::vernier::model::read [file join $root model slow.tcl]]
    dict unset model sigma_samples
    set folder [scratch incomplete]
    catch {::vernier::model::write [file join $folder slow.tcl] $model} message
    list $message [glob -nocomplain -directory $folder *]
} -result {{model: no value for sigma_samples} {}}

# FIT ON BAD INPUT
# Each leaves no model file, and no temporary one, behind.
proc fit_fails {name arguments} {
    set folder [scratch $name]
    set status [catch {exec tclsh $::vernier fit {*}$arguments --model $folder 2>@1} message]
    list $status [lindex [split $message \n] 0] [glob -nocomplain -directory $folder *]
}

test model-fit-nokit {a corner file that names kit nokit fails the fit} -body {
    fit_fails nokit [list --corners [file join $root tests cases corners nokit.toml] \
        --build [file join $cases results_good]]
} -match glob -result {1 {corners: *corner typical names kit nokit*} {}}

test model-fit-no-results {a corner that was never characterised fails the fit} -body {
    fit_fails no_results [list --corner typical --build [file join $cases nowhere]]
} -match glob -result {1 {characterise: no results at *; run tool/vernier characterise first} {}}

test model-fit-truncated-results {results cut short fail the fit} -body {
    fit_fails truncated_results [list --corner typical --build [file join $cases results_truncated]]
} -match glob -result {1 {characterise: *results.txt is truncated (no end line)} {}}

test model-fit-garbled-results {a results record with a word for a number fails the fit} -body {
    fit_fails garbled_results [list --corner typical --build [file join $cases results_garbled]]
} -match glob -result {1 {model: inverter record 'inverter 0.2 * rise late *' holds 'late'} {}}

test model-fit-wrong-corner {results of another corner fail the fit} -body {
    fit_fails wrong_corner [list --corner slow --build [file join $cases results_wrong_corner]]
} -match glob -result {1 {model: the results are for corner typical (tt, 1.2 V, 27 C), not slow} {}}

test model-fit-no-length {results without inverter records at one length fail the fit} -body {
    fit_fails no_length [list --corner typical --build [file join $cases results_no_length]]
} -match glob -result {1 {model: the results of typical hold no inverter records at L 0.35 um} {}}

test model-fit-good {the small good results fit and write a model that reads back} -body {
    set folder [scratch fit_good]
    exec tclsh $vernier fit --corner typical --build [file join $cases results_good] --model $folder
    set model [::vernier::model::read [file join $folder typical.tcl]]
    list [glob -nocomplain -tails -directory $folder *] [dict get $model sigma_samples] \
        [dict get $model stage_slow_l] [expr {[dict get $model l35_delay_fall_tau] > [dict get $model delay_fall_tau]}]
} -result {typical.tcl 3 0.23 1}

# FIT ON KNOWN DATA
# Delays made from chosen terms must give those terms back.
test model-fit-recovers-terms {the delay fit recovers the terms it was made from, named for its length} -body {
    set terms {1.8 4.0 2.5 1.7 -0.04}
    set records {}
    foreach wn {0.5 1 2} {
        foreach ratio {1 2 3} {
            set wp [expr {$wn * $ratio}]
            foreach load {2 6 15 35} {
                foreach slew {10 40 90} {
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wn}] $ratio $slew]
                    lappend records [list inverter 0.27 $wn $wp $load 0/0 fall $delay $slew 20]
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wp}] [expr {1.0 / $ratio}] $slew]
                    lappend records [list inverter 0.27 $wn $wp $load 0/0 rise $delay $slew 20]
                }
            }
        }
    }
    set model [::vernier::model::FitInverter $records l27_]
    lmap term {tau parasitic opposite slew slew2} value $terms {
        expr {abs([dict get $model l27_delay_fall_$term] - $value) < 1e-4}
    }
} -result {1 1 1 1 1}

# An inverter grid whose nmos drive per um grows as W^exponent around the
# 0.5 um basis nmos, with a constant drive per um on the rising edge.
proc grid_records {terms exponent widths} {
    set records {}
    foreach wn $widths {
        set drive [expr {$wn * pow($wn / 0.5, $exponent)}]
        foreach ratio {1 2 3} {
            set wp [expr {$wn * $ratio}]
            foreach load {2 6 15 35} {
                foreach slew {10 40 90} {
                    set delay [::vernier::model::DelayOf $terms [expr {$load / $drive}] \
                        [expr {$wp / $drive}] $slew]
                    lappend records [list inverter 0.13 $wn $wp $load 0/0 fall $delay $slew 20]
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wp}] \
                        [expr {double($wn) / $wp}] $slew]
                    lappend records [list inverter 0.13 $wn $wp $load 0/0 rise $delay $slew 20]
                }
            }
        }
    }
    return $records
}

test model-fit-recovers-exponent {the delay fit recovers a drive exponent and the terms made with it} -body {
    set terms {1.6 3.0 2.0 1.8 -0.02}
    set model [::vernier::model::FitInverter [grid_records $terms 0.1 {0.5 1 2}] ""]
    concat [expr {abs([dict get $model drive_fall_exponent] - 0.1) < 1e-4}] \
        [lmap term {tau parasitic opposite slew slew2} value $terms {
            expr {abs([dict get $model delay_fall_$term] - $value) < 1e-3}
        }]
} -result {1 1 1 1 1 1}

test model-fit-two-widths {two driving widths are enough for the drive exponent} -body {
    set model [::vernier::model::FitInverter [grid_records {1.6 3.0 2.0 1.8 -0.02} -0.05 {0.5 2}] ""]
    expr {abs([dict get $model drive_fall_exponent] + 0.05) < 1e-4}
} -result 1

test model-fit-one-width {records of one driving width fail the fit} -body {
    ::vernier::model::FitInverter [grid_records {1.6 3.0 2.0 1.8 -0.02} 0.1 {1}] ""
} -returnCodes error -result {model: the fall records have one driving width, and the drive exponent needs two}

test model-fit-old-record {an inverter record without its length fails} -body {
    ::vernier::model::FitInverter {{inverter 0.5 1 2 0/0 fall 20 10 20}} ""
} -returnCodes error -result {model: inverter record 'inverter 0.5 1 2 0/0 fall 20 10 20' has 9 fields, not 10}

# Supply records made from chosen terms: the inverter's own charge is
# Wn (n + n_slew s) + Wp (p + p_slew s) fC on top of its load's C vdd, with s the
# mean of the two input slews, at each load {load {rise fall}} of points.
proc supply_records {terms vdd {points {2 {10 30} 10 {120 100}}}} {
    lassign $terms n p nSlew pSlew
    set records {}
    foreach wn {0.5 1 2} {
        foreach ratio {1 2 3} {
            set wp [expr {$wn * $ratio}]
            foreach {load slews} $points {
                lassign $slews rise fall
                set slew [expr {($rise + $fall) / 2.0}]
                set charge [expr {$load * $vdd + $wn * ($n + $nSlew * $slew) + $wp * ($p + $pSlew * $slew)}]
                lappend records [list supply 0.2 $wn $wp $load 0/0 $charge $rise $fall]
            }
        }
    }
    return $records
}

test model-supply-recovers-terms {the supply fit recovers the terms it was made from} -body {
    set terms {1.2 0.8 -0.004 0.002}
    set model [::vernier::model::FitSupply [supply_records $terms 1.2] 1.2 l20_]
    concat [lmap term {n p n_slew p_slew} value $terms {
        expr {abs([dict get $model l20_supply_$term] - $value) < 1e-9}
    }] [expr {[dict get $model l20_fit_supply_max_pct] < 1e-6}]
} -result {1 1 1 1 1}

# Twenty records: good ones made from chosen terms, then short ones that draw
# under their load's charge by a fraction. 10 fF at 1.2 V needs 12 fC.
proc supply_short {count under} {
    set good [lrange [supply_records {1.2 0.8 -0.004 0.002} 1.2 \
        {2 {10 30} 10 {120 100} 4 {60 50}}] 0 [expr {19 - $count}]]
    set charge [expr {12.0 / (1.0 + $under)}]
    concat $good [lrepeat $count [list supply 0.2 1 2 10 0/0 $charge 20 20]]
}

test model-supply-short-left-out {one record in twenty short of its load's charge is left out of the fit} -body {
    set model [::vernier::model::FitSupply [supply_short 1 0.1] 1.2 l20_]
    concat [lmap term {n p n_slew p_slew} value {1.2 0.8 -0.004 0.002} {
        expr {abs([dict get $model l20_supply_$term] - $value) < 1e-9}
    }] [expr {[dict get $model l20_fit_supply_max_pct] < 1e-6}]
} -result {1 1 1 1 1}

test model-supply-short-tenth {two short records in twenty fit, three fail} -body {
    list [dict exists [::vernier::model::FitSupply [supply_short 2 0.1] 1.2 l20_] l20_supply_n] \
        [catch {::vernier::model::FitSupply [supply_short 3 0.1] 1.2 l20_} message] $message
} -result {1 1 {model: 3 of 20 supply records draw less than their load's charge}}

test model-supply-short-margin {a record 1.9% under its load's charge is kept, 2.1% under is short} -body {
    # three of them: kept they fit, short they are more than a tenth
    list [catch {::vernier::model::FitSupply [supply_short 3 0.019] 1.2 l20_}] \
        [catch {::vernier::model::FitSupply [supply_short 3 0.021] 1.2 l20_}]
} -result {0 1}

test model-supply-garbled {a supply record with a word for its charge fails} -body {
    ::vernier::model::FitSupply [concat [supply_records {1.2 0.8 -0.004 0.002} 1.2] \
        {{supply 0.2 1 2 10 0/0 late 20 20}}] 1.2 l20_
} -returnCodes error -result {model: supply record 'supply 0.2 1 2 10 0/0 late 20 20' holds 'late'}

test model-supply-short-record {a supply record short of a field fails} -body {
    ::vernier::model::FitSupply {{supply 0.2 1 2 10 0/0 14.5 20}} 1.2 l20_
} -returnCodes error -result {model: supply record 'supply 0.2 1 2 10 0/0 14.5 20' has 8 fields, not 9}

test model-supply-too-few {seven supply records are too few} -body {
    ::vernier::model::FitSupply [lrange [supply_records {1.2 0.8 -0.004 0.002} 1.2] 0 6] 1.2 l20_
} -returnCodes error -result {model: only 7 supply records}

test model-capacitance-no-length {capacitance results without inverter inputs at one length fail} -body {
    set records [::vernier::characterise::read_results [file join $cases results_good typical results.txt]]
    set kept [lmap record $records {
        expr {[lindex $record 0] eq "capacitance"
            && !([lindex $record 1] eq "inverter" && [lindex $record 4] == 0.35) ? $record : [continue]}
    }]
    ::vernier::model::FitCapacitance $kept
} -returnCodes error -result {model: too few inverter input records at L 0.35 um}

# Terms of a model at the first length alone, for a prediction over linear loads.
proc drive_model {fallExponent riseExponent} {
    set model [dict create drive_fall_exponent $fallExponent drive_rise_exponent $riseExponent]
    foreach edge {fall rise} {
        foreach term {tau parasitic opposite slew slew2} value {1.6 3.0 2.0 1.8 -0.02} {
            dict set model delay_${edge}_$term $value
        }
        foreach term {tau parasitic opposite input} value {2.0 4.0 1.5 0.3} {
            dict set model slew_${edge}_$term $value
        }
    }
    return $model
}

test model-drive-width {the drive exponent scales widths around the basis device of each edge} -body {
    # D = W (W / Wb)^exponent: Wb is 0.5 um falling and 1.0 um rising
    set model [drive_model 0.1 -0.02]
    set terms {1.6 3.0 2.0 1.8 -0.02}
    set checks {}
    foreach {wn wp edge drive against} [list \
            0.5 1.0 fall 0.5 1.0 \
            2.0 1.0 fall [expr {2.0 * 4.0 ** 0.1}] 1.0 \
            0.5 1.0 rise 1.0 0.5 \
            0.5 4.0 rise [expr {4.0 * 4.0 ** -0.02}] 0.5] {
        lassign [::vernier::model::inverter $model $wn $wp {{linear 10}} $edge 30] delay
        set expected [::vernier::model::DelayOf $terms [expr {10.0 / $drive}] [expr {$against / $drive}] 30]
        lappend checks [expr {abs($delay / $expected - 1) < 1e-12}]
    }
    set checks
} -result {1 1 1 1}

test model-missing-exponent {a model file without a drive exponent fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set path [file join [scratch no_exponent] typical.tcl]
    ::vernier::model::write $path $model
    set channel [open $path]
    set lines [lsearch -all -inline -not [split [read $channel] \n] l27_drive_fall_exponent*]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    ::vernier::model::read $path
} -returnCodes error -match glob -result {model: *typical.tcl has no l27_drive_fall_exponent}

# LENGTHS
test model-prefix {names at the first length have no prefix, the others their length} -body {
    lmap length {0.13 0.2 0.27 0.35} {::vernier::model::prefix $length}
} -result {{} l20_ l27_ l35_}

test model-prefix-unknown {a length that was not characterised has no names} -body {
    ::vernier::model::prefix 0.3
} -returnCodes error -result {model: no inverters were characterised at L 0.3 um}

test model-length-outside {an inverter length outside the characterised range fails, either side} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    lmap length {0.12 0.4} {
        catch {::vernier::model::inverter $model 1.0 2.0 {{linear 10}} fall 30 $length} message
        set message
    }
} -result {{model: L 0.12 um is outside the characterised 0.13 to 0.35 um} {model: L 0.4 um is outside the characterised 0.13 to 0.35 um}}

test model-length-exact {at a characterised length the prediction is that length's own} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set loads {{inverter 1 2 0.27} {linear 8}}
    concat [lmap edge {rise fall} {
        expr {[::vernier::model::inverter $model 1.0 2.0 $loads $edge 40 0.27]
            eq [::vernier::model::InverterAt $model 1.0 2.0 $loads $edge 40 l27_]}
    }] [expr {[::vernier::model::supply $model 1.0 2.0 40 0.27]
        == (([dict get $model l27_supply_n] + [dict get $model l27_supply_n_slew] * 40) * 1.0
            + ([dict get $model l27_supply_p] + [dict get $model l27_supply_p_slew] * 40) * 2.0)}]
} -result {1 1 1}

test model-length-between {a delay at L 0.23 lies between those at 0.2 and 0.27, on the log-log line} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set fraction [expr {log(0.23 / 0.2) / log(0.27 / 0.2)}]
    set checks {}
    foreach edge {rise fall} {
        lassign [::vernier::model::inverter $model 1.0 2.0 {{linear 10}} $edge 40 0.2] short
        lassign [::vernier::model::inverter $model 1.0 2.0 {{linear 10}} $edge 40 0.27] long
        lassign [::vernier::model::inverter $model 1.0 2.0 {{linear 10}} $edge 40 0.23] middle
        lappend checks [expr {$short < $middle && $middle < $long}] \
            [expr {abs($middle / ($short * ($long / $short) ** $fraction) - 1) < 1e-9}]
    }
    set checks
} -result {1 1 1 1}

test model-length-capacitance {an inverter input halfway between two lengths is the mean of both} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set values [lmap length {0.2 0.235 0.27} {
        ::vernier::model::capacitance $model [list [list inverter 1 2 $length]] delay fall 40
    }]
    lassign $values short middle long
    list [expr {$long != $short}] [expr {abs($middle - ($short + $long) / 2.0) < 1e-12}]
} -result {1 1}

# PREDICTION
test model-rise-slower-at-one-to-one {a 1:1 inverter rises slower than it falls} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    lassign [::vernier::model::inverter $model 1.0 1.0 {{linear 10}} rise 30] rise
    lassign [::vernier::model::inverter $model 1.0 1.0 {{linear 10}} fall 30] fall
    expr {$rise > 1.3 * $fall}
} -result 1

test model-load-adds-delay {more load gives more delay on both edges} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    lmap edge {rise fall} {
        lassign [::vernier::model::inverter $model 1.0 2.0 {{linear 5}} $edge 30] light
        lassign [::vernier::model::inverter $model 1.0 2.0 {{linear 20}} $edge 30] heavy
        expr {$heavy > $light}
    }
} -result {1 1}

test model-switched-load-edges {a switched-in nmos gate load adds more to a falling node} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set added {}
    foreach edge {fall rise} {
        set in [::vernier::model::capacitance $model {{gate_low 4.8 8 0.22}} delay $edge 40]
        set out [::vernier::model::capacitance $model {{gate_high 4.8 8 0.22}} delay $edge 40]
        lappend added [expr {$in - $out}]
    }
    expr {[lindex $added 0] > 1.5 * [lindex $added 1] && [lindex $added 1] > 0}
} -result 1

test model-gate-length-range {a gate load longer than any characterised fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    ::vernier::model::capacitance $model {{gate_low 4 4 0.5}} delay fall 40
} -returnCodes error -match glob -result {model: gate load length 0.5 um is outside the characterised *}

test model-unknown-load {an unknown load kind fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    ::vernier::model::capacitance $model {{resistor 4}} delay fall 40
} -returnCodes error -result {model: unknown load kind 'resistor'}

test model-sampler-length {a sampler length other than the first inverter length fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    dict set params nand_l 0.2
    ::vernier::model::stage $model $params
} -returnCodes error -result {model: the sampler is fitted for L 0.13 um only, but nand_l is 0.2}

test model-stage-slow-length {a longer slow chain gives a slower slow stage} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    set short [::vernier::model::stage $model [dict merge $params {slow_l 0.2}]]
    set long [::vernier::model::stage $model [dict merge $params {slow_l 0.3}]]
    list [lsort [dict keys $long]] [expr {[dict get $long slow] > [dict get $short slow]}]
} -result {{charge fast sampler slow} 1}

test model-stage-sampler {the sampler's decision is a part of the stage's charge that the slow load does not change} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root tests cases stage.params]]
    set loaded [::vernier::model::stage $model $params]
    set bare [::vernier::model::stage $model [dict merge $params {slow_load_w 0 slow_load_ng 0}]]
    list [expr {[dict get $loaded sampler] > 0 && [dict get $loaded sampler] < [dict get $loaded charge]}] \
        [expr {[dict get $loaded sampler] == [dict get $bare sampler]}] \
        [expr {[dict get $loaded charge] > [dict get $bare charge]}]
} -result {1 1 1}

test model-stage-slow-load {a slow load of no fingers adds nothing, one of two fingers adds delay} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    set bare [::vernier::model::stage $model [dict merge $params {slow_load_w 0 slow_load_ng 0}]]
    set none [::vernier::model::stage $model [dict merge $params {slow_load_w 5 slow_load_ng 0}]]
    set two [::vernier::model::stage $model [dict merge $params {slow_load_w 5 slow_load_ng 2}]]
    list [expr {[dict get $none slow] == [dict get $bare slow]}] \
        [expr {[dict get $two slow] > [dict get $bare slow]}]
} -result {1 1}

test model-stage-edges {the reset edge is predicted apart from the conversion edge} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    set rise [::vernier::model::stage $model $params edge rise]
    set fall [::vernier::model::stage $model $params edge fall]
    expr {[dict get $rise slow] != [dict get $fall slow] && [dict get $rise fast] != [dict get $fall fast]}
} -result 1

test model-stage-bad-fingers {a finger form other than schematic or extracted fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    ::vernier::model::stage $model $params fingers drawn
} -returnCodes error -result {model: fingers is schematic or extracted}

# COMMAND
test model-predict-command {predict prints the stage delays and FO4 of a corner} -body {
    set output [exec tclsh $vernier predict typical]
    list [regexp {typical  slow stage +[0-9.]+ ps  fast stage +[0-9.]+ ps  raw LSB +-?[0-9.]+ ps} $output] \
        [regexp {FO4 fall +[0-9.]+ ps  rise +[0-9.]+ ps} $output]
} -result {1 1}

test model-predict-override {a longer slow chain predicts a slower slow stage} -body {
    set base [exec tclsh $vernier predict slow slow_l=0.2]
    set long [exec tclsh $vernier predict slow slow_l=0.3]
    regexp {slow stage +([0-9.]+)} $base -> first
    regexp {slow stage +([0-9.]+)} $long -> second
    expr {$second > $first}
} -result 1

test model-predict-inverter {predict prints both edges of one inverter} -body {
    llength [split [exec tclsh $vernier predict fast inverter 1.0 2.0 10] \n]
} -result 2

test model-predict-nokit {predict at a corner with no model fails} -body {
    exec tclsh $vernier predict nokit
} -returnCodes error -match glob -result {model: no model file *nokit.tcl; run tool/vernier fit}

test model-predict-bad-override {an override of a name the params file lacks fails} -body {
    exec tclsh $vernier predict typical slow_width=2
} -returnCodes error -match glob -result {predict: 'slow_width=2' is not NAME=VALUE*}
