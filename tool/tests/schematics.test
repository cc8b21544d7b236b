package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tool lib params.tcl]
source [file join $root tool lib schematics.tcl]

set schematics_files {vernier_stage.sch trim_bank.sch sampler.sch rdc.sch start_unit.sch sample_ff.sch}

proc schematics_params {args} {
    set params [dict merge \
        [::vernier::params::read [file join $::root tests cases stage.params]] \
        [::vernier::params::read [file join $::root tests cases schematics cells.params]]]
    foreach {name value} $args {
        dict set params $name $value
    }
    return $params
}

proc schematics_scratch {} {
    set folder [file join $::root build tests schematics]
    file delete -force $folder
    file mkdir $folder
    foreach file [concat $::schematics_files {vernier_stage.sym rdc.sym start_unit.sym}] {
        file copy [file join $::root xschem $file] $folder
    }
    return $folder
}

proc schematics_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# l, w and ng of one instance, as written
proc schematics_size {text name} {
    if {![regexp "name=$name\\nl=(\[^\\n\]*)\\nw=(\[^\\n\]*)\\nng=(\[^\\n\]*)" $text -> l w ng]} {
        error "no instance $name"
    }
    return [list $l $w $ng]
}

proc schematics_sizes {folder file names} {
    set text [schematics_text [file join $folder $file]]
    set sizes {}
    foreach name $names {
        lappend sizes $name [schematics_size $text $name]
    }
    return $sizes
}

# WRITING
test schematics-writes-sizes {a trim bit is one device of its fingers, w their total width} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params trim_w3 0.8 trim_ng3 3 trim_l 0.2] $folder $folder
    set text [schematics_text [file join $folder trim_bank.sch]]
    regexp {name=M3\nl=([^\n]*)\nw=([^\n]*)\nng=([^\n]*)} $text -> l w ng
    list $l $w $ng
} -result {0.2u 2.4u 3}

test schematics-trim-rows {the size table gives bit b as trim_wB times trim_ngB wide with trim_ngB fingers} -body {
    set params [schematics_params trim_bits 2]
    lmap row [::vernier::schematics::table $params] {
        expr {[lindex $row 0] eq "trim_bank.sch" ? [lrange $row 1 end] : [continue]}
    }
} -result {{M0 {$trim_w0 * $trim_ng0} {$trim_l} {$trim_ng0}} {M1 {$trim_w1 * $trim_ng1} {$trim_l} {$trim_ng1}}}

test schematics-chain-lengths {the slow and fast chains take their own lengths} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params slow_l 0.27 fast_l 0.15] $folder $folder
    set text [schematics_text [file join $folder vernier_stage.sch]]
    set lengths {}
    foreach name {MS1N MS2P MF1N MF2P} {
        regexp "name=$name\\nl=(\[^\\n\]*)" $text -> l
        lappend lengths $name $l
    }
    set lengths
} -result {MS1N 0.27u MS2P 0.27u MF1N 0.15u MF2P 0.15u}

test schematics-slow-load {the slow load takes its width, length and fingers, one finger too} -body {
    lmap fingers {3 1} width {7.2 2.2} {
        set folder [schematics_scratch]
        ::vernier::schematics::write [schematics_params slow_load_w $width slow_load_ng $fingers slow_load_l 0.27] \
            $folder $folder
        regexp {name=MSL\nl=([^\n]*)\nw=([^\n]*)\nng=([^\n]*)} \
            [schematics_text [file join $folder vernier_stage.sch]] -> l w ng
        list $l $w $ng
    }
} -result {{0.27u 7.2u 3} {0.27u 2.2u 1}}

test schematics-twice-changes-nothing {a second run leaves every file as the first wrote it} -body {
    set folder [schematics_scratch]
    set params [schematics_params slow_l 0.25 trim_w4 2.2]
    ::vernier::schematics::write $params $folder $folder
    set first [lmap file $::schematics_files {schematics_text [file join $folder $file]}]
    ::vernier::schematics::write $params $folder $folder
    set second [lmap file $::schematics_files {schematics_text [file join $folder $file]}]
    expr {$first eq $second}
} -result 1

