set root $env(VERNIER_ROOT)
set out $env(VERNIER_OUT)
source [file join $root tool lib params.tcl]
set params [::vernier::params::read [file join $root design tdc.params]]
proc param {name} {
    return [::vernier::params::get $::params $name]
}

# GRID AND RULES (um)
set grid 0.005
set rule_cut 0.16           ;# cut of a diffusion or poly contact
set rule_cut_end 0.07       ;# diffusion past an end contact
set rule_cut_gate 0.11      ;# contact to gate
set rule_strip 0.26         ;# metal1 over a contact column
set rule_endcap 0.18        ;# poly past diffusion
set rule_diffusion 0.21     ;# diffusion to diffusion
set rule_well 0.31          ;# nwell past pmos diffusion, as the device generator draws it
set rule_track 0.28         ;# metal2 track width
set rule_drop 0.2           ;# metal2 drop width of a load line
set rule_rail 0.5
set rule_buried 1.0         ;# n diffusion to a tapped nwell (NBL.e)
set rule_tab 1.0            ;# nwell step at a cell edge (NBL.a)

proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc um {value} {
    return [format %.3f [on_grid $value]]
}

# MIRROR AND DRY RUN
# A cell part drawn between mirror_on and mirror_off comes out reflected about the
# vertical line x = axis. Its procedures keep working in their own coordinates. With
# drawing at 0 nothing is painted, so that a part can be measured before it is placed.
set mirror ""
set drawing 1
proc mirror_on {axis} {
    set ::mirror $axis
}

proc mirror_off {} {
    set ::mirror ""
}

# Global x of a drawn x
proc mx {x} {
    if {$::mirror eq ""} {
        return $x
    }
    return [expr {$::mirror - $x}]
}

proc place_box {x0 y0 x1 y1} {
    set x0 [mx $x0]
    set x1 [mx $x1]
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    if {!$::drawing} {
        return
    }
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

# Via1 with its metal1 and metal2 enclosures; long side of both pads along dir.
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
}

# Via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Via3 with its metal3 and metal4 pads
proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Poly contact with its poly and metal1 pads, centred at x y.
proc polycontact {x y} {
    set half [expr {$::rule_cut / 2}]
    rect poly [expr {$x - $half - 0.07}] [expr {$y - $half - 0.07}] [expr {$x + $half + 0.07}] [expr {$y + $half + 0.07}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $half - 0.05}] [expr {$y - $half}] [expr {$x + $half + 0.05}] [expr {$y + $half}]
}

# Multi-finger transistor from the kit's device generator, placed so that its
# diffusion has its lower left corner at x0 y0. w is the finger width. Gate contacts
# and vias are left out, since every cell routes its own. Returns the contact centres
# and gate centres from left to right, which follow the generator's pitch.
set fet_count 0
proc fet {type x0 y0 w fingers length} {
    switch $type {
        n {set device sg13_lv_nmos; set left 0.0; set below $::rule_endcap}
        p {set device sg13_lv_pmos; set left $::rule_well; set below $::rule_well}
    }
    if {$::drawing} {
        set name ${type}fet[incr ::fet_count]
        box values 0 0 0 0
        magic::gencell sg13g2::$device $name w $w l $length nf $fingers guard 0 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0
        select cell $name
        # The generator's device is symmetric, so a mirrored one only moves.
        set corner [expr {min([mx $x0], [mx [expr {$x0 + [fet_width $fingers $length]}]])}]
        move to [um [expr {$corner - $left}]] [um [expr {$y0 - $below}]]
        select clear
    }

    set pitch [expr {$::rule_cut + 2 * $::rule_cut_gate + $length}]
    set contacts {}
    set gates {}
    set x [expr {$x0 + $::rule_cut_end + $::rule_cut / 2}]
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        lappend contacts [on_grid $x]
        if {$finger < $fingers} {
            lappend gates [on_grid [expr {$x + $::rule_cut / 2 + $::rule_cut_gate + $length / 2}]]
        }
        set x [expr {$x + $pitch}]
    }
    set y1 [expr {$y0 + $w}]
    return [dict create contacts $contacts gates $gates x0 $x0 x1 [expr {$x0 + [fet_width $fingers $length]}] \
        y0 $y0 y1 $y1 cy0 [expr {$y0 + $::rule_cut_end}] cy1 [expr {$y1 - $::rule_cut_end}]]
}

