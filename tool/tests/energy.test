package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model size size_rdc strip} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set cases [file join $root tests cases energy]

proc energy_case {name} {
    return [file join $::cases $name]
}

proc energy_launch {lead} {
    dict create slow [expr {100.0 + $lead}] fast 100.0 charge 100.0 sampler 10.0
}

# STRIP AT THE BENCH'S INPUT TIME
# With an 11 ps LSB and stop 93.5 ps after start, start leads at the outputs of
# stages 0 to 7 and stop at those of stages 8 to 15. Both fall together, and stop
# leads on the way down while the falling LSB is positive, so the samplers of
# stages 8 to 15 flip: 16 x 100 fC + 8 x 10 fC at 1.2 V is 2.016 pJ, against
# 2.112 pJ when all 16 flip.
test energy-mid-window-worked {half the samplers flip at the bench's input time, in either sense of the falling LSB} -body {
    set model {vdd 1.2}
    lmap {input falling} {93.5 5.0  0.0 5.0  93.5 -5.0  0.0 -5.0} {
        format %.4f [::vernier::size::energy $model [energy_launch 11.0] [energy_launch $falling] $input]
    }
} -result {2.0160 2.1120 2.0160 1.9200}

test energy-mid-window-boundary {an input just short of stage 7's boundary lets one sampler more flip} -body {
    lmap input {88.01 87.99} {
        format %.4f [::vernier::size::energy {vdd 1.2} [energy_launch 11.0] [energy_launch 5.0] $input]
    }
} -result {2.0160 2.0280}

test energy-mid-window-model {with the model's stage, the strip at the input time draws a sampler flip less for every stage where start leads} -body {
    set model [::vernier::model::read [file join $root model extracted typical.tcl]]
    set params [::vernier::params::read [file join $root design tdc.params]]
    set wires [dict create s_mid 8.0 f_mid 14.0 s_out 3.0 f_out 3.0]
    set figures [::vernier::size::figures $model $params $wires]
    set code [dict get $figures code]
    set rising [::vernier::size::stage $model $params $wires $code]
    set falling [::vernier::size::stage $model $params $wires $code fall]
    set lsb [expr {[dict get $rising slow] - [dict get $rising fast]}]
    set ahead [expr {int(floor(93.5 / $lsb))}]
    set less [expr {$ahead * [dict get $rising sampler] * [dict get $model vdd] * 1e-3}]
    list [expr {$ahead >= 6 && $ahead <= 10}] [expr {[dict get $falling slow] > [dict get $falling fast]}] \
        [expr {abs([dict get $figures energy_cal] - [dict get $figures energy_mid_cal] - $less) < 1e-9}]
} -result {1 1 1}

# WHOLE CONVERTER
test energy-converter-sum {the converter's energy is the strip's at the input time and the start unit's} -body {
    set corners [::vernier::size::converter \
        [dict create a {energy_mid_cal 2.0 energy_mid_in 2.5} b {energy_mid_cal 3.0 energy_mid_in 3.25}] \
        [dict create a {energy 0.2} b {energy 0.3}]]
    lmap name {a b} {list [dict get $corners $name converter_cal] [dict get $corners $name converter_in]}
} -result {{2.2 2.7} {3.3 3.55}}

test energy-converter-no-front {a corner without the start unit's energy fails} -body {
    ::vernier::size::converter [dict create a {energy_mid_cal 2.0 energy_mid_in 2.5}] [dict create b {energy 0.2}]
} -returnCodes error -result {size: no start unit energy for corner a}

foreach {side value verdict} {inside 4.199 ok outside 4.201 missed} {
    test energy-converter-bound-$side "a converter energy just $side 4.2 pJ" -body {
        lindex [::vernier::size::converter_check [dict create a {converter_cal 3.0} b [list converter_cal $value]]] 0 3
    } -result $verdict
}

foreach order {{a b} {b a}} {
    test energy-converter-worst-[join $order -] "the bound names the corner that draws most, in the order $order" -body {
        set corners [dict create]
        foreach name $order {
            dict set corners $name [list converter_cal [expr {$name eq "b" ? 3.9 : 3.1}]]
        }
        lrange [lindex [::vernier::size::converter_check $corners] 0] 0 1
    } -result {{calibrated converter energy at b <= 4.2 pJ} 3.9}
}

test energy-converter-garbled {a converter energy that is no number fails} -body {
    ::vernier::size::converter_check [dict create a {converter_cal 3.0x}]
} -returnCodes error -match glob -result {*no numeric value*}

