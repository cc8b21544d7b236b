source [file join $env(VERNIER_ROOT) layout lib.tcl]

# Every diffusion takes a contact row along its width, and a trim device its foot bar
set widths {slow_wn slow_wp fast_wn fast_wp nand_wn nand_wp out_wn out_wp}
for {set bit 0} {$bit < [param trim_bits]} {incr bit} {
    lappend widths trim_w$bit
}
foreach name $widths {
    if {[param $name] < 0.3 - 1e-9} {
        error "layout: $name is [param $name], but the stage draws no device narrower than 0.3 um"
    }
}
set load_fingers [param slow_load_ng]
if {$load_fingers > 0} {
    set load_w [expr {double([param slow_load_w]) / $load_fingers}]
    if {$load_w < 0.3 - 1e-9} {
        error "layout: slow_load_w / slow_load_ng is $load_w, but the stage draws no device narrower than 0.3 um"
    }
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

if {[file exists vernier_stage.mag]} {
    error "layout: [pwd] holds an earlier vernier_stage.mag; start from an empty folder"
}
load vernier_stage -silent
snap internal

# VERTICAL PLAN
dict for {name value} [row_plan] {
    set $name $value
}
set trim_l [param trim_l]
set bits [param trim_bits]
set trim [list]
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend trim [list $bit [param trim_w$bit] [param trim_ng$bit]]
}

# TRIM COLUMNS
# Bit b is one device of trim_ngb fingers, each trim_wb wide. Two devices of equal
# finger count share a column and its gate line where both fit in the height of the
# tallest, the narrower one below, and where the upper one's foot stays under the
# fast track that its drop must not cross.
set foot_limit [expr {$y_b - $rule_track / 2 - 0.21 - 0.1 - 0.15}]   ;# highest foot whose drop via clears the track
set trim [lsort -real -decreasing -index 1 $trim]
set trim [lsort -integer -decreasing -index 2 $trim]
set columns [list]
foreach device $trim {
    lassign $device bit w fingers
    set placed 0
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set column [lindex $columns $i]
        set upper_w [lindex $column 0 1]
        set upper_fingers [lindex $column 0 2]
        if {[llength $column] == 1 && $upper_fingers == $fingers
            && $upper_w + $rule_diffusion + $w <= $trim_height + 1e-9
            && $n_floor + $w + $rule_diffusion <= $foot_limit + 1e-9} {
            lset columns $i [list {*}$column $device]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend columns [list $device]
    }
}

