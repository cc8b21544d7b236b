# SAMPLE FLIP-FLOP
# Static master-slave flip-flop, from left to right:
#   input inverter | clock inverter | master gates | MF1 | MM1 | slave gates | MS1 |
#   MF2 and MQ
# Each pair of transmission gates shares one diffusion with one clock on each gate
# column, so that the outer nodes cross between nmos and pmos:
#   master: nmos a | clkb | m1 | clk | m3 over pmos m3 | clkb | m1 | clk | a
#   slave:  nmos m2 | clk | s1 | clkb | s3 over pmos s3 | clk | s1 | clkb | m2
# Each outer contact rises alone to a net of its own, which the driver's drain strip
# joins to the other half. The nmos ones stop at or below flop_rise_top and the pmos
# ones at or above flop_fall_bottom, and the gate pads in the same columns keep
# between flop_pad_lo and flop_pad_hi, two levels clear of both. MF1 stands before
# MM1, so that the nets of the nmos contacts do not overlap and share one level.
set flop_rise_top [expr {$y_b - 1.5}]
set flop_fall_bottom [expr {$y_a + 2.0}]
set flop_pad_lo [expr {$y_b - 0.55}]
set flop_pad_hi [expr {$y_a + 1.05}]

proc flop_gates {x0} {
    set l $::logic_l
    set wp [param ff_wp]
    set n [fet n $x0 $::n_floor [param ff_wn] 2 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $n contacts] c0 c1 c2
    lassign [dict get $n gates] g1 g2
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate [list $g1 $g2] {
        gate_poly $gate $l $n_top $p_bottom
    }
    strip_to $c1 [dict get $n cy0] [dict get $p cy1]
    set part [dict create]
    foreach contact [list $c0 $c2] side {left right} {
        strip_to $contact [dict get $n cy0] [dict get $n cy1]
        strip_to $contact [dict get $p cy0] [dict get $p cy1]
        dict set part nmos_$side [dict create kind riser x $contact base [dict get $n cy0] \
            lo [expr {[dict get $n cy0] + 0.15}] hi $::flop_rise_top]
        dict set part pmos_$side [dict create kind riser x $contact base [dict get $p cy1] \
            lo $::flop_fall_bottom hi [expr {[dict get $p cy1] - 0.15}]]
    }
    set offset [expr {$l / 2 + 0.215}]
    set lo [expr {max($n_top + 0.36, $::flop_pad_lo)}]
    set hi [expr {min($p_bottom - 0.36, $::flop_pad_hi)}]
    if {$hi < $lo} {
        error "layout: the flip-flop's clock pads have no room between [format %.2f $lo] and [format %.2f $hi] um"
    }
    return [dict merge $part [dict create left [expr {$g1 - $offset - 0.15}] right [expr {$g2 + $offset + 0.15}] \
        first [gate_pin $g1 [expr {$g1 - $offset}] $lo $hi] \
        second [gate_pin $g2 [expr {$g2 + $offset}] $lo $hi] \
        middle [strip_pin $c1 [expr {[dict get $n cy0] + 0.15}] [expr {[dict get $p cy1] - 0.15}]]]]
}

# MF2 and MQ on one diffusion, sharing their sources and their input s2
proc flop_outputs {x0} {
    set l $::logic_l
    set wp [param out_wp]
    set n [fet n $x0 $::n_floor [param out_wn] 2 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $n contacts] c0 c1 c2
    lassign [dict get $n gates] g1 g2
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate [list $g1 $g2] {
        gate_poly $gate $l $n_top $p_bottom
    }
    strip_to $c1 $::rule_rail [dict get $n cy1]
    strip_to $c1 [dict get $p cy0] $::vdd_rail
    foreach contact [list $c0 $c2] {
        strip_to $contact [dict get $n cy0] [dict get $p cy1]
    }
    set strip_lo [expr {[dict get $n cy0] + 0.15}]
    set strip_hi [expr {[dict get $p cy1] - 0.15}]
    return [dict create left $x0 right [dict get $n x1] \
        s2 [gate_pin $g1 $c1 [expr {$n_top + 0.36}] [expr {$p_bottom - 0.36}] bar [list $g1 $g2]] \
        s3 [strip_pin $c0 $strip_lo $strip_hi] q [strip_pin $c2 $strip_lo $strip_hi]]
}

# Internal nets take the prefix; returns the d, clk and q pins.
proc sample_ff {x0 prefix} {
    set ff [list [param ff_wn] [param ff_wp]]
    set input [place $x0 inverter input {*}$ff]
    set clock [place [expr {[dict get $input right] + $::gap}] inverter clock {*}$ff]
    set master [place [expr {[dict get $clock right] + $::gap}] flop_gates]
    set master_feedback [place [expr {[dict get $master right] + $::gap}] inverter mf1 [param out_wn] [param out_wp]]
    set master_inverter [place [expr {[dict get $master_feedback right] + $::gap}] inverter mm1 {*}$ff]
    set slave [place [expr {[dict get $master_inverter right] + $::gap}] flop_gates]
    set slave_inverter [place [expr {[dict get $slave right] + $::gap}] inverter ms1 {*}$ff]
    set outputs [place [expr {[dict get $slave_inverter right] + $::gap}] flop_outputs]

    foreach {net pin} [list \
        a_nmos [dict get $input out] a_nmos [dict get $master nmos_left] \
        a_pmos [dict get $input out] a_pmos [dict get $master pmos_right] \
        clkb [dict get $clock out] clkb [dict get $master first] clkb [dict get $slave second] \
        m1 [dict get $master middle] m1 [dict get $master_inverter in] \
        m3_nmos [dict get $master nmos_right] m3_nmos [dict get $master_feedback out] \
        m3_pmos [dict get $master pmos_left] m3_pmos [dict get $master_feedback out] \
        m2 [dict get $master_inverter out] m2 [dict get $master_feedback in] \
        m2_nmos [dict get $master_inverter out] m2_nmos [dict get $slave nmos_left] \
        m2_pmos [dict get $master_inverter out] m2_pmos [dict get $slave pmos_right] \
        s1 [dict get $slave middle] s1 [dict get $slave_inverter in] \
        s2 [dict get $slave_inverter out] s2 [dict get $outputs s2] \
        s3_nmos [dict get $slave nmos_right] s3_nmos [dict get $outputs s3] \
        s3_pmos [dict get $slave pmos_left] s3_pmos [dict get $outputs s3]] {
        connect ${prefix}_$net $pin
    }
    return [dict create left $x0 right [dict get $outputs right] d [dict get $input in] \
        clk [list [dict get $clock in] [dict get $master second] [dict get $slave first]] \
        q [dict get $outputs q]]
}
