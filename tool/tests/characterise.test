package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set spiceCases [file join $root tests cases spice]
set vernier [file join $root tool vernier]
set typical {name typical process tt vdd 1.2 temp 27 kit ihp-sg13g2}
set stageParams [file join $root tests cases stage.params]

proc case_text {name} {
    set channel [open [file join $::spiceCases $name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

proc case_job {folder name names} {
    dict create label $name folder [file join $folder $name] deck $name.sp \
        text [case_text $name] names $names \
        records [list apply {{figures} {list [list divider [dict get $figures half]]}}]
}

proc batch_case {name names} {
    set folder [::vernier::spice::folder [file join $::root build tests batch_$name] \
        [file join $::spiceCases $name.sp]]
    ::vernier::spice::batch [list [dict create folder $folder deck $name.sp names $names]] 2
}

# PARALLEL RUNS
test characterise-batch-good {figures of parallel runs come back in job order} -body {
    set jobs {}
    foreach index {0 1 2} {
        set folder [::vernier::spice::folder [file join $root build tests batch_good_$index] \
            [file join $spiceCases divider.sp]]
        lappend jobs [dict create folder $folder deck divider.sp names half]
    }
    lmap figures [::vernier::spice::batch $jobs 2] {dict get $figures half}
} -result {0.5 0.5 0.5}

test characterise-batch-error {a run that ends in an error fails the batch} -body {
    batch_case broken half
} -returnCodes error -match glob -result {spice: ngspice failed on broken.sp (Error*), see *}

test characterise-batch-no-measure {a run whose measure fails fails the batch, though ngspice exits 0} -body {
    batch_case no_measure late
} -returnCodes error -match glob -result {spice: no_measure.sp*late*}

test characterise-batch-no-deck {a job without its deck fails the batch} -body {
    set folder [::vernier::spice::folder [file join $root build tests batch_no_deck]]
    ::vernier::spice::batch [list [dict create folder $folder deck none.sp names half]] 2
} -returnCodes error -match glob -result {spice: no deck none.sp in *}

# RESULTS
test characterise-run-good {passing runs write the corner's results, closed by an end line} -body {
    set folder [file join $root build tests characterise_good]
    ::vernier::characterise::run [list [list $typical $folder \
        [list [case_job $folder divider half]]]] 2
    ::vernier::characterise::read_results [file join $folder results.txt]
} -result {{corner typical tt 1.2 27} {divider 0.5}}

test characterise-run-error {one failing run leaves no results file} -body {
    set folder [file join $root build tests characterise_error]
    set jobs [list [case_job $folder divider half] [case_job $folder broken half]]
    set status [catch {::vernier::characterise::run [list [list $typical $folder $jobs]] 2} message]
    list $status [string match {spice: ngspice failed on broken.sp (Error*} $message] \
        [file exists [file join $folder results.txt]]
} -result {1 1 0}

test characterise-run-no-measure {a run that prints no measure leaves no results file} -body {
    set folder [file join $root build tests characterise_no_measure]
    set jobs [list [case_job $folder divider half] [case_job $folder no_measure late]]
    set status [catch {::vernier::characterise::run [list [list $typical $folder $jobs]] 2} message]
    list $status [string match {spice: no_measure.sp*late*} $message] \
        [file exists [file join $folder results.txt]]
} -result {1 1 0}

test characterise-results-missing {missing results fail} -body {
    ::vernier::characterise::read_results [file join $root build tests nowhere results.txt]
} -returnCodes error -match glob -result {characterise: no results at *}

test characterise-results-truncated {results cut short fail} -body {
    ::vernier::characterise::read_results \
        [file join $root tests cases model results_truncated typical results.txt]
} -returnCodes error -match glob -result {characterise: *is truncated (no end line)}

# DECKS
test characterise-template-unfilled {a deck template with a value left out fails} -body {
    ::vernier::characterise::template fo4.sp {SECTION mos_tt VDD 1.2 TEMP 27}
} -returnCodes error -match glob -result {characterise: fo4.sp needs a value for *}

test characterise-jobs {every corner gets inverter runs at each length, capacitance, step and mismatch runs} -body {
    set params [::vernier::params::read [file join $root design tdc.params]]
    set jobs [::vernier::characterise::jobs $typical $params [file join $root build tests jobs] stage]
    lmap job $jobs {
        set label [dict get $job label]
        expr {[lindex $label 0] eq "inverter" ? "[lindex $label 2]/[lindex $label 4]" : [lindex $label 0]}
    }
} -result {0.13/0.5 0.13/1.0 0.13/2.0 0.2/0.5 0.2/1.0 0.2/2.0 0.27/0.5 0.27/1.0 0.27/2.0 0.35/0.5 0.35/1.0 0.35/2.0 capacitance switched sigma sigma}

test characterise-sigma-sample {the mismatch runs sample the stage netlist given, at the slow chain's sizes} -body {
    set params [dict merge [::vernier::params::read $stageParams] \
        {slow_wn 1.25 slow_wp 2.5 slow_l 0.27}]
    set jobs [::vernier::characterise::jobs $typical $params [file join $root build tests jobs] \
        "* stage under test"]
    set found {}
    foreach job $jobs {
        lassign [dict get $job label] kind seeds
        if {$kind ne "sigma"} continue
        set setup [lindex [dict get $job records] 1]
        set text [dict get $job text]
        lappend found $seeds [lindex $setup 0] [lindex $setup 3] \
            [dict get $job files stage.spice] \
            [regexp {XDN1 a launch 0 0 sg13_lv_nmos w=1.25u l=0.27u} $text]
    }
    set found
} -result {1-15 stage {1.25 2.5 0.27 1.5 3 0.13} {* stage under test} 1 16-30 stage {1.25 2.5 0.27 1.5 3 0.13} {* stage under test} 1}

test characterise-sigma-records {mismatch figures become a sizes record and one sigma record a seed} -body {
    ::vernier::characterise::sigma_records {stage 3 4 {1 2 0.23 1.5 3 0.13}} \
        {ts_3 120.5 tf_3 99.5 ts_4 121.0 tf_4 98.0}
} -result {{sizes stage 1 2 0.23 1.5 3 0.13} {sigma stage 3 120.5 99.5} {sigma stage 4 121.0 98.0}}

test characterise-inverter-slews {inverter slews are twice the time from 50% to 80% of the swing} -body {
    set text [dict get [::vernier::characterise::inverter_job $typical 0.13 2.0 \
        [file join $root build tests inverter_deck]] text]
    list [regexp {meas tran p0_rise_i trig v\(in\) val=0.6 fall=1 targ v\(in\) val=0.24 fall=1} $text] \
        [regexp {meas tran p0_fall_o trig v\(out\) val=0.6 fall=1 targ v\(out\) val=0.24 fall=1} $text] \
        [regexp {let p0_fall_slew_out = p0_fall_o\*2e12} $text] \
        [regexp {let p0_fall_delay = p0_fall_d\*1e12} $text]
} -result {1 1 1 1}

test characterise-inverter-shapers {the shaper loads scale with the tested nmos width} -body {
    lmap wn {0.5 2.0} {
        set text [dict get [::vernier::characterise::inverter_job $typical 0.13 $wn \
            [file join $root build tests inverter_deck]] text]
        lmap name {first second} {
            lsort -unique -real [lmap {- value} [regexp -all -inline -line "^alterparam $name=(\\S+)\$" $text] {
                set value
            }]
        }
    }
} -result {{{0 20 30 60} {0 5 7.5 20 40}} {{0 80 120 240} {0 20 30 80 160}}}

# Loads, shapes and point counts of an inverter run at one length.
proc inverter_grid {length wn} {
    set job [::vernier::characterise::inverter_job $::typical $length $wn \
        [file join $::root build tests inverter_deck]]
    set text [dict get $job text]
    set values {}
    foreach name {load first second} {
        lappend values [lsort -unique -real [lmap {- value} \
            [regexp -all -inline -line "^alterparam $name=(\\S+)\$" $text] {set value}]]
    }
    lappend values [regexp -all -line {^reset$} $text] [llength [dict get $job names]]
    return $values
}

# The L 0.13 grid is asked for after a longer one, as the second corner of a run does.
test characterise-inverter-grid-base {at L 0.13 four fanouts and seven shapes a ratio, after a longer run too} -body {
    inverter_grid 0.35 1.0
    inverter_grid 0.13 1.0
} -result {{3 4.5 6 9 13.5 18 24 36 48 60 90 120} {0 40 60 120} {0 10 15 40 80} 84 588}

test characterise-inverter-grid-long {longer inverters take fanouts 1, 3 and 8 and five shapes} -body {
    lmap length {0.2 0.35} {inverter_grid $length 1.0}
} -result {{{3 4.5 6 9 13.5 18 24 36 48} {0 40 60} {0 10 15 40} 45 315} {{3 4.5 6 9 13.5 18 24 36 48} {0 40 60} {0 10 15 40} 45 315}}

# (0.35 / 0.13)^1.5 = 4.41764: a 10.6023 ns run and one launch a 21.2046 ns period
test characterise-inverter-stretch-run {the run and its supply integral are stretched by (L / 0.13)^1.5} -body {
    lmap length {0.13 0.35} {
        set text [dict get [::vernier::characterise::inverter_job $typical $length 1.0 \
            [file join $root build tests inverter_deck]] text]
        list [regexp -line -inline {^tran .*$} $text] \
            [regexp -line -inline {^meas tran p0_q .*$} $text] \
            [regexp -inline {30p \S+ \S+n\)} $text]
    }
} -match glob -result {{{{tran 0.5p 2.4n}} {{meas tran p0_q integ i(vdut) from=0 to=2.4n}} {{30p * 4.8n)}}} {{{tran 0.5p 10.6023n}} {{meas tran p0_q integ i(vdut) from=0 to=10.6023n}} {{30p * 21.2046n)}}}}

test characterise-inverter-stretch-launch {the launch stays high 1.1 ns stretched by (L / 0.13)^1.5} -body {
    lmap length {0.13 0.35} {
        set text [dict get [::vernier::characterise::inverter_job $typical $length 1.0 \
            [file join $root build tests inverter_deck]] text]
        lindex [regexp -inline {pulse\([^)]*\)} $text] 0
    }
} -result {{pulse(0 {vdd} 100p 30p 30p 1.1n 4.8n)} {pulse(0 {vdd} 100p 30p 30p 4.85937n 21.2046n)}}