proc fet_width {fingers length} {
    set end [expr {$::rule_cut_end + $::rule_cut + $::rule_cut_gate}]
    return [expr {2 * $end + $fingers * $length + ($fingers - 1) * ($::rule_cut + 2 * $::rule_cut_gate)}]
}

# Vertical metal1 strip over a contact column, stretched to y.
proc strip_to {x y0 y1} {
    rect metal1 [expr {$x - $::rule_strip / 2}] $y0 [expr {$x + $::rule_strip / 2}] $y1
}

proc gate_poly {x length y0 y1} {
    set half [expr {$length / 2}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Gate pad with its contact centred at x y, joined in poly to the gate column at gate.
proc gate_pad {gate length x y} {
    set half [expr {$length / 2}]
    rect poly [expr {min($x - 0.15, $gate - $half)}] [expr {$y - 0.15}] [expr {max($x + 0.15, $gate + $half)}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    return $x
}

# Gate pad beside the gate column (side -1 left, +1 right), over the source column,
# so that its metal1 clears the drain strip on the other side.
proc side_pad {gate length y side} {
    return [gate_pad $gate $length [expr {$gate + $side * ($length / 2 + 0.215)}] $y]
}

proc pin {name layer x0 y0 x1 y1 {use signal} {direction input}} {
    place_box $x0 $y0 $x1 $y1
    label $name center $layer
    port make
    port $name use $use
    port $name class $direction
}

proc inner_label {name layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    label $name center $layer
}

# ROW PLAN
# The stage's vertical plan, which every cell of the row keeps, so that cells abut.
# Every nmos of the stage hangs from n_top except the trim bank and the slow load,
# which stand on n_floor and may rise trim_rise above n_top into the channel. They
# stay 1 um below the nwell, because Magic writes nBuLay under every tapped nwell and
# the kit's deck then applies NBL.e to n diffusion. The reference chain's input and
# output cross between it and the start unit on metal2 at rdc_in_y and rdc_out_y.
proc row_plan {} {
    set n_floor 0.7                             ;# lowest nmos diffusion
    set trim_rise 0.44
    set trim_height 0.0
    for {set bit 0} {$bit < [param trim_bits]} {incr bit} {
        set trim_height [expr {max($trim_height, [param trim_w$bit])}]
    }
    if {[param slow_load_ng] > 0} {
        set trim_height [expr {max($trim_height, double([param slow_load_w]) / [param slow_load_ng])}]
    }
    set chain_n [expr {max([param slow_wn], [param fast_wn], [param nand_wn], [param out_wn])}]
    set chain_p [expr {max([param slow_wp], [param fast_wp], [param nand_wp], [param out_wp])}]
    set n_top [on_grid [expr {max($n_floor + $chain_n, $n_floor + $trim_height - $trim_rise)}]]
    set p_bottom [expr {$n_top + 1.75}]         ;# bottom of every pmos diffusion
    set height [on_grid [expr {$p_bottom + $chain_p + 0.87}]]
    return [dict create n_floor $n_floor trim_rise $trim_rise trim_height $trim_height \
        trim_top [on_grid [expr {$n_floor + $trim_height}]] n_top $n_top \
        y_b [expr {$n_top + 0.36}] y_line [expr {$n_top + 0.88}] y_a [expr {$n_top + 1.38}] \
        p_bottom $p_bottom p_top [expr {$p_bottom + $chain_p}] height $height \
        vdd_rail [expr {$height - $::rule_rail}] well [expr {$p_bottom - $::rule_well}] \
        rdc_in_y [expr {$n_top + 1.38}] rdc_out_y [expr {$n_top + 1.89}]]
}

# RAILS, WELL AND TAPS
# The nwell starts at well. A cell whose inner well is higher keeps the row's level
# on a tab at each edge, so that every cell meets its neighbour at the same step.
proc row_base {width well {inner ""}} {
    set height $::height
    rect metal1 0 0 $width $::rule_rail
    rect metal1 0 [expr {$height - $::rule_rail}] $width $height
    if {$inner eq "" || $inner <= $well} {
        rect nwell 0 $well $width $height
    } else {
        rect nwell 0 $inner $width $height
        rect nwell 0 $well $::rule_tab $height
        rect nwell [expr {$width - $::rule_tab}] $well $width $height
    }
    rect ptap 0.15 0.07 [expr {$width - 0.15}] 0.37
    rect ptapc 0.3 0.14 [expr {$width - 0.3}] 0.3
    rect ntap 0.3 [expr {$height - 0.54}] [expr {$width - 0.3}] [expr {$height - 0.24}]
    rect ntapc 0.45 [expr {$height - 0.47}] [expr {$width - 0.45}] [expr {$height - 0.31}]
}

proc rail_pins {width} {
    pin vss metal1 0 0 $width $::rule_rail ground inout
    pin vdd metal1 0 [expr {$::height - $::rule_rail}] $width $::height power inout
}

proc check_drc {name width} {
    select top cell
    puts [format "$name: %.3f x %.3f um" $width $::height]
    drc catchup
    drc check
    set errors [drc listall count total]
    puts "magic drc: $errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "magic drc rule: $rule ([llength $boxes])"
        }
    }
}

# ROWS OF A CELL
# Cells other than the stage stand their nmos on n_floor and hang their pmos from
# p_top, which keeps the channel between them free for gate pads and metal2 levels.
# A load finger taller than the row's n room raises the well inside the cell.
proc cell_rows {tallest_n} {
    set inner [on_grid [expr {max($::well, $::n_floor + $tallest_n + $::rule_buried)}]]
    set ::inner_well $inner
    set ::n_room [expr {$::well - $::rule_buried - $::n_floor}]
    set ::p_room [expr {$::p_top - $inner - $::rule_well}]
    if {$::p_room < 0.3} {
        error "layout: a load finger of $tallest_n um leaves no room for pmos under the vdd rail"
    }
}

# Fingers for a device of total width w in a row of the given room
proc finger_count {w room} {
    return [expr {max(1, int(ceil($w / $room - 1e-9)))}]
}

proc finger_width {name w fingers} {
    set finger [on_grid [expr {double($w) / $fingers}]]
    if {$finger < 0.3 - 1e-9} {
        error "layout: $name is drawn in fingers of $finger um, under the 0.3 um that takes a contact row"
    }
    if {abs($finger * $fingers - $w) > 0.005 * $w} {
        error "layout: $name of $w um does not split into $fingers fingers on the grid"
    }
    return $finger
}

# INVERTER
# nmos on n_floor, pmos from p_top, both in the same number of equal fingers. Sources
# strap to the rails, the drain strip at the first drain column spans the channel, and
# more than two fingers join their drains on bars next to the devices. Returns the
# input as a gate pin (a pad left of the first gate, the gates joined by a poly bar at
# the pad's height) and the output as a strip pin.
proc row_inverter {name x0 wn wp length} {
    set fingers [expr {max([finger_count $wn $::n_room], [finger_count $wp $::p_room])}]
    set finger_n [finger_width ${name}n $wn $fingers]
    set finger_p [finger_width ${name}p $wp $fingers]
    set n [fet n $x0 $::n_floor $finger_n $fingers $length]
    set p [fet p $x0 [expr {$::p_top - $finger_p}] $finger_p $fingers $length]
    set contacts [dict get $n contacts]
    set gates [dict get $n gates]
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate $gates {
        gate_poly $gate $length $n_top $p_bottom
    }
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set contact [lindex $contacts $i]
        if {$i % 2 == 0} {
            strip_to $contact $::rule_rail [dict get $n cy1]
            strip_to $contact [dict get $p cy0] $::vdd_rail
        } else {
            lappend drains $contact
        }
    }
    set drain [lindex $drains 0]
    strip_to $drain [dict get $n cy0] [dict get $p cy1]
    set margin 0.36
    if {[llength $drains] > 1} {
        set margin 0.75
        bar_across $drains [expr {$n_top + 0.24}]
        bar_across $drains [expr {$p_bottom - 0.24}]
        foreach contact [lrange $drains 1 end] {
            strip_to $contact [dict get $n cy0] [expr {$n_top + 0.24}]
            strip_to $contact [expr {$p_bottom - 0.24}] [dict get $p cy1]
        }
    }
    set first [lindex $gates 0]
    set input [dict create kind gate gate $first length $length \
        pad [expr {$first - $length / 2 - 0.215}] bar [list $first [lindex $gates end]] \
        lo [expr {$n_top + $margin}] hi [expr {$p_bottom - $margin}]]
    set output [dict create kind strip x $drain lo [expr {[dict get $n cy0] + 0.15}] hi [expr {[dict get $p cy1] - 0.15}]]
    return [dict create input $input output $output drain $drain x1 [dict get $n x1] \
        left [expr {[dict get $input pad] - 0.15}] n_top $n_top p_bottom $p_bottom]
}