test schematics-keeps-the-rest {only size lines change, and only where a size changes} -body {
    set folder [schematics_scratch]
    set before [split [schematics_text [file join $folder sampler.sch]] \n]
    ::vernier::schematics::write [schematics_params nand_wn 1.7 nand_l 0.15] $folder $folder
    set after [split [schematics_text [file join $folder sampler.sch]] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [expr {[llength $before] == [llength $after]}] [lsort -unique $changed]
} -result {1 {l=0.15u w=1.7u}}

# REFERENCE DELAY CHAIN
test schematics-rdc-cells {cell 1 takes the fine widths and cells 2 to 5 the coarse, all at 0.13 um} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    schematics_sizes $folder rdc.sch {MA1P MB1N MA2P MB5N}
} -result {MA1P {0.13u 2.4u 1} MB1N {0.13u 1.2u 1} MA2P {0.13u 1.6u 1} MB5N {0.13u 0.8u 1}}

test schematics-rdc-loads {bits 0 to 5 take the fine length and 6 to 8 the coarse, each w times ng wide} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    schematics_sizes $folder rdc.sch {ML0 ML5 ML6 ML8}
} -result {ML0 {0.21u 0.3u 1} ML5 {0.21u 9.6u 4} ML6 {0.33u 3.4u 2} ML8 {0.33u 11.5u 5}}

test schematics-rdc-split-bit {bit 9 is two devices of half its fingers each, at the coarse length} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params rdc_w9 2.5 rdc_ng9 6] $folder $folder
    schematics_sizes $folder rdc.sch {ML9A ML9B}
} -result {ML9A {0.33u 7.5u 3} ML9B {0.33u 7.5u 3}}

test schematics-rdc-split-bit-fewest {an rdc_ng9 of 2 gives one finger to each half} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params rdc_w9 2.5 rdc_ng9 2] $folder $folder
    schematics_sizes $folder rdc.sch {ML9A ML9B}
} -result {ML9A {0.33u 2.5u 1} ML9B {0.33u 2.5u 1}}

# START UNIT
test schematics-start-unit-sizes {each group of the start unit takes its own sizes} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    schematics_sizes $folder start_unit.sch {
        MGAN1 MIP MDCP MRA1P MRB3N MRL1 MRL3 MXSN MEFP MDS MDT MDTE MDFE MDF MMFP2 MQBSN2 MQFP3 MDRSP MDRFN
    }
} -result [list MGAN1 {0.13u 0.55u 1} MIP {0.13u 2.2u 1} MDCP {0.13u 1.05u 1} MRA1P {0.13u 2.4u 1} \
    MRB3N {0.13u 0.8u 1} MRL1 {0.21u 15.4u 7} MRL3 {0.33u 10.5u 5} MXSN {0.13u 0.45u 1} \
    MEFP {0.13u 0.9u 1} MDS {0.34u 0.55u 1} MDT {0.34u 5.1u 3} MDTE {0.34u 2.2u 2} MDFE {0.34u 2.2u 2} MDF {0.34u 5.1u 3} MMFP2 {0.13u 1.05u 1} \
    MQBSN2 {0.13u 0.6u 1} MQFP3 {0.13u 1.4u 1} MDRSP {0.13u 0.75u 1} MDRFN {0.13u 0.85u 1}]

# SAMPLING FLIP-FLOP
test schematics-flip-flop-sizes {the flip-flop's input inverter, sense amplifier and precharge take their own sizes, the SR latch the start unit's NAND2 size, all at 0.13 um} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params out_l 0.15] $folder $folder
    schematics_sizes $folder sample_ff.sch {MIP MIN MBP MBN MT MIS MNR MPS MCXR MQAP MRBN}
} -result [list MIP {0.13u 1.25u 1} MIN {0.13u 0.65u 1} MBP {0.13u 0.95u 1} MBN {0.13u 0.45u 1} \
    MT {0.13u 1.85u 1} MIS {0.13u 1.85u 1} MNR {0.13u 1.85u 1} MPS {0.13u 2.35u 1} \
    MCXR {0.13u 0.35u 1} MQAP {0.13u 1.05u 1} MRBN {0.13u 0.55u 1}]