test characterise-inverter-records {each point gives both edges and the supply charge at its length} -body {
    ::vernier::characterise::inverter_records 0.2 {{0 0.5 1 2.25 0/0}} {
        p0_supply 4.5 p0_rise_delay 30.5 p0_rise_slew_in 20.5 p0_rise_slew_out 25.5
        p0_fall_delay 28.5 p0_fall_slew_in 22.5 p0_fall_slew_out 24.5}
} -result {{inverter 0.2 0.5 1 2.25 0/0 rise 30.5 20.5 25.5} {inverter 0.2 0.5 1 2.25 0/0 fall 28.5 22.5 24.5} {supply 0.2 0.5 1 2.25 0/0 4.5 20.5 22.5}}

test characterise-windows {gate loads are charged to 50% for the delay, 50% to 80% for the slew, and whole for the charge} -body {
    set text [dict get [::vernier::characterise::capacitance_job $typical \
        [file join $root build tests capacitance_deck]] text]
    list [regexp {meas tran c0_slew_fall_50_q integ i\(vramp0\) from=1025p to=1040p} $text] \
        [regexp {meas tran c0_delay_rise_50_q integ i\(vramp0\) from=100p to=125p} $text] \
        [regexp {meas tran c0_full_rise_50_q integ i\(vramp0\) from=100p to=300p\n} $text] \
        [regexp {let c0_full_rise_50 = -c0_full_rise_50_q/1.2\*1e15\n} $text] \
        [regexp {meas tran c0_full_fall_200_q integ i\(vramp0\) from=1000p to=1350p\n} $text] \
        [regexp {let c0_full_fall_200 = c0_full_fall_200_q/1.2\*1e15\n} $text]
} -result {1 1 1 1 1 1}

