# SAMPLE FLIP-FLOP
# Sense-amplifier flip-flop, from left to right:
#   input inverter | second inverter | input pair | cross pair | clock | NAND2 (q) |
#   NAND2 (qb)
# Every nmos of the sense amplifier is sa_wn wide, so that the input pair and the cross
# pair each share one diffusion:
#   input pair: nmos xs | dbb | tail | db | xr under pmos xs | clk | vdd | clk | xr
#   cross pair: nmos sb | rb | xs | clk | xr | sb | rb under pmos sb | rb | vdd and
#               vdd | sb | rb
#   clock:      nmos vss | clk | tail under pmos sb | clk | vdd | clk | rb
# xs, xr, sb and rb stand in both rows of one column, so one strip spans the channel.
# The clock pads sit on the level sample_clk takes, flop_clock_y; the input pair's pads
# keep two levels below it, so that their poly columns clear the clock columns above.
set flop_clock_y [on_grid [expr {$y_b + 3 * 0.51}]]
set flop_low_lo [expr {$y_b - 0.06}]
set flop_low_hi [expr {$y_b + 0.58}]

foreach {name room} {sa_wn n_room sa_xp_w p_room sa_pre_w p_room sa_inv_wn n_room sa_inv_wp p_room} {
    if {[param $name] > [set $room] + 1e-9} {
        error "layout: $name is [param $name] um, but the flip-flop draws it in one finger of at most\
            [format %.2f [set $room]] um"
    }
}

proc flop_clock_pin {gate pad args} {
    set y $::flop_clock_y
    return [gate_pin $gate $pad [expr {$y - 0.01}] [expr {$y + 0.01}] {*}$args]
}

# Metal1 strip over a contact column across the channel, from the nmos to the pmos
proc flop_span {x n p} {
    strip_to $x [dict get $n cy0] [dict get $p cy1]
    return [strip_pin $x [expr {[dict get $n cy0] + 0.15}] [expr {[dict get $p cy1] - 0.15}]]
}

proc flop_low {x n} {
    strip_to $x [dict get $n cy0] [dict get $n cy1]
    return [strip_pin $x [expr {[dict get $n cy0] + 0.15}] [expr {[dict get $n cy1] - 0.15}]]
}

proc flop_vdd {x p} {
    strip_to $x [dict get $p cy0] $::vdd_rail
}

# Poly columns of two pmos gates, down to the clock bar
proc flop_clock_columns {gates p} {
    foreach gate $gates {
        gate_poly $gate $::logic_l [expr {$::flop_clock_y - 0.15}] [dict get $p y0]
    }
}

# Input pair over the inner nodes' precharge. The pair's pads stand outside the
# diffusion, their poly passing under the xs and xr strips.
proc flop_inputs {x0} {
    set l $::logic_l
    set wp [param sa_pre_w]
    set n [fet n $x0 $::n_floor [param sa_wn] 2 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $n contacts] c0 c1 c2
    lassign [dict get $n gates] g1 g2
    set n_top [dict get $n y1]
    flop_vdd $c1 $p
    flop_clock_columns [list $g1 $g2] $p
    set left [expr {$c0 - 0.51}]
    set right [expr {$c2 + 0.51}]
    set column [list $n_top $n_top]
    return [dict create left [expr {$left - 0.15}] right [expr {$right + 0.15}] \
        xs [flop_span $c0 $n $p] tail [flop_low $c1 $n] xr [flop_span $c2 $n $p] \
        dbb [gate_pin $g1 $left $::flop_low_lo $::flop_low_hi column $column] \
        db [gate_pin $g2 $right $::flop_low_lo $::flop_low_hi column $column] \
        clk [flop_clock_pin $g1 $c1 bar [list $g1 $g2]]]
}

