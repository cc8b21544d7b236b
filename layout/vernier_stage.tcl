# Magic layout generator of the Vernier stage, run in batch:
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/vernier_stage.tcl
# Environment: VERNIER_ROOT (project root), VERNIER_OUT (folder for .mag, GDS and wire report).
#
# The stage is one n row and one p row between a vss rail (bottom) and a vdd rail (top),
# with a routing channel between them. Both chains run left to right on two metal2
# tracks in the channel (fast chain on the lower, slow chain on the upper), so 16 copies
# abut with s_out meeting s_in and f_out meeting f_in. Column order:
#   S1 F1 | slow load | trim bank | S2 F2 | sampler
# which gives s_mid and f_mid the same span and both inner nodes the same wiring.

set root $env(VERNIER_ROOT)
set out $env(VERNIER_OUT)
source [file join $root tool lib params.tcl]
set params [::vernier::params::read [file join $root design tdc.params]]
proc param {name} {
    return [::vernier::params::get $::params $name]
}

# Only the trim bank may use longer devices, since the gate pads and the channel are
# spaced for L 0.13
foreach name {chain_l slow_load_l nand_l out_l} {
    if {abs([param $name] - 0.13) > 1e-9} {
        error "layout: $name is [param $name], but the stage is drawn for L 0.13 only"
    }
}

# GRID AND RULES (um)
set grid 0.005
set rule_cut 0.16           ;# cut of a diffusion or poly contact
set rule_cut_end 0.07       ;# diffusion past an end contact
set rule_cut_gate 0.11      ;# contact to gate
set rule_strip 0.26       ;# metal1 over a contact column
set rule_endcap 0.18      ;# poly past diffusion
set rule_track 0.28       ;# metal2 track width
set rule_rail 0.5

proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc um {value} {
    return [format %.3f [on_grid $value]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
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

# Poly contact with its poly and metal1 pads, centred at x y.
proc polycontact {x y} {
    set half [expr {$::rule_cut / 2}]
    rect poly [expr {$x - $half - 0.07}] [expr {$y - $half - 0.07}] [expr {$x + $half + 0.07}] [expr {$y + $half + 0.07}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $half - 0.05}] [expr {$y - $half}] [expr {$x + $half + 0.05}] [expr {$y + $half}]
}

# Multi-finger transistor from the kit's device generator, placed so that its
# diffusion has its lower left corner at x0 y0. w is the finger width. Gate contacts
# and vias are left out, since the stage routes its own. Returns the contact centres
# and gate centres from left to right, which follow the generator's pitch.
set devices 0
proc fet {type x0 y0 w fingers {length 0.13}} {
    switch $type {
        n {set device sg13_lv_nmos; set left 0.0; set below $::rule_endcap}
        p {set device sg13_lv_pmos; set left 0.31; set below 0.31}
    }
    set name ${type}fet[incr ::devices]
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $length nf $fingers guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0
    select cell $name
    move to [um [expr {$x0 - $left}]] [um [expr {$y0 - $below}]]
    select clear

    set pitch [expr {$::rule_cut + 2 * $::rule_cut_gate + $length}]
    set end [expr {$::rule_cut_end + $::rule_cut + $::rule_cut_gate}]
    set x1 [expr {$x0 + 2 * $end + $fingers * $length + ($fingers - 1) * ($::rule_cut + 2 * $::rule_cut_gate)}]
    set y1 [expr {$y0 + $w}]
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
    set cy0 [expr {$y0 + $::rule_cut_end}]
    set cy1 [expr {$y1 - $::rule_cut_end}]
    return [dict create contacts $contacts gates $gates x0 $x0 x1 $x1 y0 $y0 y1 $y1 cy0 $cy0 cy1 $cy1]
}

proc fet_width {fingers {length 0.13}} {
    set end [expr {$::rule_cut_end + $::rule_cut + $::rule_cut_gate}]
    return [expr {2 * $end + $fingers * $length + ($fingers - 1) * ($::rule_cut + 2 * $::rule_cut_gate)}]
}

# Vertical metal1 strip over a contact column, stretched to y.
proc strip_to {x y0 y1} {
    rect metal1 [expr {$x - $::rule_strip / 2}] $y0 [expr {$x + $::rule_strip / 2}] $y1
}

# Gate column poly between two y, and a gate pad with contact beside it.
proc gate_poly {x y0 y1} {
    set half [expr {[param chain_l] / 2}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Gate pad at height y, offset to one side of the gate column (side -1 left, +1 right),
# so that its metal1 clears the drain strip on the other side.
proc gate_pad {x y side} {
    set half [expr {[param chain_l] / 2}]
    set centre [expr {$x + $side * 0.28}]
    if {$side < 0} {
        rect poly [expr {$centre - 0.15}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    } else {
        rect poly [expr {$x - $half}] [expr {$y - 0.15}] [expr {$centre + 0.15}] [expr {$y + 0.15}]
    }
    rect polycont [expr {$centre - 0.08}] [expr {$y - 0.08}] [expr {$centre + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$centre - 0.13}] [expr {$y - 0.2}] [expr {$centre + 0.13}] [expr {$y + 0.2}]
    return $centre
}

# A chain wire: painted, and its length and width kept for the wire report.
set wires {}
proc wire {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {abs($y1 - $y0)}]
    lappend ::wires [list $net $layer [expr {max($dx, $dy)}] [expr {min($dx, $dy)}]]
}

proc track {net x0 x1 y} {
    wire $net metal2 $x0 [expr {$y - $::rule_track / 2}] $x1 [expr {$y + $::rule_track / 2}]
}

proc pin {name layer x0 y0 x1 y1 {use signal} {direction input}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center $layer
    port make
    port $name use $use
    port $name class $direction
}

proc inner_label {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center $layer
}

if {[file exists vernier_stage.mag]} {
    error "layout: [pwd] holds an earlier vernier_stage.mag; start from an empty folder"
}
load vernier_stage -silent
snap internal

# VERTICAL PLAN
set n_top 3.5                               ;# top of every nmos diffusion
set y_b [expr {$n_top + 0.36}]              ;# fast chain track and its gate pads
set y_line [expr {$n_top + 0.88}]           ;# sampler cross-coupling line
set y_a [expr {$n_top + 1.38}]              ;# slow chain track and its gate pads
set p_bottom [expr {$n_top + 1.75}]         ;# bottom of every pmos diffusion
set chain_wp [param slow_wp]
set height [on_grid [expr {$p_bottom + max($chain_wp, [param fast_wp]) + 0.21 + 0.85}]]
set vdd_rail [expr {$height - $rule_rail}]

set chain_pitch 1.02
set gap 0.5

# CHAIN INVERTERS
# Each inverter is one n and one p finger on a shared gate column, source on the left,
# drain strip crossing the channel on the right.
# One n and one p finger on a shared gate column, with the source strips to both
# rails and the drain strip across the channel on the given side. A chain inverter
# names its output net, so that the drain strip goes into the wire report.
proc column_inverter {x0 wn wp drain_side {net ""}} {
    set n [fet n $x0 [expr {$::n_top - $wn}] $wn 1]
    set p [fet p $x0 $::p_bottom $wp 1]
    set gate [lindex [dict get $n gates] 0]
    if {$drain_side eq "left"} {
        lassign [dict get $n contacts] drain source
    } else {
        lassign [dict get $n contacts] source drain
    }
    gate_poly $gate $::n_top $::p_bottom
    strip_to $source $::rule_rail [dict get $n cy1]
    strip_to $source [dict get $p cy0] $::vdd_rail
    if {$net eq ""} {
        strip_to $drain [dict get $n cy0] [dict get $p cy1]
    } else {
        wire $net metal1 [expr {$drain - $::rule_strip / 2}] [dict get $n cy0] \
            [expr {$drain + $::rule_strip / 2}] [dict get $p cy1]
    }
    return [dict create gate $gate drain $drain x1 [dict get $n x1]]
}

# Chain inverter: source on the left, gate pad on the chain's track.
proc inverter {x0 wn wp track_y output} {
    set inverter [column_inverter $x0 $wn $wp right $output]
    set pad [gate_pad [dict get $inverter gate] $track_y -1]
    via1 $pad $track_y
    return [dict create pad $pad drain [dict get $inverter drain]]
}

set margin 0.35
set x $margin
set s1 [inverter $x [param slow_wn] [param slow_wp] $y_a s_mid]
set x [expr {$x + $chain_pitch}]
set f1 [inverter $x [param fast_wn] [param fast_wp] $y_b f_mid]
set x [expr {$x + $chain_pitch - 0.21 + $gap}]

# SLOW LOAD
# Always-on gate load of s_mid. Drains and sources go to vss, gates join on a poly bar
# strapped in metal1 at every other finger, and rise to the slow track in metal1.
set load_fingers [param slow_load_ng]
set load_w [expr {double([param slow_load_w]) / $load_fingers}]
set load [fet n $x [expr {$n_top - $load_w}] $load_w $load_fingers]
foreach contact [dict get $load contacts] {
    strip_to $contact $rule_rail [dict get $load cy1]
}
set bar0 [expr {$n_top + $rule_endcap}]
set bar1 [expr {$bar0 + 0.3}]
set gates [dict get $load gates]
wire s_mid poly [expr {[lindex $gates 0] - 0.15}] $bar0 [expr {[lindex $gates end] + 0.15}] $bar1
set strap_y [expr {($bar0 + $bar1) / 2}]
foreach gate $gates {
    rect poly [expr {$gate - 0.065}] $n_top [expr {$gate + 0.065}] $bar0
}
for {set i 0} {$i < [llength $gates]} {incr i 2} {
    set gate [lindex $gates $i]
    rect polycont [expr {$gate - 0.08}] [expr {$strap_y - 0.08}] [expr {$gate + 0.08}] [expr {$strap_y + 0.08}]
}
wire s_mid metal1 [expr {[lindex $gates 0] - 0.13}] [expr {$strap_y - 0.13}] [expr {[lindex $gates end] + 0.13}] [expr {$strap_y + 0.13}]
set riser [lindex $gates [expr {[llength $gates] / 2}]]
wire s_mid metal1 [expr {$riser - 0.13}] $strap_y [expr {$riser + 0.13}] [expr {$y_a + 0.2}]
via1 $riser $y_a
set x [expr {[dict get $load x1] + $gap}]

# TRIM BANK
# Bit b is one device of 2^b fingers. The bits sit in two rows that face each other
# across a shared poly gate bar (the trim node), with drains and sources of each bit
# joined on a metal1 bar on the outer side and dropped in metal2 to the bottom edge.
# The lower row takes the largest bit first and the upper row the smallest first, so
# that small devices never sit above one another and every drop finds a free column.
set unit_w [param trim_unit_w]
set trim_l [param trim_l]
set bits [param trim_bits]
set rows {{} {}}
set widths {0 0}
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    set row [expr {[lindex $widths 0] <= [lindex $widths 1] ? 0 : 1}]
    if {$row == 0} {
        lset rows $row [linsert [lindex $rows $row] end $bit]
    } else {
        lset rows $row [linsert [lindex $rows $row] 0 $bit]
    }
    lset widths $row [expr {[lindex $widths $row] + [fet_width [expr {1 << $bit}] $trim_l] + $gap}]
}
set lower_bar [expr {$rule_rail + 0.25}]
set lower_y0 [expr {$lower_bar + 0.26 + 0.2}]
set gate_bar0 [expr {$lower_y0 + $unit_w + $rule_endcap}]
set gate_bar1 [expr {$gate_bar0 + 0.3}]
set upper_y0 [expr {$gate_bar1 + $rule_endcap}]
set upper_bar [expr {$upper_y0 + $unit_w + 0.2}]
set trim_x0 $x
set drops {}
set all_gates {}
foreach row {0 1} {
    set x $trim_x0
    foreach bit [lindex $rows $row] {
        set fingers [expr {1 << $bit}]
        if {$row == 0} {
            set device [fet n $x $lower_y0 $unit_w $fingers $trim_l]
            set bar_y0 $lower_bar
            foreach gate [dict get $device gates] {
                rect poly [expr {$gate - $trim_l / 2}] [dict get $device y1] [expr {$gate + $trim_l / 2}] $gate_bar0
            }
            foreach contact [dict get $device contacts] {
                strip_to $contact $bar_y0 [dict get $device cy1]
            }
        } else {
            set device [fet n $x $upper_y0 $unit_w $fingers $trim_l]
            set bar_y0 $upper_bar
            foreach gate [dict get $device gates] {
                rect poly [expr {$gate - $trim_l / 2}] $gate_bar1 [expr {$gate + $trim_l / 2}] [dict get $device y0]
            }
            foreach contact [dict get $device contacts] {
                strip_to $contact [dict get $device cy0] [expr {$bar_y0 + 0.26}]
            }
        }
        set contacts [dict get $device contacts]
        rect metal1 [expr {[lindex $contacts 0] - 0.13}] $bar_y0 [expr {[lindex $contacts end] + 0.13}] [expr {$bar_y0 + 0.26}]
        lappend all_gates {*}[dict get $device gates]
        dict set drops $bit [list $contacts [expr {$bar_y0 + 0.13}] $row]
        set x [expr {[dict get $device x1] + $gap}]
    }
}
set all_gates [lsort -real $all_gates]
set trim_x1 [expr {max([lindex $widths 0], [lindex $widths 1]) + $trim_x0 - $gap}]
wire f_mid poly [expr {[lindex $all_gates 0] - 0.1 - $trim_l / 2}] $gate_bar0 [expr {[lindex $all_gates end] + 0.1 + $trim_l / 2}] $gate_bar1
set strap_y [expr {($gate_bar0 + $gate_bar1) / 2}]
set last -1.0
foreach gate $all_gates {
    if {$gate - $last >= 0.5} {
        rect polycont [expr {$gate - 0.08}] [expr {$strap_y - 0.08}] [expr {$gate + 0.08}] [expr {$strap_y + 0.08}]
        set last $gate
    }
}
wire f_mid metal1 [expr {[lindex $all_gates 0] - 0.13}] [expr {$strap_y - 0.13}] [expr {[lindex $all_gates end] + 0.13}] [expr {$strap_y + 0.13}]

# Drops: the upper row first, each at its middle contact; then the lower row, each at the
# contact farthest from every drop taken; the trim node rises where nothing drops.
set taken {}
proc farthest {candidates taken} {
    set best ""
    set best_distance -1
    foreach x $candidates {
        set distance 1e9
        foreach other $taken {
            set distance [expr {min($distance, abs($x - $other))}]
        }
        if {$distance > $best_distance} {
            set best $x
            set best_distance $distance
        }
    }
    if {$best_distance < 0.6} {
        error "layout: no free metal2 column for a trim drop"
    }
    return $best
}
foreach row {1 0} {
    dict for {bit drop} $drops {
        lassign $drop contacts bar_y drop_row
        if {$drop_row != $row} continue
        if {$row == 1} {
            set dx [lindex $contacts [expr {[llength $contacts] / 2}]]
        } else {
            set dx [farthest $contacts $taken]
        }
        lappend taken $dx
        via1 $dx $bar_y h
        rect metal2 [expr {$dx - 0.14}] 0 [expr {$dx + 0.14}] [expr {$bar_y + 0.1}]
        pin trimb$bit metal2 [expr {$dx - 0.14}] 0 [expr {$dx + 0.14}] 0.28
    }
}
set trim_riser [farthest $all_gates $taken]
via1 $trim_riser $strap_y h
wire f_mid metal2 [expr {$trim_riser - 0.14}] $strap_y [expr {$trim_riser + 0.14}] $y_b
set label_x [expr {[lindex $all_gates 0] - 0.05}]
inner_label f_mid metal1 [expr {$label_x - 0.05}] [expr {$strap_y - 0.05}] [expr {$label_x + 0.05}] [expr {$strap_y + 0.05}]
set x [expr {$trim_x1 + $gap + 0.21}]

set s2 [inverter $x [param slow_wn] [param slow_wp] $y_a s_out]
set x [expr {$x + $chain_pitch}]
set f2 [inverter $x [param fast_wn] [param fast_wp] $y_b f_out]
set x [expr {$x + $chain_pitch - 0.21 + 0.3}]

# SAMPLER
# Cross-coupled NAND pair between an output inverter on each side:
#   q inverter (drain left) | NAND A: a, yb | NAND B: ya, b | qb inverter (drain right)
# Each NAND has its own pmos with vdd on both ends. ya and yb reach the opposite gates
# through short poly bridges under each other's metal1.
set nand_wn [param nand_wn]
set nand_wp [param nand_wp]
set spacing 0.3

set q_inverter [column_inverter $x [param out_wn] [param out_wp] left]
set col0 [dict get $q_inverter gate]
set q_drain [dict get $q_inverter drain]
set q_via [expr {$p_bottom + 0.3}]
via1 $q_drain $q_via
rect metal2 [expr {$q_drain - 0.14}] [expr {$q_via - 0.145}] [expr {$q_drain + 0.14}] $height
set col0_pad [gate_pad $col0 $y_line 1]
set x [expr {[dict get $q_inverter x1] + $spacing}]

# NAND A nmos: vss | a | na | yb | ya
set xa $x
set a_n [fet n $xa [expr {$n_top - $nand_wn}] $nand_wn 2]
lassign [dict get $a_n gates] col1 col2
lassign [dict get $a_n contacts] a_vss a_na nx2
strip_to $a_vss $rule_rail [dict get $a_n cy1]

# NAND B nmos: yb | ya | nb | b | vss, far enough right for the poly bridges
set xb [expr {[dict get $a_n x1] + 0.6}]
set b_n [fet n $xb [expr {$n_top - $nand_wn}] $nand_wn 2]
lassign [dict get $b_n gates] col3 col4
lassign [dict get $b_n contacts] nx3 b_nb b_vss
strip_to $b_vss $rule_rail [dict get $b_n cy1]

# pmos of each NAND: vdd | a | ya | yb | vdd and vdd | ya | yb | b | vdd
set a_p [fet p $xa $p_bottom $nand_wp 2]
set b_p [fet p $xb $p_bottom $nand_wp 2]
foreach gate [list $col1 $col2 $col3 $col4] {
    gate_poly $gate $n_top $p_bottom
}
set half [expr {[param nand_l] / 2}]
set p_cy0 [dict get $a_p cy0]
set p_cy1 [dict get $a_p cy1]
set px1 $a_na
set px3 $b_nb
foreach contact [list $a_vss $nx2 $nx3 $b_vss] {
    strip_to $contact $p_cy0 $vdd_rail
}

# ya: pmos px1 and nmos nx2, gate of q inverter, and col3 through a poly bridge
set line0 [expr {$y_line - 0.12}]
set line1 [expr {$y_line + 0.12}]
strip_to $px1 $line0 $p_cy1
strip_to $nx2 [dict get $a_n cy0] $line1
rect metal1 [expr {$col0_pad - 0.13}] $line0 [expr {$nx2 + 0.13}] $line1
set bridge_low [expr {$n_top + 0.36}]
set ya_bridge [expr {$nx2 + 0.28}]
rect metal1 [expr {$nx2 - 0.13}] [expr {$bridge_low - 0.13}] [expr {$ya_bridge + 0.13}] [expr {$bridge_low + 0.13}]
polycontact $ya_bridge $bridge_low
rect poly [expr {$ya_bridge - 0.15}] [expr {$bridge_low - 0.1}] [expr {$col3 + $half}] [expr {$bridge_low + 0.1}]

# yb: pmos px3 and nmos nx3, gate of qb inverter, and col2 through a poly bridge
set bridge_high [expr {$bridge_low + 0.5}]
set yb_bridge [expr {$nx3 - 0.28}]
strip_to $px3 $line0 $p_cy1
strip_to $nx3 [dict get $b_n cy0] $line1
rect metal1 [expr {$yb_bridge - 0.13}] [expr {$bridge_high - 0.13}] [expr {$nx3 + 0.13}] [expr {$bridge_high + 0.13}]
polycontact $yb_bridge $bridge_high
rect poly [expr {$col2 - $half}] [expr {$bridge_high - 0.1}] [expr {$yb_bridge + 0.15}] [expr {$bridge_high + 0.1}]

# a and b from the chain tracks
set col1_pad [gate_pad $col1 $y_a -1]
via1 $col1_pad $y_a
set col4_pad [gate_pad $col4 $y_b 1]
via1 $col4_pad $y_b

# qb inverter: source left, drain right
set x [expr {[dict get $b_n x1] + $spacing}]
set qb_inverter [column_inverter $x [param out_wn] [param out_wp] right]
set col5 [dict get $qb_inverter gate]
set col5_pad [gate_pad $col5 $y_line -1]
rect metal1 [expr {$nx3 - 0.13}] $line0 [expr {$col5_pad + 0.13}] $line1
set width [on_grid [expr {[dict get $qb_inverter x1] + $margin}]]

# CHAIN TRACKS
set drain_via [dict create]
foreach {name inv y} [list s1 $s1 $y_a f1 $f1 $y_b s2 $s2 $y_a f2 $f2 $y_b] {
    via1 [dict get $inv drain] $y h
}
set segments [list \
    s_in 0 [dict get $s1 pad] $y_a \
    s_mid [dict get $s1 drain] [dict get $s2 pad] $y_a \
    s_out [dict get $s2 drain] $width $y_a \
    f_in 0 [dict get $f1 pad] $y_b \
    f_mid [dict get $f1 drain] [dict get $f2 pad] $y_b \
    f_out [dict get $f2 drain] $width $y_b]
foreach {name x0 x1 y} $segments {
    track $name $x0 $x1 $y
}

# WIRE REPORT
# Every drawn piece of a chain wire: net, layer, length and width in um. The sizing
# tool turns these into capacitance; s_in and f_in join the previous stage's s_out
# and f_out.
set report [open [file join $out vernier_stage.wires] w]
puts $report "# Written by layout/vernier_stage.tcl: net layer length_um width_um"
foreach piece $::wires {
    puts $report [format "%-6s %-7s %8.3f %6.3f" {*}$piece]
}
close $report
inner_label s_mid metal2 [expr {[dict get $s1 drain] + 0.3}] [expr {$y_a - 0.1}] [expr {[dict get $s1 drain] + 0.5}] [expr {$y_a + 0.1}]

# RAILS, WELL AND TAPS
rect metal1 0 0 $width $rule_rail
rect metal1 0 $vdd_rail $width $height
rect nwell 0 [expr {$p_bottom - 0.31}] $width $height
rect ptap 0.15 0.15 [expr {$width - 0.15}] 0.45
rect ptapc 0.3 0.22 [expr {$width - 0.3}] 0.38
rect ntap 0.3 [expr {$height - 0.55}] [expr {$width - 0.3}] [expr {$height - 0.25}]
rect ntapc 0.45 [expr {$height - 0.48}] [expr {$width - 0.45}] [expr {$height - 0.32}]

# PINS
set tx [expr {$rule_track / 2}]
pin s_in metal2 0 [expr {$y_a - $tx}] 0.28 [expr {$y_a + $tx}]
pin f_in metal2 0 [expr {$y_b - $tx}] 0.28 [expr {$y_b + $tx}]
pin s_out metal2 [expr {$width - 0.28}] [expr {$y_a - $tx}] $width [expr {$y_a + $tx}] signal output
pin f_out metal2 [expr {$width - 0.28}] [expr {$y_b - $tx}] $width [expr {$y_b + $tx}] signal output
pin vss metal1 0 0 $width $rule_rail ground inout
pin vdd metal1 0 $vdd_rail $width $height power inout
pin q metal2 [expr {$q_drain - 0.14}] [expr {$height - 0.28}] [expr {$q_drain + 0.14}] $height signal output

select top cell
puts [format "vernier_stage: %.3f x %.3f um" $width $height]
drc catchup
drc check
set errors [drc listall count total]
puts "magic drc: $errors"
cd $out
save vernier_stage
gds write vernier_stage
quit -noprompt
