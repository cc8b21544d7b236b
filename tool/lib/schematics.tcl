# Writes device sizes from a params file into the xschem schematics, in place.

namespace eval ::vernier::schematics {}

# SIZE TABLE
# Each row: schematic, instance name, then the value of w, l and ng as Tcl
# expressions over the params (w and l in um). Trim bit b is one device of
# trim_ngB fingers, each trim_wB wide, and so is every load of the reference
# chain and the start unit.
proc ::vernier::schematics::table {params} {
    set rows {}
    foreach {name chain} {MS1 slow MS2 slow MF1 fast MF2 fast} {
        lappend rows [list vernier_stage.sch ${name}P "\$${chain}_wp" "\$${chain}_l" 1]
        lappend rows [list vernier_stage.sch ${name}N "\$${chain}_wn" "\$${chain}_l" 1]
    }
    if {[::vernier::params::get $params slow_load_ng] < 1} {
        error "schematics: the stage is drawn with a slow load, but slow_load_ng is\
            [::vernier::params::get $params slow_load_ng]"
    }
    lappend rows [list vernier_stage.sch MSL {$slow_load_w} {$slow_load_l} {$slow_load_ng}]
    set bits [::vernier::params::get $params trim_bits]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend rows [list trim_bank.sch M$bit "\$trim_w$bit * \$trim_ng$bit" {$trim_l} "\$trim_ng$bit"]
    }
    foreach name {MPA1 MPA2 MPB1 MPB2} {
        lappend rows [list sampler.sch $name {$nand_wp} {$nand_l} 1]
    }
    foreach name {MNA1 MNA2 MNB1 MNB2} {
        lappend rows [list sampler.sch $name {$nand_wn} {$nand_l} 1]
    }
    lappend rows [list sampler.sch MQP {$out_wp} {$out_l} 1]
    lappend rows [list sampler.sch MQN {$out_wn} {$out_l} 1]
    lappend rows [list sampler.sch MQBP {$out_wp} {$out_l} 1]
    lappend rows [list sampler.sch MQBN {$out_wn} {$out_l} 1]

    # REFERENCE DELAY CHAIN
    # Bit 9 is split over the last two cells as two devices of half its fingers.
    # Its ng is worked out in floating point, so that an odd rdc_ng9 gives a
    # fraction and fails in rewrite.
    foreach {cell size} {1 fine 2 coarse 3 coarse 4 coarse 5 coarse} {
        foreach inverter {A B} {
            lappend rows [list rdc.sch M$inverter${cell}P "\$rdc_${size}_wp" 0.13 1]
            lappend rows [list rdc.sch M$inverter${cell}N "\$rdc_${size}_wn" 0.13 1]
        }
    }
    foreach {bit size} {0 fine 1 fine 2 fine 3 fine 4 fine 5 fine 6 coarse 7 coarse 8 coarse} {
        lappend rows [list rdc.sch ML$bit "\$rdc_w$bit * \$rdc_ng$bit" "\$rdc_${size}_l" "\$rdc_ng$bit"]
    }
    foreach name {ML9A ML9B} {
        lappend rows [list rdc.sch $name {$rdc_w9 * $rdc_ng9 / 2.0} {$rdc_coarse_l} {$rdc_ng9 / 2.0}]
    }

    # START UNIT
    foreach name {MGAP1 MGAP2 MDCP MBSP MBFP MMSP1 MMSP2 MMFP1 MMFP2} {
        lappend rows [list start_unit.sch $name {$gate_wp} 0.13 1]
    }
    foreach name {MGAN1 MGAN2 MDCN MBSN MBFN MMSN1 MMSN2 MMFN1 MMFN2} {
        lappend rows [list start_unit.sch $name {$gate_wn} 0.13 1]
    }
    foreach name {MIP MRIP} {
        lappend rows [list start_unit.sch $name {$in_wp} 0.13 1]
    }
    foreach name {MIN MRIN} {
        lappend rows [list start_unit.sch $name {$in_wn} 0.13 1]
    }
    foreach {cell size} {1 fine 2 coarse 3 coarse 4 coarse 5 coarse} {
        foreach inverter {A B} {
            lappend rows [list start_unit.sch MR$inverter${cell}P "\$rdc_${size}_wp" 0.13 1]
            lappend rows [list start_unit.sch MR$inverter${cell}N "\$rdc_${size}_wn" 0.13 1]
        }
        lappend rows [list start_unit.sch MRL$cell "\$rep_w$cell * \$rep_ng$cell" "\$rdc_${size}_l" "\$rep_ng$cell"]
    }
    foreach name {MXS MES MXF MEF} {
        lappend rows [list start_unit.sch ${name}P {$d0_wp} 0.13 1]
        lappend rows [list start_unit.sch ${name}N {$d0_wn} 0.13 1]
    }
    foreach name {MDT MDF} {
        lappend rows [list start_unit.sch $name {$d0_w * $d0_ng} {$d0_l} {$d0_ng}]
    }
    foreach name {MDTE MDFE} {
        lappend rows [list start_unit.sch $name {$d0e_w * $d0e_ng} {$d0_l} {$d0e_ng}]
    }
    lappend rows [list start_unit.sch MDS {$d0s_w * $d0s_ng} {$d0_l} {$d0s_ng}]
    foreach gate {QBS QS QBF QF} {
        foreach input {1 2 3} {
            lappend rows [list start_unit.sch M${gate}P$input {$latch_wp} 0.13 1]
            lappend rows [list start_unit.sch M${gate}N$input {$latch_wn} 0.13 1]
        }
    }
    foreach {name size} {MDRS drive_s MDRF drive_f} {
        lappend rows [list start_unit.sch ${name}P "\$${size}_wp" 0.13 1]
        lappend rows [list start_unit.sch ${name}N "\$${size}_wn" 0.13 1]
    }

    # SAMPLING FLIP-FLOP
    # Every nmos of the sense amplifier is one width, so that its devices share
    # diffusion in the layout; the SR latch is two of the start unit's NAND2 gates.
    lappend rows [list sample_ff.sch MIP {$ff_wp} 0.13 1]
    lappend rows [list sample_ff.sch MIN {$ff_wn} 0.13 1]
    lappend rows [list sample_ff.sch MBP {$sa_inv_wp} 0.13 1]
    lappend rows [list sample_ff.sch MBN {$sa_inv_wn} 0.13 1]
    foreach name {MT MIS MIR MSH MNS MNR} {
        lappend rows [list sample_ff.sch $name {$sa_wn} 0.13 1]
    }
    foreach name {MPS MPR} {
        lappend rows [list sample_ff.sch $name {$sa_xp_w} 0.13 1]
    }
    foreach name {MCS MCR MCXS MCXR} {
        lappend rows [list sample_ff.sch $name {$sa_pre_w} 0.13 1]
    }
    foreach name {MQAP MQBP MRAP MRBP} {
        lappend rows [list sample_ff.sch $name {$gate_wp} 0.13 1]
    }
    foreach name {MQAN MQBN MRAN MRBN} {
        lappend rows [list sample_ff.sch $name {$gate_wn} 0.13 1]
    }
    return $rows
}