test schematics-every-new-device {every device of the three new cells is written from its row} -body {
    set folder [schematics_scratch]
    set params [schematics_params]
    set result {}
    foreach file {rdc.sch start_unit.sch sample_ff.sch} {
        set path [file join $folder $file]
        set text [schematics_text $path]
        regsub -all -line {^(l|w)=.*$} $text {\1=0u} text
        regsub -all -line {^ng=.*$} $text {ng=0} text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    ::vernier::schematics::write $params $folder $folder
    foreach file {rdc.sch start_unit.sch sample_ff.sch} {
        set expected {}
        foreach row [::vernier::schematics::table $params] {
            lassign $row schematic name w l ng
            if {$schematic eq $file} {
                lappend expected [list $name \
                    [::vernier::schematics::evaluate $params $l]u \
                    [::vernier::schematics::evaluate $params $w]u \
                    [::vernier::schematics::evaluate $params $ng]]
            }
        }
        set written [lmap {all name l w ng} [regexp -all -inline \
            {name=(\S+)\nl=([^\n]*)\nw=([^\n]*)\nng=([^\n]*)} \
            [schematics_text [file join $folder $file]]] {list $name $l $w $ng}]
        lappend result $file [llength $written] [expr {[lsort $written] eq [lsort $expected]}]
    }
    set result
} -result {rdc.sch 31 1 start_unit.sch 88 1 sample_ff.sch 24 1}

# BAD INPUT
test schematics-missing-ng-line {a device without an ng line fails} -body {
    set params [schematics_params]
    set text [schematics_text [file join $::root tests cases schematics sampler_no_ng.sch]]
    ::vernier::schematics::rewrite $text sampler.sch [list [list sampler.sch MPA1 {$nand_wp} {$nand_l} 1]] $params
} -returnCodes error -result {schematics: sampler.sch: MPA1 has no ng line}

test schematics-device-not-in-table {a device the table does not know fails} -body {
    set params [schematics_params]
    set text [schematics_text [file join $::root tests cases schematics sampler_extra_device.sch]]
    ::vernier::schematics::rewrite $text sampler.sch [::vernier::schematics::table $params] $params
} -returnCodes error -result {schematics: sampler.sch: device MEXTRA has no row in the size table}

test schematics-fewer-bits-than-drawn {params with 5 trim bits fail on the 6-bit schematic} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params trim_bits 5] $folder $folder
} -returnCodes error -result {schematics: trim_bank.sch: device M5 has no row in the size table}

test schematics-no-slow-load {params without slow-load fingers fail, since the stage is drawn with one} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params slow_load_w 0 slow_load_ng 0] $folder $folder
} -returnCodes error -result {schematics: the stage is drawn with a slow load, but slow_load_ng is 0}

test schematics-no-slow-load-leaves-files {params without slow-load fingers write no schematic} -body {
    set folder [schematics_scratch]
    set before [lmap file $::schematics_files {schematics_text [file join $folder $file]}]
    catch {::vernier::schematics::write [schematics_params slow_load_ng 0] $folder $folder}
    expr {[lmap file $::schematics_files {schematics_text [file join $folder $file]}] eq $before}
} -result 1

test schematics-error-leaves-files {a failing run writes no schematic} -body {
    set folder [schematics_scratch]
    set before [schematics_text [file join $folder vernier_stage.sch]]
    catch {::vernier::schematics::write [schematics_params trim_bits 5] $folder $folder}
    expr {[schematics_text [file join $folder vernier_stage.sch]] eq $before}
} -result 1

test schematics-rdc-odd-split-bit {an odd rdc_ng9 fails, since bit 9 is split in two} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params rdc_ng9 7] $folder $folder
} -returnCodes error -result {schematics: rdc.sch: ML9A has 3.5 fingers ($rdc_ng9 / 2.0)}

test schematics-rdc-split-bit-one-finger {an rdc_ng9 of 1 fails, as each half needs a finger} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params rdc_ng9 1] $folder $folder
} -returnCodes error -result {schematics: rdc.sch: ML9A has 0.5 fingers ($rdc_ng9 / 2.0)}

