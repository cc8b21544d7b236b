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
} -match glob -result {1 {model: inverter record * holds 'late'} {}}

test model-fit-wrong-corner {results of another corner fail the fit} -body {
    fit_fails wrong_corner [list --corner slow --build [file join $cases results_wrong_corner]]
} -match glob -result {1 {model: the results are for corner typical (tt, 1.2 V, 27 C), not slow} {}}

test model-fit-good {the small good results fit and write a model that reads back} -body {
    set folder [scratch fit_good]
    exec tclsh $vernier fit --corner typical --build [file join $cases results_good] --model $folder
    set model [::vernier::model::read [file join $folder typical.tcl]]
    list [glob -nocomplain -tails -directory $folder *] [dict get $model sigma_samples]
} -result {typical.tcl 3}

# FIT ON KNOWN DATA
# Delays made from chosen terms must give those terms back.
test model-fit-recovers-terms {the delay fit recovers the terms it was made from} -body {
    set terms {1.8 4.0 2.5 1.7 -0.04}
    set records {}
    foreach wn {0.5 1 2} {
        foreach ratio {1 2 3} {
            set wp [expr {$wn * $ratio}]
            foreach load {2 6 15 35} {
                foreach slew {10 40 90} {
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wn}] $ratio $slew]
                    lappend records [list inverter $wn $wp $load 0 fall $delay $slew 20]
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wp}] [expr {1.0 / $ratio}] $slew]
                    lappend records [list inverter $wn $wp $load 0 rise $delay $slew 20]
                }
            }
        }
    }
    set model [::vernier::model::FitInverter $records]
    lmap term {tau parasitic opposite slew slew2} value $terms {
        expr {abs([dict get $model delay_fall_$term] - $value) < 1e-4}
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
                    lappend records [list inverter $wn $wp $load 0/0 fall $delay $slew 20]
                    set delay [::vernier::model::DelayOf $terms [expr {double($load) / $wp}] \
                        [expr {double($wn) / $wp}] $slew]
                    lappend records [list inverter $wn $wp $load 0/0 rise $delay $slew 20]
                }
            }
        }
    }
    return $records
}

test model-fit-recovers-exponent {the delay fit recovers a drive exponent and the terms made with it} -body {
    set terms {1.6 3.0 2.0 1.8 -0.02}
    set model [::vernier::model::FitInverter [grid_records $terms 0.1 {0.5 1 2}]]
    concat [expr {abs([dict get $model drive_fall_exponent] - 0.1) < 1e-4}] \
        [lmap term {tau parasitic opposite slew slew2} value $terms {
            expr {abs([dict get $model delay_fall_$term] - $value) < 1e-3}
        }]
} -result {1 1 1 1 1 1}

test model-fit-two-widths {two driving widths are enough for the drive exponent} -body {
    set model [::vernier::model::FitInverter [grid_records {1.6 3.0 2.0 1.8 -0.02} -0.05 {0.5 2}]]
    expr {abs([dict get $model drive_fall_exponent] + 0.05) < 1e-4}
} -result 1

test model-fit-one-width {records of one driving width fail the fit} -body {
    ::vernier::model::FitInverter [grid_records {1.6 3.0 2.0 1.8 -0.02} 0.1 {1}]
} -returnCodes error -result {model: the fall records have one driving width, and the drive exponent needs two}

test model-drive-width {the drive exponent scales widths around the basis device of each edge} -body {
    set model [dict create drive_fall_exponent 0.1 drive_rise_exponent -0.02]
    list [::vernier::model::drive_width $model 0.5 fall] [::vernier::model::drive_width $model 1.0 rise] \
        [expr {[::vernier::model::drive_width $model 2.0 fall] > 2.0}] \
        [expr {[::vernier::model::drive_width $model 0.25 fall] < 0.25}] \
        [expr {[::vernier::model::drive_width $model 2.0 rise] < 2.0}] \
        [expr {[::vernier::model::drive_width $model 0.5 rise] > 0.5}]
} -result {0.5 1.0 1 1 1 1}

test model-missing-exponent {a model file without a drive exponent fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set path [file join [scratch no_exponent] typical.tcl]
    ::vernier::model::write $path $model
    set channel [open $path]
    set lines [lsearch -all -inline -not [split [read $channel] \n] drive_fall_exponent*]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    ::vernier::model::read $path
} -returnCodes error -match glob -result {model: *typical.tcl has no drive_fall_exponent}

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

test model-chain-length {a chain length other than the fitted one fails} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    dict set params chain_l 0.2
    ::vernier::model::stage $model $params
} -returnCodes error -match glob -result {model: inverters are fitted for L 0.13 um only, but chain_l is 0.2}

# COMMAND
test model-predict-command {predict prints the stage delays and FO4 of a corner} -body {
    set output [exec tclsh $vernier predict typical]
    list [regexp {typical  slow stage +[0-9.]+ ps  fast stage +[0-9.]+ ps  raw LSB +-?[0-9.]+ ps} $output] \
        [regexp {FO4 fall +[0-9.]+ ps  rise +[0-9.]+ ps} $output]
} -result {1 1}

test model-predict-override {a larger slow load predicts a slower slow stage} -body {
    set base [exec tclsh $vernier predict slow slow_load_w=20]
    set heavy [exec tclsh $vernier predict slow slow_load_w=40]
    regexp {slow stage +([0-9.]+)} $base -> first
    regexp {slow stage +([0-9.]+)} $heavy -> second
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