proc ::vernier::schematics::evaluate {params expression} {
    set values [dict create]
    foreach name [regexp -all -inline {\$\w+} $expression] {
        set name [string range $name 1 end]
        set value [::vernier::params::get $params $name]
        if {![string is double -strict $value]} {
            error "schematics: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    set value [dict with values {expr $expression}]
    return [format %.4g $value]
}

# Rewrite the w, l and ng lines of every listed instance and return the new text.
# An instance named in the table but missing from the text, or one that lacks one
# of the three lines, is an error, and so are a device instance the table misses
# and an ng that is not a whole number of fingers.
proc ::vernier::schematics::rewrite {text file rows params} {
    set lines [split $text \n]
    set instances {}
    foreach row $rows {
        lassign $row schematic instance w l ng
        if {$schematic ne $file} continue
        set fingers [evaluate $params $ng]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "schematics: $file: $instance has $fingers fingers ($ng)"
        }
        dict set instances $instance [dict create \
            w [evaluate $params $w]u \
            l [evaluate $params $l]u \
            ng $fingers]
    }
    set done {}
    set result {}
    set current ""
    set seen {}
    foreach line $lines {
        if {[regexp {^C \{sg13g2_pr/sg13_lv_[np]mos\.sym\} .*\{name=(\S+)$} $line -> name]} {
            if {![dict exists $instances $name]} {
                error "schematics: $file: device $name has no row in the size table"
            }
            set current $name
            set seen {}
        } elseif {$current ne "" && $line eq "\}"} {
            foreach key {w l ng} {
                if {$key ni $seen} {
                    error "schematics: $file: $current has no $key line"
                }
            }
            lappend done $current
            set current ""
        } elseif {$current ne "" && [regexp {^(w|l|ng)=} $line -> key]} {
            set line "$key=[dict get $instances $current $key]"
            lappend seen $key
        }
        lappend result $line
    }
    if {$current ne ""} {
        error "schematics: $file: $current is not closed"
    }
    dict for {name values} $instances {
        if {$name ni $done} {
            error "schematics: $file: no instance $name"
        }
    }
    return [join $result \n]
}

# CONVERTER
# The converter schematic and symbol hold no device of their own, so they are
# written whole from the cells' symbols: the start unit, the reference chain and
# a strip of stages, each pin tied by a short wire to a label of its net.
set ::vernier::schematics::stages 16

# Pins of a symbol in order, each as name, direction and the centre of its box.
proc ::vernier::schematics::pins {path} {
    set text [::vernier::params::text $path "schematics: cannot read $path"]
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}} $line -> x0 y0 x1 y1 name direction]} {
            lappend pins [list $name $direction [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]]
        }
    }
    if {[llength $pins] == 0} {
        error "schematics: $path has no pins"
    }
    return $pins
}