# PROCESS SECTIONS
test energy-controls-kit {the kit's corner library tells tt, ss and ff apart} -body {
    set controls [::vernier::size::process_controls \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
    lmap process {tt ss ff} {dict get $controls $process}
} -result {1.2080 0.4939 1.4310}

test energy-controls-sections {only the value inside a process section counts} -body {
    ::vernier::size::process_controls [energy_case corner_lib.lib]
} -result {tt 1.2080 ss 0.4939}

test energy-controls-garbled {a value that is no number fails} -body {
    ::vernier::size::process_controls [energy_case corner_lib_garbled.lib]
} -returnCodes error -match glob -result {size: *corner_lib_garbled.lib:13: sg13g2_lv_nmos_ctl is '0.49x9'}

test energy-controls-none {a library without the parameter fails} -body {
    ::vernier::size::process_controls [energy_case corner_lib_none.lib]
} -returnCodes error -match glob -result {size: *corner_lib_none.lib sets sg13g2_lv_nmos_ctl in no section}

test energy-controls-missing {a missing library fails} -body {
    ::vernier::size::process_controls [energy_case nosuch.lib]
} -returnCodes error -match glob -result {size: cannot read the kit's corner library *nosuch.lib}

# CORNER TABLE
set energy_controls {tt 1.2080 ss 0.4939 ff 1.4310}
set energy_corners [::vernier::corners::read [file join $root signoff tdc.limits.toml] \
    [file join $root tool crossings.toml]]
set energy_codes {trim_bits 6 cal_code_typical 26 cal_code_slow 31 cal_code_fast 17
    cal_code_slow_cold 44 cal_code_fast_hot 55}

foreach {name codes corners message} {
    no-code     {trim_bits 6 cal_code_typical 26}  {}
        {params: no value for cal_code_slow}
    code-high   {cal_code_slow 64}                  {}
        {size: cal_code_slow is 64, not a trim code}
    code-half   {cal_code_fast 2.5}                 {}
        {size: cal_code_fast is 2.5, not a trim code}
    no-process  {cal_code_skewed 3}                 {{name skewed process sf vdd 1.2 temp 27}}
        {size: the kit's corner library sets no sg13g2_lv_nmos_ctl for mos_sf}
    twice       {cal_code_again 3}                  {{name again process tt vdd 1.20 temp 27.0}}
        {size: corners typical and again cannot be told apart}
} {
    test energy-table-$name "a corner table that cannot pick one code fails" -body {
        set params [expr {$name eq "no-code" ? $codes : [dict merge $energy_codes $codes]}]
        ::vernier::size::energy_corners $params [concat $energy_corners $corners] $energy_controls
    } -returnCodes error -result $message
}

test energy-table-no-corners {a table without corners fails} -body {
    ::vernier::size::energy_corners $energy_codes {} $energy_controls
} -returnCodes error -result {size: no corners for the energy bench}

test energy-table-committed {the committed table is the one the committed params give} -body {
    set params [::vernier::params::read [file join $root design tdc.params]]
    set controls [::vernier::size::process_controls \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
    expr {[::vernier::size::energy_corners $params $energy_corners $controls]
        eq [::vernier::params::text [file join $root xschem energy_corners.spice] "no table"]}
} -result 1

# The table under ngspice, at a corner given by a header: the number of rows that
# match and the code they give.
proc energy_pick {name header} {
    set folder [::vernier::spice::folder [file join $::root build tests energy_pick_$name]]
    set table [::vernier::size::energy_corners $::energy_codes $::energy_corners \
        [::vernier::size::process_controls \
            [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]]
    set channel [open [file join $folder pick.sp] w]
    puts $channel [join [list "* corner table" {*}$header $table \
        "vsupply vdd 0 {vdd}" ".control" "op" "let matches = v(corner_matches)" "let code = v(corner_code)" \
        {echo "matches = $&matches"} {echo "code = $&code"} ".endc" ".end"] \n]
    close $channel
    set figures [::vernier::spice::run $folder pick.sp {matches code}]
    return [list [dict get $figures matches] [dict get $figures code]]
}

foreach {name process vdd temp result} {
    typical        tt 1.2      27      {1 26}
    slow           ss 1.08     125     {1 31}
    fast           ff 1.32     -40     {1 17}
    slow-cold      ss 1.08     -40     {1 44}
    fast-hot       ff 1.08     125     {1 55}
    hot-inside     ss 1.08     125.009 {1 31}
    hot-outside    ss 1.08     125.011 {0 0}
    supply-inside  ss 1.08009  125     {1 31}
    supply-outside ss 1.08011  125     {0 0}
    skewed         sf 1.08     125     {0 0}
} {
    test energy-pick-$name "the table picks the row of $process, $vdd V, $temp C" -body {
        energy_pick $name [list ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vdd"]
    } -result $result
}

# DECK
# benches/energy.sp run on a stand-in converter of ideal elements: both chain ends
# high from 1 to 6 ns and q<k> with them where qon<k> is 1, and a supply current of
# vdd / 10 kohm and 1 uA for each unit of stage 0's trim code. The energy is then
# vdd x (120 uA + code x 1 uA) from 50 ps before the start edge (150 ps) until
# 100 ps after the last q has fallen under 20% (6.008 ns): at typical's code 26,
# 1.2 V x 146 uA x 5.958 ns = 1.0438 pJ, and with all 63 units in 1.3084 pJ.
proc energy_deck {name ones args} {
    set options [dict merge [list table [::vernier::size::energy_corners $::energy_codes $::energy_corners \
        $::energy_controls] qon {} header {".lib cornerMOSlv.lib mos_tt" ".temp 27" ".param vdd=1.2"}] $args]
    set folder [::vernier::spice::folder [file join $::root build tests energy_deck_$name] [energy_case fake_tdc.spice]]
    if {[dict exists $options netlist]} {
        set channel [open [file join $folder fake_tdc.spice] w]
        puts -nonewline $channel [dict get $options netlist]
        close $channel
    }
    if {[dict get $options table] ne ""} {
        file mkdir [file join $folder xschem]
        set channel [open [file join $folder xschem energy_corners.spice] w]
        puts -nonewline $channel [dict get $options table]
        close $channel
    }
    set qon {}
    for {set k 0} {$k < 16} {incr k} {
        lappend qon "qon$k=[expr {[dict exists $options qon $k] ? [dict get $options qon $k] : int($k < $ones)}]"
    }
    set lines [split [::vernier::params::text [file join $::root benches energy.sp] "no deck"] \n]
    set channel [open [file join $folder energy.sp] w]
    puts $channel [join [list [lindex $lines 0] {*}[dict get $options header] ".param [join $qon]" \
        ".include fake_tdc.spice" {*}[lrange $lines 1 end]] \n]
    close $channel
    set status [catch {::vernier::spice::run $folder energy.sp {energy_pj energy_all_in_pj count trim_code}} figures]
    set log [::vernier::params::text [file join $folder energy.out] "no log"]
    set errors [regexp -all -inline -line {^error: .*$} $log]
    if {$status} {
        return [list failed $errors]
    }
    return [list [format %.4f [dict get $figures energy_pj]] [format %.4f [dict get $figures energy_all_in_pj]] \
        [dict get $figures count] [dict get $figures trim_code] $errors]
}

test energy-deck-worked {the deck's energy at typical's code and with all trim in, worked out above} -body {
    energy_deck worked 8
} -result {1.0438 1.3084 8 26 {}}

test energy-deck-corner {at slow the deck takes slow's code} -body {
    lindex [energy_deck slow 8 header {".lib cornerMOSlv.lib mos_ss" ".temp 125" ".param vdd=1.08"}] 3
} -result 31

foreach {ones verdict} {5 failed 6 6 10 10 11 failed} {
    test energy-deck-count-$ones "a count of $ones is [expr {$verdict eq "failed" ? "outside" : "inside"}] the middle" -body {
        set result [energy_deck count_$ones $ones]
        expr {$verdict eq "failed" ? [lindex $result 0] : [lindex $result 2]}
    } -result $verdict
}

test energy-deck-count-message {a count outside the middle is named} -body {
    energy_deck count_message 11
} -result {failed {{error: a count of 11 is not in the middle of the code range (6 to 10)}}}

test energy-deck-bubble {a zero below a one fails} -body {
    energy_deck bubble 8 qon {3 0}
} -result {failed {{error: q is no thermometer code at the read (cal)}}}

test energy-deck-unresolved {a q at half the supply fails} -body {
    energy_deck unresolved 8 qon {5 0.5}
} -result {failed {{error: q5 is unresolved at the read (cal)}}}

test energy-deck-no-row {no row of the table at the deck's corner fails} -body {
    energy_deck no_row 8 header {".lib cornerMOSlv.lib mos_tt" ".temp 30" ".param vdd=1.2"}
} -result {failed {{error: 0 rows of the corner table match this process, supply and temperature}}}

test energy-deck-two-rows {two rows of the table at the deck's corner fail} -body {
    energy_deck two_rows 8 table [::vernier::params::text [energy_case table_twice.spice] "no table"]
} -result {failed {{error: 2 rows of the corner table match this process, supply and temperature}}}

test energy-deck-no-probe {a converter netlist without s16 fails} -body {
    energy_deck no_probe 8 netlist [regsub -all {\ms16\M} \
        [::vernier::params::text [energy_case fake_tdc.spice] "no netlist"] s17]
} -result {failed {{error: an edge has not left the last stage by the read, or s16 or f16 is missing (cal)}}}

test energy-deck-no-table {a missing table fails} -body {
    lindex [energy_deck no_table 8 table ""] 0
} -result failed

# CHECK AGAINST THE ENERGY BENCH
proc energy_errors {rows} {
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row 4]]}
}

# Exit status and worst line of the check script at a 15% limit.
proc energy_check {report args} {
    set script [file join $::root tool check_reference.tcl]
    set status [catch {exec tclsh $script --converter [energy_case $report] 15 \
        {*}[lmap bench $args {energy_case $bench}] 2>@1} output]
    return [list $status [lsearch -inline [split $output \n] {converter check worst*}]]
}

test energy-compare-worked {three corners against the report, worked out below} -body {
    # typical 3.0 / 2.9, 3.6 / 3.5; slow 2.4 / 2.5, 2.8 / 2.7; fast 3.8 / 3.7, 4.6 / 4.8
    energy_errors [::vernier::size::compare_converter [energy_case report.txt] \
        [lmap corner {typical slow fast} {energy_case energy_$corner.txt}]]
} -result {{typical energy_pj 3.45} {typical energy_all_in_pj 2.86} {slow energy_pj -4.00}\
    {slow energy_all_in_pj 3.70} {fast energy_pj 2.70} {fast energy_all_in_pj -4.17}}

test energy-check-good {the check passes on the three corners and names the worst} -body {
    energy_check report.txt energy_typical.txt energy_slow.txt energy_fast.txt
} -result {0 {converter check worst: energy_all_in_pj at fast, -4.2% against a limit of 15%}}

# LIMIT
# fast predicts 3.8 and 4.6 pJ: 3.304 and 5.412 pJ simulated are just past 15%
foreach {name bench status} {
    high-outside energy_fast_high.txt        1
    high-inside  energy_fast_high_inside.txt 0
    low-outside  energy_fast_low.txt         1
    low-inside   energy_fast_low_inside.txt  0
} {
    test energy-limit-$name "the check's verdict just [lindex [split $name -] 1] the limit" -body {
        lindex [energy_check report.txt $bench] 0
    } -result $status
}

# WORST
foreach {name benches} {
    high-first {energy_fast_high.txt energy_slow.txt}
    high-last  {energy_slow.txt energy_fast_high.txt}
} {
    test energy-worst-$name "the largest error is named whichever bench comes first" -body {
        lindex [energy_check report.txt {*}$benches] 1
    } -result {converter check worst: energy_pj at fast, +15.0% against a limit of 15%}
}
foreach {name benches} {
    low-first {energy_fast_low_inside.txt energy_typical.txt}
    low-last  {energy_typical.txt energy_fast_low_inside.txt}
} {
    test energy-worst-$name "a larger error below outweighs a smaller one above, either order" -body {
        lindex [energy_check report.txt {*}$benches] 1
    } -result {converter check worst: energy_all_in_pj at fast, -15.0% against a limit of 15%}
}

# BROKEN FILES
foreach {name report bench message} {
    report-garbled   report_garbled.txt  energy_slow.txt
        {size: *report_garbled.txt:4: cannot read 'energy_in_pj=2.8O0'}
    report-no-corner report_no_fast.txt  energy_fast.txt
        {size: the sizing report has no converter energy_cal_pj for fast}
    report-twice     report_twice.txt    energy_fast.txt
        {size: *report_twice.txt:6: a second converter line for fast}
    report-missing   nosuch.txt          energy_fast.txt
        {size: cannot read the sizing report *nosuch.txt}
    bench-voided     report.txt          energy_voided.txt
        {size: *energy_voided.txt prints no energy_pj}
    bench-no-all-in  report.txt          energy_no_all_in.txt
        {size: *energy_no_all_in.txt prints no energy_all_in_pj}
    bench-garbled    report.txt          energy_garbled.txt
        {size: *energy_garbled.txt gives energy_pj as '3.7x'}
    bench-range      report.txt          energy_range.txt
        {size: *energy_range.txt gives energy_pj as '3.6..3.7'}
    bench-empty      report.txt          energy_empty.txt
        {size: *energy_empty.txt holds 0 energy bench lines, not one}
    bench-two-lines  report.txt          energy_two_lines.txt
        {size: *energy_two_lines.txt holds 2 energy bench lines, not one}
    bench-missing    report.txt          nosuch.txt
        {size: cannot read the energy bench output *nosuch.txt}
} {
    test energy-$name "a broken input fails the compare and the check" -body {
        set status [catch {::vernier::size::compare_converter [energy_case $report] [list [energy_case $bench]]} result]
        list $status [string match $message $result] [lindex [energy_check $report $bench] 0]
    } -result {1 1 1}
}

test energy-duplicate-corner {two bench outputs for one corner fail} -body {
    ::vernier::size::compare_converter [energy_case report.txt] \
        [list [energy_case energy_fast.txt] [energy_case energy_fast_high.txt]]
} -returnCodes error -result {size: two energy bench outputs for fast}

cleanupTests