test schematics-rdc-odd-split-bit-leaves-files {an odd rdc_ng9 writes no schematic} -body {
    set folder [schematics_scratch]
    set before [lmap file $::schematics_files {schematics_text [file join $folder $file]}]
    catch {::vernier::schematics::write [schematics_params rdc_ng9 7] $folder $folder}
    expr {[lmap file $::schematics_files {schematics_text [file join $folder $file]}] eq $before}
} -result 1

test schematics-rdc-missing-instance {an rdc.sch without the second half of bit 9 fails} -body {
    set params [schematics_params]
    set rows [lmap row [::vernier::schematics::table $params] {
        expr {[lindex $row 1] in {ML8 ML9A ML9B} ? $row : [continue]}
    }]
    set text [schematics_text [file join $::root tests cases schematics rdc_no_ml9b.sch]]
    ::vernier::schematics::rewrite $text rdc.sch $rows $params
} -returnCodes error -result {schematics: rdc.sch: no instance ML9B}

test schematics-start-unit-missing-value {params without a replica load's fingers fail} -body {
    set folder [schematics_scratch]
    set params [schematics_params]
    dict unset params rep_ng3
    ::vernier::schematics::write $params $folder $folder
} -returnCodes error -result {params: no value for rep_ng3}

test schematics-flip-flop-missing-file {a missing sample_ff.sch fails} -body {
    set folder [schematics_scratch]
    file delete [file join $folder sample_ff.sch]
    ::vernier::schematics::write [schematics_params] $folder $folder
} -returnCodes error -match glob -result {schematics: cannot read */sample_ff.sch}

test schematics-missing-file {a missing schematic fails} -body {
    set folder [schematics_scratch]
    file delete [file join $folder sampler.sch]
    ::vernier::schematics::write [schematics_params] $folder $folder
} -returnCodes error -match glob -result {schematics: cannot read */sampler.sch}

cleanupTests

# CONVERTER
test schematics-converter-ports {the converter's ports in the plan's order, with 16 stages of six trim lines} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    set text [schematics_text [file join $folder tdc.sch]]
    set names [regexp -all -inline {lab=\S+\}} [join [lsearch -all -inline -regexp [split $text \n] {^C \{[io]+pin\.sym\}}] \n]]
    set names [lmap name $names {string range $name 4 end-1}]
    list [llength $names] [lrange $names 0 7] [lindex $names 17] [lindex $names 112] [lrange $names end-3 end]
} -result {133 {start stop cal rdc_cal cal_edge sample_clk clear rdcb0} trimb0_0 trimb15_5 {cal_start_q cal_stop_q vdd vss}}

test schematics-converter-stages {sixteen stage instances chained, each one instance without m} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    set text [schematics_text [file join $folder tdc.sch]]
    set stages [regexp -all -inline {C \{vernier_stage\.sym\} [^\n]*} $text]
    list [llength $stages] [regexp {m=} $text] [regexp {lab=s16\}} $text] [regexp {lab=f15\}} $text]
} -result {16 0 1 1}

test schematics-converter-symbol-order {the symbol lists the ports in the schematic's order} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::write [schematics_params] $folder $folder
    set pins [::vernier::schematics::pins [file join $folder tdc.sym]]
    list [llength $pins] [lindex $pins 0 0] [lindex $pins 113 0] [lindex $pins end 0] [lindex $pins end 1]
} -result {133 start q0 vss inout}

test schematics-converter-trim-count {a stage symbol whose trim pins differ from trim_bits is refused} -body {
    set folder [schematics_scratch]
    ::vernier::schematics::converter [schematics_params trim_bits 5] $folder
} -returnCodes error -match glob -result {*vernier_stage.sym has 6 trim pins, but trim_bits is 5*}

test schematics-converter-no-pins {a cell symbol without pins is refused and nothing is written} -body {
    set folder [schematics_scratch]
    set channel [open [file join $folder rdc.sym] w]
    puts $channel "v {xschem version=3.4.7 file_version=1.2\n}"
    close $channel
    list [catch {::vernier::schematics::write [schematics_params] $folder $folder} message] $message \
        [file exists [file join $folder tdc.sch]]
} -match glob -result {1 {*rdc.sym has no pins*} 0}