# Ports of the converter in order, each as name and direction.
proc ::vernier::schematics::converter_ports {bits rdc_bits} {
    set ports {}
    foreach name {start stop cal rdc_cal cal_edge sample_clk clear} {
        lappend ports [list $name in]
    }
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        lappend ports [list rdcb$bit in]
    }
    for {set stage 0} {$stage < $::vernier::schematics::stages} {incr stage} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend ports [list trimb${stage}_$bit in]
        }
    }
    for {set stage 0} {$stage < $::vernier::schematics::stages} {incr stage} {
        lappend ports [list q$stage out]
    }
    lappend ports {cal_start_q out} {cal_stop_q out} {vdd inout} {vss inout}
    return $ports
}

proc ::vernier::schematics::converter {params folder} {
    set bits [::vernier::params::get $params trim_bits]
    set unit [pins [file join $folder start_unit.sym]]
    set chain [pins [file join $folder rdc.sym]]
    set stage [pins [file join $folder vernier_stage.sym]]
    set stage_bits [llength [lsearch -all -regexp [lmap pin $stage {lindex $pin 0}] {^trimb[0-9]+$}]]
    if {$stage_bits != $bits} {
        error "schematics: vernier_stage.sym has $stage_bits trim pins, but trim_bits is $bits"
    }
    set rdc_bits [llength [lsearch -all -regexp [lmap pin $chain {lindex $pin 0}] {^rdcb[0-9]+$}]]
    set ports [converter_ports $bits $rdc_bits]

    # SCHEMATIC
    set lines [list "v {xschem version=3.4.7 file_version=1.2" "}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set y -400
    set count 0
    foreach port $ports {
        lassign $port name direction
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        set x [expr {$direction eq "in" ? -400 : -320}]
        lappend lines "C {$symbol} $x $y 0 0 {name=p[incr count] lab=$name}"
        incr y 20
    }
    set nets [dict create start_unit {s_out s0 f_out f0} rdc {in rdc_in out rdc_out}]
    set instances [list [list start_unit.sym xunit 0 0 $unit [dict get $nets start_unit]] \
        [list rdc.sym xrdc 0 400 $chain [dict get $nets rdc]]]
    for {set index 0} {$index < $::vernier::schematics::stages} {incr index} {
        set map [list s_in s$index f_in f$index s_out s[expr {$index + 1}] f_out f[expr {$index + 1}] q q$index]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend map trimb$bit trimb${index}_$bit
        }
        lappend instances [list vernier_stage.sym x$index [expr {400 + 300 * ($index % 4)}] \
            [expr {400 * ($index / 4)}] $stage $map]
    }
    set label 0
    foreach instance $instances {
        lassign $instance symbol name x0 y0 pins map
        lappend lines "C {$symbol} $x0 $y0 0 0 {name=$name}"
        foreach pin $pins {
            lassign $pin pin_name direction px py
            set net [expr {[dict exists $map $pin_name] ? [dict get $map $pin_name] : $pin_name}]
            set side [expr {$px < 0 ? -1 : 1}]
            set x [expr {$x0 + $px}]
            set y [expr {$y0 + $py}]
            set end [expr {$x + 20 * $side}]
            lappend lines "N $x $y $end $y {}" \
                "C {lab_pin.sym} $end $y 0 [expr {$side > 0 ? 1 : 0}] {name=l[incr label] lab=$net}"
        }
    }
    set schematic [join $lines \n]\n

    # SYMBOL
    set inputs [lmap port $ports {expr {[lindex $port 1] eq "in" ? [lindex $port 0] : [continue]}}]
    set outputs [lmap port $ports {expr {[lindex $port 1] ne "in" ? [lindex $port 0] : [continue]}}]
    set half [expr {10 * max([llength $inputs], [llength $outputs]) + 20}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2" "}" "G {}" \
        "K {type=subcircuit" "format=\"@name @pinlist @symname\"" "template=\"name=x1\"" "}" \
        "V {}" "S {}" "E {}" \
        "L 4 -90 -$half 90 -$half {}" "L 4 90 -$half 90 $half {}" \
        "L 4 90 $half -90 $half {}" "L 4 -90 $half -90 -$half {}"]
    set left [expr {10 - $half + 10}]
    set right $left
    foreach port $ports {
        lassign $port name direction
        if {$direction eq "in"} {
            set y $left
            incr left 20
            lappend lines [format "B 5 -112.5 %.1f -107.5 %.1f {name=%s dir=in}" [expr {$y - 2.5}] [expr {$y + 2.5}] $name] \
                "L 4 -110 $y -90 $y {}" "T {$name} -85 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            set y $right
            incr right 20
            lappend lines [format "B 5 107.5 %.1f 112.5 %.1f {name=%s dir=%s}" [expr {$y - 2.5}] [expr {$y + 2.5}] $name $direction] \
                "L 4 110 $y 90 $y {}" "T {$name} 85 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
    }
    lappend lines "T {@symname} -90 [expr {-$half - 30}] 0 0 0.3 0.3 {}" "T {@name} -90 [expr {$half + 5}] 0 0 0.3 0.3 {}"
    set symbol [join $lines \n]\n
    return [dict create tdc.sch $schematic tdc.sym $symbol]
}

# Write every schematic of the table from folder into out (which may be folder).
# Each file is written whole to a temporary name and renamed, so an error leaves
# every schematic as it was.
proc ::vernier::schematics::write {params folder out} {
    set rows [table $params]
    set files {}
    foreach row $rows {
        if {[lindex $row 0] ni $files} {
            lappend files [lindex $row 0]
        }
    }
    set texts {}
    foreach file $files {
        set path [file join $folder $file]
        set text [::vernier::params::text $path "schematics: cannot read $path"]
        dict set texts $file [rewrite $text $file $rows $params]
    }
    dict for {file text} [converter $params $folder] {
        dict set texts $file $text
        lappend files $file
    }
    file mkdir $out
    dict for {file text} $texts {
        set path [file join $out $file]
        set channel [open $path.new w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.new $path
    }
    return $files
}
