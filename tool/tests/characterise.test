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

test characterise-jobs {every corner gets its inverter, capacitance, step and mismatch runs} -body {
    set params [::vernier::params::read [file join $root design tdc.params]]
    set jobs [::vernier::characterise::jobs $typical $params [file join $root build tests jobs]]
    lmap job $jobs {lindex [dict get $job label] 0}
} -result {inverter inverter inverter capacitance switched sigma sigma sigma sigma sigma sigma sigma sigma sigma sigma sigma sigma}

test characterise-sigma-scales {the slow-chain samples scale the inverter and the slow load together} -body {
    set params [dict merge [::vernier::params::read [file join $root design tdc.params]] \
        {slow_wn 1.0 slow_wp 2.0 slow_load_w 30}]
    set jobs [::vernier::characterise::jobs $typical $params [file join $root build tests jobs]]
    set sizes {}
    foreach job $jobs {
        lassign [dict get $job label] kind stage seeds
        if {$kind eq "sigma" && $seeds eq "1-15"} {
            set setup [lindex [dict get $job records] 1]
            lassign [lindex $setup 3] slow_wn slow_wp fast_wn fast_wp slow_load_w
            lappend sizes $stage $slow_wn $slow_load_w
        }
    }
    set sizes
} -result {design 1.0 30 minimum 0.5 30 slow10 1.0 30 slow15 1.5 45 slow20 2.0 60 slow25 2.5 75}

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

test characterise-slew-window {gate loads are charged from 50% to 80% for the slew} -body {
    set text [dict get [::vernier::characterise::capacitance_job $typical 0.13 \
        [file join $root build tests capacitance_deck]] text]
    list [regexp {meas tran c0_slew_fall_50_q integ i\(vramp0\) from=1025p to=1040p} $text] \
        [regexp {meas tran c0_delay_rise_50_q integ i\(vramp0\) from=100p to=125p} $text]
} -result {1 1}

test characterise-stage-netlist {the stage netlist carries every trim bit at its finger count} -body {
    set params [::vernier::params::read [file join $root design tdc.params]]
    dict set params trim_bits 3
    dict set params trim_unit_w 0.5
    set text [::vernier::characterise::stage_netlist $params]
    list [regexp {XM2 trimb2 node trimb2 vss sg13_lv_nmos w=2u \S+ ng=4} $text] \
        [regexp {XM3 } $text] [regexp {trim_bank node trimb0 trimb1 trimb2 vss} $text]
} -result {1 0 1}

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