# Metal1 bar across contact columns, centred at y
proc bar_across {contacts y} {
    rect metal1 [expr {[lindex $contacts 0] - 0.13}] [expr {$y - 0.13}] \
        [expr {[lindex $contacts end] + 0.13}] [expr {$y + 0.13}]
}

# A gate pin's pad at y, with the poly bar that joins its gates. With via, a via1
# takes it to metal2.
proc draw_gate_pin {gate_pin y {via 0}} {
    set gate [dict get $gate_pin gate]
    set length [dict get $gate_pin length]
    set pad [dict get $gate_pin pad]
    if {$y < [dict get $gate_pin lo] - 1e-9 || $y > [dict get $gate_pin hi] + 1e-9} {
        error "layout: gate pad at $y is outside [dict get $gate_pin lo] .. [dict get $gate_pin hi]"
    }
    if {[dict exists $gate_pin column]} {
        lassign [dict get $gate_pin column] column_y0 column_y1
        gate_poly $gate $length [expr {min($column_y0, $y - 0.15)}] [expr {max($column_y1, $y + 0.15)}]
    }
    if {[dict exists $gate_pin bar]} {
        lassign [lsort -real [dict get $gate_pin bar]] first last
        if {$last > $first} {
            set half [expr {$length / 2}]
            rect poly [expr {$first - $half}] [expr {$y - 0.15}] [expr {$last + $half}] [expr {$y + 0.15}]
        }
    }
    gate_pad $gate $length $pad $y
    if {$via} {
        via1 $pad $y
    }
}