test characterise-inverter-inputs {inverter input loads are drawn at every inverter length} -body {
    set text [dict get [::vernier::characterise::capacitance_job $typical \
        [file join $root build tests capacitance_deck]] text]
    lsort -unique -real [lmap {- length} [regexp -all -inline {XIN\d+ \S+ \S+ 0 0 sg13_lv_nmos w=\S+ l=(\S+)u} $text] {
        set length
    }]
} -result {0.13 0.2 0.27 0.35}

test characterise-capacitance-records {each load gives a record for every window, edge and ramp} -body {
    set figures {}
    foreach ramp {50 100 200} {
        foreach edge {rise fall} {
            foreach window {delay slew full} {
                dict set figures c0_${window}_${edge}_$ramp 1.5
            }
        }
    }
    set records [::vernier::characterise::capacitance_records {{inverter 1 3 0.27}} $figures]
    list [llength $records] [lindex $records 0] [lindex $records 2]
} -result {18 {capacitance inverter 1 3 0.27 delay rise 30 1.5} {capacitance inverter 1 3 0.27 full rise 30 1.5}}

test characterise-capacitance-no-charge {a load that drew no charge fails} -body {
    set figures {}
    foreach ramp {50 100 200} {
        foreach edge {rise fall} {
            foreach window {delay slew full} {
                dict set figures c0_${window}_${edge}_$ramp 1.5
            }
        }
    }
    dict set figures c0_full_fall_100 0
    ::vernier::characterise::capacitance_records {{inverter 1 3 0.27}} $figures
} -returnCodes error -result {characterise: inverter 1 3 drew no charge (full window, fall, ramp 100 ps)}