# CHAIN INVERTERS
# One n and one p finger on a shared gate column, with the source strips to both
# rails and the drain strip across the channel on the given side. A chain inverter
# names its output net, so that the drain strip goes into the wire report.
proc column_inverter {x0 wn wp length drain_side {net ""}} {
    set n [fet n $x0 [expr {$::n_top - $wn}] $wn 1 $length]
    set p [fet p $x0 $::p_bottom $wp 1 $length]
    set gate [lindex [dict get $n gates] 0]
    if {$drain_side eq "left"} {
        lassign [dict get $n contacts] drain source
    } else {
        lassign [dict get $n contacts] source drain
    }
    gate_poly $gate $length $::n_top $::p_bottom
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

# Chain inverter: source on the left, gate pad on the chain's track. The pad sits a
# fixed distance left of the drain whatever the length, so that every chain track
# between a drain and the next pad has the same length in both chains.
set pad_to_drain 0.535
proc inverter {x0 wn wp length track_y output} {
    set inverter [column_inverter $x0 $wn $wp $length right $output]
    set pad [gate_pad [dict get $inverter gate] $length \
        [expr {[dict get $inverter drain] - $::pad_to_drain}] $track_y]
    via1 $pad $track_y
    return [dict create pad $pad drain [dict get $inverter drain] x1 [dict get $inverter x1]]
}

# Both pairs keep the slow-to-fast pitch, so that s_in plus s_out equals f_in plus
# f_out and s_mid equals f_mid.
set slow_l [param slow_l]
set fast_l [param fast_l]
set margin $rule_well
set chain_pitch [expr {[fet_width 1 $slow_l] + $rule_diffusion}]
set x $margin
set s1 [inverter $x [param slow_wn] [param slow_wp] $slow_l $y_a s_mid]
set f1 [inverter [expr {$x + $chain_pitch}] [param fast_wn] [param fast_wp] $fast_l $y_b f_mid]
set x [expr {[dict get $f1 x1] + $rule_diffusion}]

# TRIM BANK
# The drains and sources of each device join on a metal1 bar across the foot of its
# diffusion and drop in metal2 to the bottom edge, the lower device of a column at its
# last contact and the upper one at its first. The gates rise to a poly bar above the
# tallest column, strapped in metal1 to the drain of the first fast inverter.
set trim_gates {}
set drops {}
foreach column $columns {
    set y0 $n_floor
    set below ""
    foreach device [lreverse $column] {
        lassign $device bit w fingers
        set finger_row [fet n $x $y0 $w $fingers $trim_l]
        set contacts [dict get $finger_row contacts]
        foreach contact $contacts {
            strip_to $contact [dict get $finger_row cy0] [dict get $finger_row cy1]
        }
        set bar_y [expr {$y0 + 0.15}]
        rect metal1 [expr {[lindex $contacts 0] - 0.13}] [expr {$bar_y - 0.13}] \
            [expr {[lindex $contacts end] + 0.13}] [expr {$bar_y + 0.13}]
        if {$below eq ""} {
            dict set drops $bit [list [lindex $contacts end] $bar_y]
        } else {
            foreach gate [dict get $finger_row gates] {
                gate_poly $gate $trim_l [expr {[dict get $below y1] - $rule_endcap}] [expr {$y0 + $rule_endcap}]
            }
            dict set drops $bit [list [lindex $contacts 0] $bar_y]
        }
        set below $finger_row
        set y0 [expr {[dict get $finger_row y1] + $rule_diffusion}]
    }
    foreach gate [dict get $below gates] {
        gate_poly $gate $trim_l [dict get $below y1] [expr {$trim_top + $rule_endcap}]
    }
    lappend trim_gates {*}[dict get $below gates]
    set x [expr {[dict get $below x1] + $rule_diffusion}]
}
dict for {bit drop} $drops {
    lassign $drop drop_x bar_y
    via1 $drop_x $bar_y h
    set half [expr {$rule_drop / 2}]
    rect metal2 [expr {$drop_x - $half}] 0 [expr {$drop_x + $half}] $bar_y
    pin trimb$bit metal2 [expr {$drop_x - $half}] 0 [expr {$drop_x + $half}] 0.28
}

set trim_gates [lsort -real $trim_gates]
set gate_bar0 [expr {$trim_top + $rule_endcap}]
set gate_bar1 [expr {$gate_bar0 + 0.3}]
set strap_y [expr {($gate_bar0 + $gate_bar1) / 2}]
wire f_mid poly [expr {[lindex $trim_gates 0] - 0.1 - $trim_l / 2}] $gate_bar0 \
    [expr {[lindex $trim_gates end] + 0.1 + $trim_l / 2}] $gate_bar1
set last -1.0
foreach gate $trim_gates {
    if {$gate - $last >= 0.5} {
        rect polycont [expr {$gate - 0.08}] [expr {$strap_y - 0.08}] [expr {$gate + 0.08}] [expr {$strap_y + 0.08}]
        set last $gate
    }
}
wire f_mid metal1 [dict get $f1 drain] [expr {$strap_y - 0.13}] \
    [expr {[lindex $trim_gates end] + 0.13}] [expr {$strap_y + 0.13}]
# The strap meets the drain strip near the drain's via: widen the strip between them
# to the via's pad, so that no notch is left.
rect metal1 [expr {[dict get $f1 drain] - 0.145}] $y_b [expr {[dict get $f1 drain] + 0.145}] $strap_y
set label_x [expr {[lindex $trim_gates 0] - 0.05}]
inner_label f_mid metal1 [expr {$label_x - 0.05}] [expr {$strap_y - 0.05}] [expr {$label_x + 0.05}] [expr {$strap_y + 0.05}]

# SLOW LOAD
# slow_load_ng fingers, each slow_load_w / slow_load_ng wide, stand on n_floor like a
# trim device, with every diffusion strapped to the vss rail. The gates rise to a
# poly bar level with the trim bank's, strapped in metal1 to the gate pad of the
# second slow inverter. The load sits between the pairs, so that it lengthens the
# s_mid and f_mid tracks alike.
if {$load_fingers > 0} {
    set load_l [param slow_load_l]
    set load [fet n $x $n_floor $load_w $load_fingers $load_l]
    foreach contact [dict get $load contacts] {
        strip_to $contact $rule_rail [dict get $load cy1]
    }
    set load_gates [dict get $load gates]
    foreach gate $load_gates {
        gate_poly $gate $load_l [dict get $load y1] $gate_bar0
        rect polycont [expr {$gate - 0.08}] [expr {$strap_y - 0.08}] [expr {$gate + 0.08}] [expr {$strap_y + 0.08}]
    }
    wire s_mid poly [expr {[lindex $load_gates 0] - 0.1 - $load_l / 2}] $gate_bar0 \
        [expr {[lindex $load_gates end] + 0.1 + $load_l / 2}] $gate_bar1
    set x [expr {[dict get $load x1] + $rule_diffusion}]
}

set s2 [inverter $x [param slow_wn] [param slow_wp] $slow_l $y_a s_out]
# Load strap and riser to the pad
if {$load_fingers > 0} {
    set s2_pad [dict get $s2 pad]
    wire s_mid metal1 [expr {[lindex $load_gates 0] - 0.13}] [expr {$strap_y - 0.13}] \
        [expr {$s2_pad + 0.13}] [expr {$strap_y + 0.13}]
    wire s_mid metal1 [expr {$s2_pad - 0.13}] [expr {$strap_y + 0.13}] [expr {$s2_pad + 0.13}] [expr {$y_a - 0.2}]
}
set f2 [inverter [expr {$x + $chain_pitch}] [param fast_wn] [param fast_wp] $fast_l $y_b f_out]
set x [expr {[dict get $f2 x1] + $rule_diffusion}]

# SAMPLER
# Cross-coupled NAND pair between an output inverter on each side:
#   q inverter (drain left) | NAND A: a, yb | NAND B: ya, b | qb inverter (drain right)
# Each NAND has its own pmos with vdd on both ends. ya and yb reach the opposite gates
# through short poly bridges under each other's metal1.
set nand_wn [param nand_wn]
set nand_wp [param nand_wp]
set nand_l [param nand_l]
set out_l [param out_l]

set q_inverter [column_inverter $x [param out_wn] [param out_wp] $out_l left]
set col0 [dict get $q_inverter gate]
set q_drain [dict get $q_inverter drain]
set q_via [expr {$p_bottom + 0.3}]
via1 $q_drain $q_via
rect metal2 [expr {$q_drain - 0.14}] [expr {$q_via - 0.145}] [expr {$q_drain + 0.14}] $height
set col0_pad [side_pad $col0 $out_l $y_line 1]
set x [expr {[dict get $q_inverter x1] + $rule_diffusion}]

# NAND A nmos: vss | a | na | yb | ya
set xa $x
set a_n [fet n $xa [expr {$n_top - $nand_wn}] $nand_wn 2 $nand_l]
lassign [dict get $a_n gates] col1 col2
lassign [dict get $a_n contacts] a_vss a_na nx2
strip_to $a_vss $rule_rail [dict get $a_n cy1]

# NAND B nmos: yb | ya | nb | b | vss, far enough right for the poly bridges
set xb [expr {[dict get $a_n x1] + 0.6}]
set b_n [fet n $xb [expr {$n_top - $nand_wn}] $nand_wn 2 $nand_l]
lassign [dict get $b_n gates] col3 col4
lassign [dict get $b_n contacts] nx3 b_nb b_vss
strip_to $b_vss $rule_rail [dict get $b_n cy1]

# pmos of each NAND: vdd | a | ya | yb | vdd and vdd | ya | yb | b | vdd
set a_p [fet p $xa $p_bottom $nand_wp 2 $nand_l]
set b_p [fet p $xb $p_bottom $nand_wp 2 $nand_l]
foreach gate [list $col1 $col2 $col3 $col4] {
    gate_poly $gate $nand_l $n_top $p_bottom
}
set half [expr {$nand_l / 2}]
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
set col1_pad [side_pad $col1 $nand_l $y_a -1]
via1 $col1_pad $y_a
set col4_pad [side_pad $col4 $nand_l $y_b 1]
via1 $col4_pad $y_b

# qb inverter: source left, drain right
set x [expr {[dict get $b_n x1] + $rule_diffusion}]
set qb_inverter [column_inverter $x [param out_wn] [param out_wp] $out_l right]
set col5 [dict get $qb_inverter gate]
set col5_pad [side_pad $col5 $out_l $y_line -1]
rect metal1 [expr {$nx3 - 0.13}] $line0 [expr {$col5_pad + 0.13}] $line1
set width [on_grid [expr {[dict get $qb_inverter x1] + $margin}]]

# CHAIN TRACKS
foreach {inv y} [list $s1 $y_a $f1 $y_b $s2 $y_a $f2 $y_b] {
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
row_base $width $well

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

# STRIP
# VERNIER_STRIP copies of the stage abutted left to right, checked as one cell.
if {[info exists env(VERNIER_STRIP)]} {
    load vernier_strip -silent
    for {set copy 0} {$copy < $env(VERNIER_STRIP)} {incr copy} {
        set x [um [expr {$copy * $width}]]
        box values $x 0 $x 0
        getcell vernier_stage
    }
    select top cell
    puts [format "vernier_strip: %.3f x %.3f um" [expr {$env(VERNIER_STRIP) * $width}] $height]
    drc catchup
    drc check
    puts "magic drc strip: [drc listall count total]"
    save vernier_strip
    gds write vernier_strip
}
quit -noprompt