# LOADS
# Each device of a load is fingers single-finger nmos of width w. They stand on n_floor
# in columns: with mode bar, two devices of equal finger count share a column where
# both fit in the height of the tallest device, the narrower one below, and each
# device's drains and sources join on a metal1 bar across its foot. With mode vss
# every contact straps to the vss rail; with mode vdd the feet join on one bar and a
# riser at the last contact takes it to the vdd rail. Returns the gate columns and, for
# each device, the x of its drop (the lower device of a column at its last contact,
# the upper one at its first), the height of its bar and its contacts. An upper
# device's foot stays at or under foot_limit.
proc load_group {x0 devices length mode {foot_limit 1e9}} {
    set height 0.0
    foreach device $devices {
        lassign $device name w fingers
        if {$w < 0.3 - 1e-9} {
            error "layout: load $name has fingers of $w um, under the 0.3 um that takes a contact row"
        }
        set height [expr {max($height, $w)}]
    }
    set sorted [lsort -real -decreasing -index 1 $devices]
    set sorted [lsort -integer -decreasing -index 2 $sorted]
    set columns {}
    foreach device $sorted {
        lassign $device name w fingers
        set placed 0
        if {$mode eq "bar"} {
            for {set i 0} {$i < [llength $columns]} {incr i} {
                set column [lindex $columns $i]
                lassign [lindex $column 0] - upper_w upper_fingers
                if {[llength $column] == 1 && $upper_fingers == $fingers
                    && $upper_w + $::rule_diffusion + $w <= $height + 1e-9
                    && $::n_floor + $w + $::rule_diffusion + 0.15 <= $foot_limit + 1e-9} {
                    lset columns $i [list {*}$column $device]
                    set placed 1
                    break
                }
            }
        }
        if {!$placed} {
            lappend columns [list $device]
        }
    }

    set pitch [expr {[fet_width 1 $length] + $::rule_diffusion}]
    set x $x0
    set feet {}
    set gates {}
    set tops {}
    set drops [dict create]
    foreach column $columns {
        set fingers [lindex $column 0 2]
        set y0 $::n_floor
        set below ""
        foreach device [lreverse $column] {
            lassign $device name w
            set contacts {}
            set row_gates {}
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set device_x [expr {$x + $finger * $pitch}]
                set finger_row [fet n $device_x $y0 $w 1 $length]
                lappend contacts {*}[dict get $finger_row contacts]
                lappend row_gates {*}[dict get $finger_row gates]
                if {$mode eq "vss"} {
                    foreach contact [dict get $finger_row contacts] {
                        strip_to $contact $::rule_rail [dict get $finger_row cy1]
                    }
                }
            }
            set bar_y [expr {$y0 + 0.15}]
            if {$mode ne "vss"} {
                bar_across $contacts $bar_y
                lappend feet {*}$contacts
            }
            if {$below eq ""} {
                set drop [lindex $contacts end]
            } else {
                set drop [lindex $contacts 0]
                foreach gate $row_gates {
                    gate_poly $gate $length [expr {$below - $::rule_endcap}] [expr {$y0 + $::rule_endcap}]
                }
            }
            dict set drops $name [list $drop $bar_y $contacts]
            set below [expr {$y0 + $w}]
            set y0 [expr {$below + $::rule_diffusion}]
        }
        foreach gate $row_gates {
            lappend gates $gate
            lappend tops $below
        }
        set x [expr {$x + $fingers * $pitch}]
    }
    set riser ""
    if {$mode eq "vdd"} {
        set riser [lindex $feet end]
        bar_across $feet [expr {$::n_floor + 0.15}]
        strip_to $riser $::n_floor $::vdd_rail
    }
    set top [expr {$::n_floor + $height}]
    return [dict create gates $gates tops $tops top $top length $length drops $drops \
        x1 [expr {$x - $::rule_diffusion}] lo [expr {$top + 0.33}] riser $riser]
}

