# Writes device sizes from a params file into the xschem schematics, in place.

namespace eval ::vernier::schematics {}

# SIZE TABLE
# Each row: schematic, instance name, then the value of w, l and ng as Tcl
# expressions over the params (w and l in um). Trim bit b is one device of
# trim_ngB fingers, each trim_wB wide.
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
# of the three lines, is an error, and so is a device instance the table misses.
proc ::vernier::schematics::rewrite {text file rows params} {
    set lines [split $text \n]
    set instances {}
    foreach row $rows {
        lassign $row schematic instance w l ng
        if {$schematic ne $file} continue
        dict set instances $instance [dict create \
            w [evaluate $params $w]u \
            l [evaluate $params $l]u \
            ng [evaluate $params $ng]]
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

# Write every schematic of the table from folder into out (which may be folder).
# Each file is written whole to a temporary name and renamed, so an error leaves
# every schematic as it was.
proc ::vernier::schematics::write {params folder out} {
    set rows [table $params]
    set files [lsort -unique [lmap row $rows {lindex $row 0}]]
    set texts {}
    foreach file $files {
        set path [file join $folder $file]
        set text [::vernier::params::text $path "schematics: cannot read $path"]
        dict set texts $file [rewrite $text $file $rows $params]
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