test characterise-stage-netlist {each trim bit is one device of its fingers, w the fingers' total} -body {
    set params [::vernier::params::read $stageParams]
    dict set params trim_bits 3
    dict set params trim_w2 0.8
    dict set params trim_ng2 3
    set text [::vernier::characterise::stage_netlist $params]
    list [regexp {XM2 trimb2 node trimb2 vss sg13_lv_nmos w=2.4u l=0.27u ng=3 m=1} $text] \
        [regexp {XM1 trimb1 node trimb1 vss sg13_lv_nmos w=0.6u l=0.27u ng=1 m=1} $text] \
        [regexp {XM3 } $text] [regexp {trim_bank node trimb0 trimb1 trimb2 vss} $text]
} -result {1 1 0 1}

test characterise-stage-chain-lengths {the slow and fast chains take their own lengths} -body {
    set params [::vernier::params::read $stageParams]
    dict set params slow_l 0.27
    set text [::vernier::characterise::stage_netlist $params]
    list [regexp -all {XMS\d[NP] \S+ \S+ \S+ \S+ sg13_lv_[np]mos w=\S+ l=0.27u} $text] \
        [regexp -all {XMF\d[NP] \S+ \S+ \S+ \S+ sg13_lv_[np]mos w=\S+ l=0.13u} $text]
} -result {4 4}

test characterise-stage-slow-load {the slow load is drawn only where it has fingers} -body {
    set params [::vernier::params::read $stageParams]
    set none [::vernier::characterise::stage_netlist [dict merge $params {slow_load_w 5.4 slow_load_ng 0}]]
    set one [::vernier::characterise::stage_netlist [dict merge $params {slow_load_w 2.2 slow_load_ng 1}]]
    set two [::vernier::characterise::stage_netlist [dict merge $params {slow_load_w 4.4 slow_load_ng 2 slow_load_l 0.27}]]
    list [regexp {XMSL} $none] [regexp -inline {XMSL [^\n]*} $one] [regexp -inline {XMSL [^\n]*} $two]
} -result {0 {{XMSL vss s_mid vss vss sg13_lv_nmos w=2.2u l=0.35u ng=1 m=1}} {{XMSL vss s_mid vss vss sg13_lv_nmos w=4.4u l=0.27u ng=2 m=1}}}

# COMMAND
test characterise-nokit {a corner that names kit nokit stops before any run} -body {
    set folder [file join $root build tests characterise_nokit]
    file delete -force $folder
    set status [catch {exec tclsh $vernier characterise \
        --corners [file join $root tests cases corners nokit.toml] --build $folder 2>@1} message]
    list $status [string match {*corner typical names kit nokit*} $message] [file exists $folder]
} -result {1 1 0}

test characterise-bad-jobs {a job count that is not a positive number fails} -body {
    exec tclsh $vernier characterise --jobs none --build [file join $root build tests bad_jobs]
} -returnCodes error -match glob -result {characterise: --jobs wants a positive count, got 'none'}