# Cross-coupled pair and the short between the inner nodes. Each cross gate's column
# spans both rows, with its pad outside the diffusion; the short's pad stands over
# its own gate at the clock level, between the two pmos.
proc flop_cross {x0} {
    set l $::logic_l
    set wp [param sa_xp_w]
    set n [fet n $x0 $::n_floor [param sa_wn] 3 $l]
    lassign [dict get $n contacts] c0 c1 c2 c3
    lassign [dict get $n gates] g1 g2 g3
    set y0 [expr {$::p_top - $wp}]
    set ps [fet p $x0 $y0 $wp 1 $l]
    set pr [fet p [expr {$x0 + 2 * ($c1 - $c0)}] $y0 $wp 1 $l]
    set n_top [dict get $n y1]
    set p_bottom [dict get $ps y0]
    foreach gate [list $g1 $g3] {
        gate_poly $gate $l $n_top $p_bottom
    }
    flop_vdd $c1 $ps
    flop_vdd $c2 $pr
    set lo [expr {$n_top + 0.36}]
    set hi [expr {$p_bottom - 0.36}]
    set left [expr {$c0 - 0.51}]
    set right [expr {$c3 + 0.51}]
    return [dict create left [expr {$left - 0.15}] right [expr {$right + 0.15}] \
        sb [flop_span $c0 $n $ps] xs [flop_low $c1 $n] xr [flop_low $c2 $n] rb [flop_span $c3 $n $pr] \
        rb_gate [gate_pin $g1 $left $lo $hi] sb_gate [gate_pin $g3 $right $lo $hi] \
        clk [flop_clock_pin $g2 $g2 column [list $n_top $n_top]]]
}

# Clocked tail under the precharge of both outputs; the tail's gate column rises to
# the precharge's clock bar.
proc flop_clock {x0} {
    set l $::logic_l
    set wp [param sa_pre_w]
    set n [fet n $x0 $::n_floor [param sa_wn] 1 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $p contacts] c0 c1 c2
    lassign [dict get $p gates] g1 g2
    set n_top [dict get $n y1]
    strip_to $c0 $::rule_rail [dict get $n cy1]
    flop_vdd $c1 $p
    flop_clock_columns [list $g1 $g2] $p
    gate_poly $g1 $l $n_top [expr {$::flop_clock_y + 0.15}]
    foreach x [list $c0 $c2] {
        strip_to $x [dict get $p cy0] [dict get $p cy1]
    }
    set top [expr {[dict get $p cy1] - 0.15}]
    set riser_lo [expr {$n_top + 0.36}]
    return [dict create left [dict get $n x0] right [dict get $p x1] tail [flop_low $c1 $n] \
        sb [dict create kind riser x $c0 base [dict get $p cy1] lo $riser_lo hi $top] \
        rb [dict create kind riser x $c2 base [dict get $p cy1] lo $riser_lo hi $top] \
        clk [flop_clock_pin $g1 $c1 bar [list $g1 $g2]]]
}

# Internal nets take the prefix; returns the d, clk and q pins.
proc sample_ff {x0 prefix} {
    set input [place $x0 inverter input [param ff_wn] [param ff_wp]]
    set second [place [expr {[dict get $input right] + $::gap}] inverter second [param sa_inv_wn] [param sa_inv_wp]]
    set pair [place [expr {[dict get $second right] + $::gap}] flop_inputs]
    set cross [place [expr {[dict get $pair right] + $::gap}] flop_cross]
    set clock [place [expr {[dict get $cross right] + $::gap}] flop_clock]
    set set_gate [place [expr {[dict get $clock right] + $::gap}] nand2]
    set reset_gate [place [expr {[dict get $set_gate right] + $::gap}] nand2]

    foreach {net pin} [list \
        db [dict get $input out] db [dict get $second in] db [dict get $pair db] \
        dbb [dict get $second out] dbb [dict get $pair dbb] \
        tail [dict get $pair tail] tail [dict get $clock tail] \
        xs [dict get $pair xs] xs [dict get $cross xs] \
        xr [dict get $pair xr] xr [dict get $cross xr] \
        sb [dict get $cross sb] sb [dict get $cross sb_gate] sb [dict get $clock sb] sb [dict get $set_gate a] \
        rb [dict get $cross rb] rb [dict get $cross rb_gate] rb [dict get $clock rb] rb [dict get $reset_gate a] \
        q [dict get $set_gate out] q [dict get $reset_gate b] \
        qb [dict get $reset_gate out] qb [dict get $set_gate b]] {
        connect ${prefix}_$net $pin
    }
    return [dict create left $x0 right [dict get $reset_gate right] d [dict get $input in] \
        clk [list [dict get $pair clk] [dict get $cross clk] [dict get $clock clk]] \
        q [dict get $set_gate out]]
}