# Poly bar over a load's gates at y, the gates risen to it. With strap (from x to x),
# polycontacts under a metal1 strap along it, and the poly runs on to poly_to if given;
# otherwise one pad left of the first gate, over its source column, with a via1 to
# metal2.
proc draw_load_bar {group y {strap ""} {poly_to ""}} {
    set length [dict get $group length]
    set half [expr {$length / 2}]
    set gates [dict get $group gates]
    if {$y < [dict get $group lo] - 1e-9} {
        error "layout: load bar at $y is below [dict get $group lo]"
    }
    foreach gate $gates top [dict get $group tops] {
        gate_poly $gate $length $top [expr {$y - 0.15}]
    }
    set first [lindex $gates 0]
    set last [lindex $gates end]
    if {$strap eq ""} {
        rect poly [expr {$first - $half}] [expr {$y - 0.15}] [expr {$last + $half}] [expr {$y + 0.15}]
        set pad [expr {$first - $half - 0.215}]
        gate_pad $first $length $pad $y
        via1 $pad $y
        return $pad
    }
    lassign $strap x_from x_to
    set end [expr {$last + 0.1 + $half}]
    if {$poly_to ne ""} {
        set end [expr {max($end, $poly_to)}]
    }
    # The first contact sits left of the first gate, so that a strap cut short by a
    # riser still reaches the bar.
    set pad [expr {$first - $half - 0.215}]
    rect poly [expr {$pad - 0.15}] [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    rect polycont [expr {$pad - 0.08}] [expr {$y - 0.08}] [expr {$pad + 0.08}] [expr {$y + 0.08}]
    set previous $pad
    foreach gate $gates {
        if {$gate - $previous >= 0.5 && $gate + 0.13 <= $x_to + 1e-9} {
            rect polycont [expr {$gate - 0.08}] [expr {$y - 0.08}] [expr {$gate + 0.08}] [expr {$y + 0.08}]
            set previous $gate
        }
    }
    rect metal1 $x_from [expr {$y - 0.13}] $x_to [expr {$y + 0.13}]
}

# DELAY CHAIN
# Cells of two inverters in series, each cell's load on its inner node between them:
#   A inverter | load columns | B inverter | next cell
# The inner node runs on the load's metal1 strap from A's drain to B's pad, and a
# metal1 link joins B's drain to the next A's pad. A load tied to vdd passes the node
# to B in poly under its riser. Each cell is a dict of wn, wp,
# length, loads (devices as load_group takes them), load_length, load_mode and
# optionally foot_limit. Returns the first A's input pin and the last B's drain pin
# (the caller draws the input pad), the loads' drops, and the x spans of loads taller
# than the row's n room.
proc delay_chain {x0 cells link_y} {
    set x $x0
    set previous ""
    set first ""
    set drops [dict create]
    set tall {}
    foreach cell $cells {
        set length [dict get $cell length]
        set a [row_inverter A $x [dict get $cell wn] [dict get $cell wp] $length]
        set x [expr {[dict get $a x1] + $::rule_diffusion}]
        if {$previous eq ""} {
            set first [dict get $a input]
        } else {
            chain_link $previous $a $link_y
        }
        set group ""
        if {[llength [dict get $cell loads]] > 0} {
            set foot_limit 1e9
            if {[dict exists $cell foot_limit]} {
                set foot_limit [dict get $cell foot_limit]
            }
            set group [load_group $x [dict get $cell loads] [dict get $cell load_length] \
                [dict get $cell load_mode] $foot_limit]
            if {[dict get $group top] > $::n_floor + $::n_room + 1e-9} {
                lappend tall [list $x [dict get $group x1]]
            }
            set x [expr {[dict get $group x1] + $::rule_diffusion}]
            set drops [dict merge $drops [dict get $group drops]]
        }
        set b [row_inverter B $x [dict get $cell wn] [dict get $cell wp] $length]
        set x [expr {[dict get $b x1] + $::rule_diffusion}]
        set b_input [dict get $b input]
        set strap_from [expr {[dict get $a drain] - 0.13}]
        if {$group ne ""} {
            set y [on_grid [expr {max([dict get $group lo], [dict get $b_input lo])}]]
        }
        if {$group eq ""} {
            chain_link $a $b $link_y
        } elseif {[dict get $group riser] ne ""} {
            # The strap stops short of the riser, and the poly goes on under it to B's gate.
            set riser [dict get $group riser]
            set gate [dict get $b_input gate]
            if {$y < [dict get $b_input lo] - 1e-9 || $y > [dict get $b_input hi] + 1e-9} {
                error "layout: load bar at $y misses the gate range of the inverter after it"
            }
            draw_load_bar $group $y [list $strap_from [expr {$riser - 0.44}]] \
                [expr {$gate + [dict get $b_input length] / 2}]
            draw_gate_pin $b_input $y
        } else {
            draw_load_bar $group $y [list $strap_from [expr {[dict get $b_input pad] + 0.13}]]
            draw_gate_pin $b_input $y
        }
        set previous $b
    }
    return [dict create input $first output [dict get $previous output] x1 [dict get $previous x1] \
        left [expr {[dict get $first pad] - 0.15}] drops $drops tall $tall]
}

# Metal1 from one inverter's drain strip to the next one's pad, at link_y where that
# pad can take it, or else at the middle of its range.
proc chain_link {from to link_y} {
    set pin [dict get $to input]
    set y $link_y
    if {$y < [dict get $pin lo] || $y > [dict get $pin hi]} {
        set y [on_grid [expr {([dict get $pin lo] + [dict get $pin hi]) / 2}]]
    }
    draw_gate_pin $pin $y
    rect metal1 [expr {[dict get $from drain] - 0.13}] [expr {$y - 0.13}] [expr {[dict get $pin pad] + 0.13}] [expr {$y + 0.13}]
}
