source [file join $env(VERNIER_ROOT) layout lib.tcl]

if {[file exists rdc.mag]} {
    error "layout: [pwd] holds an earlier rdc.mag; start from an empty folder"
}
load rdc -silent
snap internal

dict for {name value} [row_plan] {
    set $name $value
}
set logic_l 0.13

# LOADS
# Bits 0 to 5 load c1, bits 6 and 7 c2, bit 8 c3, and bit 9 is split evenly between
# c4 (ML9A) and c5 (ML9B).
if {[param rdc_bits] != 10} {
    error "layout: rdc_bits is [param rdc_bits], but the chain is drawn for 10 bits"
}
set loads [dict create 1 {} 2 {} 3 {} 4 {} 5 {}]
foreach {bit node} {0 1 1 1 2 1 3 1 4 1 5 1 6 2 7 2 8 3} {
    dict lappend loads $node [list ML$bit [param rdc_w$bit] [param rdc_ng$bit]]
}
set ng9 [param rdc_ng9]
if {$ng9 < 2 || $ng9 % 2 != 0} {
    error "layout: rdc_ng9 is $ng9, but bit 9 is two devices of rdc_ng9 / 2 fingers"
}
dict lappend loads 4 [list ML9A [param rdc_w9] [expr {$ng9 / 2}]]
dict lappend loads 5 [list ML9B [param rdc_w9] [expr {$ng9 / 2}]]
set tallest 0.0
dict for {node node_loads} $loads {
    foreach device $node_loads {
        lassign $device name w fingers
        if {$fingers < 1 || $fingers != int($fingers)} {
            error "layout: load $name has $fingers fingers"
        }
        set tallest [expr {max($tallest, $w)}]
    }
}
cell_rows $tallest

# CHAIN
# A drop's via must clear the input track above it.
set foot_limit [expr {$rdc_in_y - $rule_track / 2 - 0.21 - 0.1}]
set cells {}
for {set k 1} {$k <= 5} {incr k} {
    set size [expr {$k == 1 ? "fine" : "coarse"}]
    lappend cells [dict create wn [param rdc_${size}_wn] wp [param rdc_${size}_wp] length $logic_l \
        loads [dict get $loads $k] load_length [param rdc_${size}_l] load_mode bar foot_limit $foot_limit]
}

# A load taller than the row's n room keeps clear of the well tabs at both edges.
set margin $rule_well
set tall_clearance [expr {$rule_tab + $rule_buried}]
set x $margin
if {$inner_well > $well} {
    set first_fingers [expr {max([finger_count [param rdc_fine_wn] $n_room], [finger_count [param rdc_fine_wp] $p_room])}]
    set x [expr {max($x, $tall_clearance - [fet_width $first_fingers $logic_l] - $rule_diffusion)}]
}
set chain [delay_chain $x $cells $y_line]
set width [on_grid [expr {[dict get $chain x1] + $margin}]]
foreach span [dict get $chain tall] {
    lassign $span x0 x1
    if {$x0 < $tall_clearance - 1e-9} {
        error "layout: a load taller than the row starts [format %.3f $x0] um from the left edge"
    }
    set width [expr {max($width, [on_grid [expr {$x1 + $tall_clearance}]])}]
}

# INPUT AND OUTPUT
# Both leave on the right edge, where the start unit abuts; the input runs back to
# the first inverter.
set input [dict get $chain input]
draw_gate_pin $input $rdc_in_y 1
rect metal2 [expr {[dict get $input pad] - 0.1}] [expr {$rdc_in_y - $rule_track / 2}] $width [expr {$rdc_in_y + $rule_track / 2}]
set drain [dict get $chain output x]
via1 $drain $rdc_out_y
rect metal2 [expr {$drain - 0.1}] [expr {$rdc_out_y - $rule_track / 2}] $width [expr {$rdc_out_y + $rule_track / 2}]

# LOAD LINES
# Each device's bar drops in metal2 to its pin on the bottom edge. The two halves of
# bit 9 join along the edge.
set half [expr {$rule_drop / 2}]
dict for {name drop} [dict get $chain drops] {
    lassign $drop drop_x bar_y
    via1 $drop_x $bar_y h
    rect metal2 [expr {$drop_x - $half}] 0 [expr {$drop_x + $half}] $bar_y
    if {$name ne "ML9B"} {
        set bit [string trimright [string range $name 2 end] A]
        pin rdcb$bit metal2 [expr {$drop_x - $half}] 0 [expr {$drop_x + $half}] 0.28
    }
}
set link_a [lindex [dict get $chain drops ML9A] 0]
set link_b [lindex [dict get $chain drops ML9B] 0]
rect metal2 [expr {$link_a - $half}] 0 [expr {$link_b + $half}] 0.28

row_base $width $well $inner_well

# PINS
set tx [expr {$rule_track / 2}]
pin in metal2 [expr {$width - 0.28}] [expr {$rdc_in_y - $tx}] $width [expr {$rdc_in_y + $tx}]
pin out metal2 [expr {$width - 0.28}] [expr {$rdc_out_y - $tx}] $width [expr {$rdc_out_y + $tx}] signal output
rail_pins $width

check_drc rdc $width
cd $out
save rdc
gds write rdc
quit -noprompt
