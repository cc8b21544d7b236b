package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tool lib params.tcl]
source [file join $root tool lib schematics.tcl]

proc schematics_params {args} {
    set params [::vernier::params::read [file join $::root tests cases stage.params]]
    foreach {name value} $args {
        dict set params $name $value
    }
    return $params
}

proc schematics_scratch {} {
    set folder [file join $::root build tests schematics]
    file delete -force $folder
    file mkdir $folder
    foreach file {vernier_stage.sch trim_bank.sch sampler.sch} {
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
    set first [lmap file {vernier_stage.sch trim_bank.sch sampler.sch} {schematics_text [file join $folder $file]}]
    ::vernier::schematics::write $params $folder $folder
    set second [lmap file {vernier_stage.sch trim_bank.sch sampler.sch} {schematics_text [file join $folder $file]}]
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
    set before [lmap file {vernier_stage.sch trim_bank.sch sampler.sch} {schematics_text [file join $folder $file]}]
    catch {::vernier::schematics::write [schematics_params slow_load_ng 0] $folder $folder}
    expr {[lmap file {vernier_stage.sch trim_bank.sch sampler.sch} {schematics_text [file join $folder $file]}] eq $before}
} -result 1

test schematics-error-leaves-files {a failing run writes no schematic} -body {
    set folder [schematics_scratch]
    set before [schematics_text [file join $folder vernier_stage.sch]]
    catch {::vernier::schematics::write [schematics_params trim_bits 5] $folder $folder}
    expr {[schematics_text [file join $folder vernier_stage.sch]] eq $before}
} -result 1

test schematics-missing-file {a missing schematic fails} -body {
    set folder [schematics_scratch]
    file delete [file join $folder sampler.sch]
    ::vernier::schematics::write [schematics_params] $folder $folder
} -returnCodes error -match glob -result {schematics: cannot read */sampler.sch}

cleanupTests
