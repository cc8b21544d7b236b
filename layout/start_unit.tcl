source [file join $env(VERNIER_ROOT) layout lib.tcl]

if {[file exists start_unit.mag]} {
    error "layout: [pwd] holds an earlier start_unit.mag; start from an empty folder"
}
load start_unit -silent
snap internal

dict for {name value} [row_plan] {
    set $name $value
}
set logic_l 0.13
set gap $rule_diffusion
set bridge 0.44                 ;# output strip to a pad bridged under it
set tallest [expr {max([param d0_w], [param d0e_w], [param d0s_w])}]
for {set k 1} {$k <= 5} {incr k} {
    set tallest [expr {max($tallest, [param rep_w$k])}]
}
cell_rows $tallest

# The logic gates and flip-flops are drawn in single fingers.
foreach {wn wp} {gate_wn gate_wp latch_wn latch_wp ff_wn ff_wp out_wn out_wp} {
    if {[param $wn] > $n_room + 1e-9 || [param $wp] > $p_room + 1e-9} {
        error "layout: $wn / $wp are [param $wn] / [param $wp] um, but the start unit draws its\
            logic in single fingers of at most [format "%.2f / %.2f" $n_room $p_room] um"
    }
}

# NETS
# Every connection between parts runs on a metal2 level (or metal3 for the long
# control lines), chosen by the router below. A pin is a gate pad, a drain strip, a
# riser from a load's foot bar or a load's gate bar, kept in cell coordinates.
set nets [dict create]
set layers [dict create]
set ports [dict create]

proc connect {net pin} {
    if {!$::drawing} {
        return
    }
    foreach key {gate pad x} {
        if {[dict exists $pin $key]} {
            dict set pin $key [mx [dict get $pin $key]]
        }
    }
    if {[dict exists $pin bar]} {
        dict set pin bar [lmap gate [dict get $pin bar] {mx $gate}]
    }
    dict lappend ::nets $net $pin
}

proc gate_pin {gate pad lo hi args} {
    return [dict create kind gate gate $gate length $::logic_l pad $pad lo $lo hi $hi {*}$args]
}

proc strip_pin {x lo hi} {
    return [dict create kind strip x $x lo $lo hi $hi]
}

# Draws a part with its left edge at target: a dry run finds where its left edge
# falls for x = 0.
proc place {target command args} {
    set drawing $::drawing
    set ::drawing 0
    set trial [$command 0 {*}$args]
    set ::drawing $drawing
    return [$command [expr {$target - [dict get $trial left]}] {*}$args]
}

# LOGIC GATES
# nmos on n_floor and pmos from p_top with one drain strip across the channel. A
# gate next to that strip has its pad bridged in poly under it to the far side.
proc nand2 {x0} {
    set l $::logic_l
    set wp [param gate_wp]
    set n [fet n $x0 $::n_floor [param gate_wn] 2 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $n contacts] c0 c1 c2
    lassign [dict get $n gates] g1 g2
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate [list $g1 $g2] {
        gate_poly $gate $l $n_top $p_bottom
    }
    # nmos: vss | a | mid | b | out, pmos: out | a | vdd | b | out
    strip_to $c0 $::rule_rail [dict get $n cy1]
    strip_to $c1 [dict get $p cy0] $::vdd_rail
    set bar [expr {$p_bottom - 0.24}]
    bar_across [list $c0 $c2] $bar
    strip_to $c0 $bar [dict get $p cy1]
    strip_to $c2 [dict get $n cy0] [dict get $p cy1]
    set lo [expr {$n_top + 0.36}]
    set hi [expr {$p_bottom - 0.75}]
    return [dict create left $x0 right [expr {$c2 + $::bridge + 0.15}] \
        a [gate_pin $g1 $g1 $lo $hi] b [gate_pin $g2 [expr {$c2 + $::bridge}] $lo $hi] \
        out [strip_pin $c2 [expr {[dict get $n cy0] + 0.15}] [expr {[dict get $p cy1] - 0.15}]]]
}

# a at the vdd end of the pmos stack, b at the output
proc nor2 {x0 wn wp} {
    set l $::logic_l
    set n [fet n $x0 $::n_floor $wn 2 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 2 $l]
    lassign [dict get $n contacts] c0 c1 c2
    lassign [dict get $n gates] g1 g2
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate [list $g1 $g2] {
        gate_poly $gate $l $n_top $p_bottom
    }
    # nmos: out | a | vss | b | out, pmos: vdd | a | mid | b | out
    strip_to $c1 $::rule_rail [dict get $n cy1]
    strip_to $c0 [dict get $p cy0] $::vdd_rail
    set bar [expr {$n_top + 0.24}]
    bar_across [list $c0 $c2] $bar
    strip_to $c0 [dict get $n cy0] $bar
    strip_to $c2 [dict get $n cy0] [dict get $p cy1]
    set lo [expr {$n_top + 0.75}]
    set hi [expr {$p_bottom - 0.36}]
    return [dict create left $x0 right [expr {$c2 + $::bridge + 0.15}] \
        a [gate_pin $g1 $g1 $lo $hi] b [gate_pin $g2 [expr {$c2 + $::bridge}] $lo $hi] \
        out [strip_pin $c2 [expr {$bar + 0.15}] [expr {[dict get $p cy1] - 0.15}]]]
}

# a at the vdd end of the pmos stack, c at the output
proc nor3 {x0 wn wp} {
    set l $::logic_l
    set n [fet n $x0 $::n_floor $wn 3 $l]
    set p [fet p $x0 [expr {$::p_top - $wp}] $wp 3 $l]
    lassign [dict get $n contacts] c0 c1 c2 c3
    lassign [dict get $n gates] g1 g2 g3
    set n_top [dict get $n y1]
    set p_bottom [dict get $p y0]
    foreach gate [list $g1 $g2 $g3] {
        gate_poly $gate $l $n_top $p_bottom
    }
    # nmos: vss | a | out | b | vss | c | out, pmos: vdd | a | m1 | b | m2 | c | out
    strip_to $c0 $::rule_rail [dict get $n cy1]
    strip_to $c2 $::rule_rail [dict get $n cy1]
    strip_to $c0 [dict get $p cy0] $::vdd_rail
    set bar [expr {$n_top + 0.24}]
    bar_across [list $c1 $c3] $bar
    strip_to $c1 [dict get $n cy0] $bar
    strip_to $c3 [dict get $n cy0] [dict get $p cy1]
    set lo [expr {$n_top + 0.75}]
    set hi [expr {$p_bottom - 0.36}]
    return [dict create left $x0 right [expr {$c3 + $::bridge + 0.15}] \
        a [gate_pin $g1 $g1 $lo $hi] b [gate_pin $g2 $g2 $lo $hi] \
        c [gate_pin $g3 [expr {$c3 + $::bridge}] $lo $hi] \
        out [strip_pin $c3 [expr {$bar + 0.15}] [expr {[dict get $p cy1] - 0.15}]]]
}

proc inverter {x0 name wn wp} {
    set inverter [row_inverter $name $x0 $wn $wp $::logic_l]
    return [dict create left [dict get $inverter left] right [dict get $inverter x1] \
        in [dict get $inverter input] out [dict get $inverter output]]
}

# Load of fingers of width w on a node, its gate bar reached from a pad at its left.
# With tie vdd or vss its drains and sources go to that rail; with tie riser they stay
# on a riser at its last contact, for a net of the router.
proc node_load {x0 name w fingers length tie} {
    set mode [dict get {vdd vdd vss vss riser bar} $tie]
    set group [load_group $x0 [list [list $name $w $fingers]] $length $mode]
    set first [lindex [dict get $group gates] 0]
    set pad [expr {$first - $length / 2 - 0.215}]
    set part [dict create left [expr {$pad - 0.15}] right [dict get $group x1] \
        gate [dict create kind loadbar group $group pad $pad lo [dict get $group lo] hi [expr {$::vdd_rail - 0.45}]]]
    if {$tie eq "riser"} {
        lassign [dict get $group drops $name] - foot contacts
        dict set part riser [dict create kind riser x [lindex $contacts end] base $foot \
            lo [expr {$::n_floor + 0.3}] hi [expr {$::vdd_rail - 0.45}]]
    }
    return $part
}

source [file join $env(VERNIER_ROOT) layout sample_ff.tcl]

# SHARED INPUT
set margin $rule_well
set nand [nand2 $margin]
connect cal [dict get $nand a]
connect cal_edge [dict get $nand b]
connect g_b [dict get $nand out]
set input [place [expr {[dict get $nand right] + $gap}] inverter in [param in_wn] [param in_wp]]
connect g_b [dict get $input in]
connect rdc_in [dict get $input out]

# The replica has a driver of its own, so that the reference chain's input, whose
# load follows the code, does not move the start branch.
set replica_input [place [expr {[dict get $input right] + $gap}] inverter rep [param in_wn] [param in_wp]]
connect g_b [dict get $replica_input in]
connect rep_in [dict get $replica_input out]

# BRANCHES
# The stop branch stands next to the reference chain's output and the start branch
# behind the replica, so that no start net runs beside a stop net. From the left:
#   D0 front and its loads | D0 back and its loads | input inverter | mask NOR2 |
#   latch NOR3 (qb) | latch NOR3 (q) | driver
# In VC calibration mode the two edges pass their branches a few tens of ps apart,
# and 13.5 fF between the branches of the interleaved drawing moved the RDC's
# codes by up to 22 ps between the modes.
set d0 [list [param d0_w] [param d0_ng] [param d0_l]]
set d0e [list [param d0e_w] [param d0e_ng] [param d0_l]]
set latch [list [param latch_wn] [param latch_wp]]
set gate [list [param gate_wn] [param gate_wp]]
set inverter_x [list inverter x [param d0_wn] [param d0_wp]]
set inverter_e [list inverter e [param d0_wn] [param d0_wp]]
set loads_x [dict create f [list [list node_load MDF {*}$d0 riser]] \
    s [list [list node_load MDT {*}$d0 vdd] [list node_load MDS [param d0s_w] [param d0s_ng] [param d0_l] vss]]]
set loads_e [dict create f [list [list node_load MDFE {*}$d0e riser]] s [list [list node_load MDTE {*}$d0e vdd]]]
set drivers [dict create s [list [param drive_s_wn] [param drive_s_wp]] f [list [param drive_f_wn] [param drive_f_wp]]]

proc branch {x tag} {
    set parts [list [list front $::inverter_x]]
    foreach load [dict get $::loads_x $tag] {
        lappend parts [list [lindex $load 1] $load]
    }
    lappend parts [list back $::inverter_e]
    foreach load [dict get $::loads_e $tag] {
        lappend parts [list [lindex $load 1] $load]
    }
    lappend parts [list in [list inverter b {*}$::gate]] [list mask [list nor2 {*}$::gate]] \
        [list hold [list nor3 {*}$::latch]] [list clear [list nor3 {*}$::latch]] \
        [list drive [list inverter drive {*}[dict get $::drivers $tag]]]
    set drawn [dict create]
    foreach part $parts {
        lassign $part name command
        set item [place $x {*}$command]
        dict set drawn $name $item
        set x [expr {[dict get $item right] + $::gap}]
    }
    dict set drawn right [expr {$x - $::gap}]
    return $drawn
}

# The rdc_cal inverter stands in the stop branch, so that d0b, which the D0 loads
# kick with every stop edge, runs beside no start net.
set calibrate [place [expr {[dict get $replica_input right] + $gap}] inverter d0 {*}$gate]
connect rdc_cal [dict get $calibrate in]
connect d0b [dict get $calibrate out]
set stop_branch [branch [expr {[dict get $calibrate right] + $gap}] f]
connect d0b [dict get $stop_branch MDF riser]
connect d0b [dict get $stop_branch MDFE riser]

# REPLICA
# The reference chain's path at code 0: its cells, every load tied to vdd.
set cells {}
for {set k 1} {$k <= 5} {incr k} {
    set size [expr {$k == 1 ? "fine" : "coarse"}]
    lappend cells [dict create wn [param rdc_${size}_wn] wp [param rdc_${size}_wp] length $logic_l \
        loads [list [list MRL$k [param rep_w$k] [param rep_ng$k]]] \
        load_length [param rdc_${size}_l] load_mode vdd]
}
set chain [place [expr {[dict get $stop_branch right] + 2.0}] delay_chain $cells $y_line]
connect rep_in [dict get $chain input]
connect rep_out [dict get $chain output]

set start_branch [branch [expr {[dict get $chain x1] + $gap}] s]
connect x_s [dict get $start_branch MDS gate]
foreach tag {s f} source {rep_out rdc_out} edge {start stop} edge_b {start_b stop_b} \
    masked {sm pm} output {s_out f_out} {
    set parts [expr {$tag eq "s" ? $start_branch : $stop_branch}]
    set twin [expr {$tag eq "s" ? "MDT" : "MDF"}]
    set late [expr {$tag eq "s" ? "MDTE" : "MDFE"}]
    connect $source [dict get $parts front in]
    connect x_$tag [dict get $parts front out]
    connect x_$tag [dict get $parts $twin gate]
    connect x_$tag [dict get $parts back in]
    connect e_$tag [dict get $parts back out]
    connect e_$tag [dict get $parts $late gate]
    connect $edge [dict get $parts in in]
    connect $edge_b [dict get $parts in out]
    connect cal [dict get $parts mask a]
    connect $edge_b [dict get $parts mask b]
    connect $masked [dict get $parts mask out]
    connect q_$tag [dict get $parts hold a]
    connect e_$tag [dict get $parts hold b]
    connect $masked [dict get $parts hold c]
    connect qb_$tag [dict get $parts hold out]
    connect cal [dict get $parts clear a]
    connect clear [dict get $parts clear b]
    connect qb_$tag [dict get $parts clear c]
    connect q_$tag [dict get $parts clear out]
    connect qb_$tag [dict get $parts drive in]
    connect $output [dict get $parts drive out]
}

# FLIP-FLOPS
# The shield's tie to the vss rail drops on metal2 in the gap before them.
set shield_tie [expr {[dict get $start_branch right] + 1.0}]
set x [expr {$shield_tie + 1.0}]
set flop_s [sample_ff $x ffs]
connect s_out [dict get $flop_s d]
foreach clk [dict get $flop_s clk] {
    connect sample_clk $clk
}
connect cal_start_q [dict get $flop_s q]
set flop_f [sample_ff [expr {[dict get $flop_s right] + 1.0}] fff]
connect f_out [dict get $flop_f d]
foreach clk [dict get $flop_f clk] {
    connect sample_clk $clk
}
connect cal_stop_q [dict get $flop_f q]
set width [on_grid [expr {[dict get $flop_f right] + $margin}]]

# PORTS
# The control lines run on metal3 along the cell and are labelled there, so that the
# converter can drop onto them anywhere.
foreach net {cal clear sample_clk} {
    dict set layers $net metal3
}
# The chain outputs run on metal4 from their drivers to the right edge, over the
# flip-flops: on metal2 f_out's edges moved the start flip-flop's boundary (by 1.2 ps
# between codes 0 and 256 at typical through 1.2 fF to its clkb and 1 fF to
# cal_start_q, and by 0.8 ps more through 1 fF to s_out, in the drawing of commit
# f8438b5 with its twins apart), and
# s_out passes over the stop flip-flop. Each comes down to metal2 at its pins and
# just inside the right edge, where the stage takes it.
foreach net {s_out f_out} {
    dict set layers $net metal4
}
set edge_stack 0.6              ;# from the right edge to a chain output's last via stack
dict set ports rdc_in [list left $rdc_in_y output]
dict set ports rdc_out [list left $rdc_out_y input]
dict set ports s_out [list right $y_a output]
dict set ports f_out [list right $y_b output]
foreach net {start stop cal_edge rdc_cal} {
    dict set ports $net [list bottom "" input]
}
foreach net {cal clear sample_clk} {
    dict set ports $net [list line "" input]
}
foreach net {cal_start_q cal_stop_q} {
    dict set ports $net [list top "" output]
}

# ROUTER
# Levels are 0.51 um apart and take in the stage's two chain tracks. A net takes one
# level for all its pins, and nets on a level keep 0.21 um apart; so do the stubs that
# take a port to the top or bottom edge across the levels in between. Nets with fixed
# levels go first, then the control lines on metal3, then nets with a port on the top
# or bottom edge, nearest that edge, then the longest nets. A net that finds no metal2
# level goes to metal3, with metal2 landings at its pins.
set landing 0.26                ;# half width of a metal2 landing under metal3 (M2.d)
set levels {}
for {set k -4} {$k <= 8} {incr k} {
    lappend levels [on_grid [expr {$y_b + 0.51 * $k}]]
}
set used [dict create]

proc pin_x {pin} {
    if {[dict get $pin kind] in {gate loadbar}} {
        return [dict get $pin pad]
    }
    return [dict get $pin x]
}

proc level_free {layer level x0 x1 net} {
    if {![dict exists $::used $layer,$level]} {
        return 1
    }
    foreach item [dict get $::used $layer,$level] {
        lassign $item a b other
        if {$other ne $net && $x0 < $b + 0.21 - 1e-9 && $x1 > $a - 0.21 + 1e-9} {
            return 0
        }
    }
    return 1
}

# Metal2 (and metal3) landing of a net's pin at x: centred, but a chain output's
# starts at its leftmost pin and runs right, clear of the wire that ends at that
# pin's gate.
proc landing_span {net x} {
    if {$net in {s_out f_out}} {
        set left [tcl::mathfunc::min {*}[lmap pin [dict get $::nets $net] {pin_x $pin}]]
        if {abs($x - $left) < 1e-9} {
            return [list [expr {$x - 0.1}] [expr {$x - 0.1 + 2.0 * $::landing}]]
        }
    }
    return [list [expr {$x - $::landing}] [expr {$x + $::landing}]]
}

# Shapes a net takes on level index i, or "" where a pin cannot reach it
proc net_shapes {net i} {
    set y [lindex $::levels $i]
    set pins [dict get $::nets $net]
    set layer metal2
    if {[dict exists $::layers $net]} {
        set layer [dict get $::layers $net]
    }
    set xs {}
    foreach pin $pins {
        if {$y < [dict get $pin lo] - 1e-9 || $y > [dict get $pin hi] + 1e-9} {
            return ""
        }
        lappend xs [pin_x $pin]
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    if {[dict exists $::ports $net]} {
        lassign [dict get $::ports $net] edge
        switch $edge {
            left {set x0 0.0}
            right {set x1 $::width}
        }
    }
    set shapes [list [list $layer $i $x0 $x1]]
    if {$layer eq "metal4"} {
        set stack [expr {$::width - $::edge_stack}]
        lappend xs $stack
        set shapes [list [list $layer $i $x0 [expr {$stack + 0.1}]] [list metal2 $i $stack $::width]]
    }
    if {$layer ne "metal2"} {
        foreach x $xs {
            lassign [landing_span $net $x] lo hi
            lappend shapes [list metal2 $i $lo $hi]
            if {$layer eq "metal4"} {
                lappend shapes [list metal3 $i $lo $hi]
            }
        }
    }
    return $shapes
}

proc shapes_free {shapes net} {
    foreach shape $shapes {
        lassign $shape layer i x0 x1
        if {![level_free $layer $i $x0 $x1 $net]} {
            return 0
        }
    }
    return 1
}

# COUPLING
# A start net and its stop twin that run side by side on neighbouring levels move
# each other's edges by an amount that changes with the time between them, so with
# the RDC code. Such pairs keep a level between them where they overlap.
# rep_in is left out: it crosses the stop branch, but it switches long before the
# stop edge reaches that branch.
set start_nets {rep_out x_s e_s start_b sm qb_s s_out}
set stop_nets {rdc_out x_f e_f stop_b pm qb_f f_out}

proc apart {a b} {
    return [expr {($a in $::start_nets && $b in $::stop_nets) || ($a in $::stop_nets && $b in $::start_nets)}]
}

proc coupled {shapes net} {
    foreach shape $shapes {
        lassign $shape layer i x0 x1
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {![dict exists $::used $layer,$j]} {
                continue
            }
            foreach item [dict get $::used $layer,$j] {
                lassign $item a b other
                if {$x0 < $b && $x1 > $a && [apart $net $other]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Stub shapes from level i at x to the net's edge
proc stub_shapes {net i x} {
    lassign [dict get $::ports $net] edge
    set shapes {}
    for {set j 0} {$j < [llength $::levels]} {incr j} {
        if {($edge eq "top" && $j > $i) || ($edge eq "bottom" && $j < $i)} {
            lappend shapes [list metal2 $j [expr {$x - 0.1}] [expr {$x + 0.1}]]
        }
    }
    return $shapes
}

# Assigns the first free level of order to a net, moving it to metal3 when metal2 has
# none; returns 0 when neither has one.
proc assign {net order} {
    foreach i $order {
        set shapes [net_shapes $net $i]
        if {$shapes eq "" || ![shapes_free $shapes $net] || [coupled $shapes $net]} {
            continue
        }
        if {[dict exists $::ports $net] && [lindex [dict get $::ports $net] 0] in {top bottom}} {
            set stub ""
            foreach pin [dict get $::nets $net] {
                set x [pin_x $pin]
                if {[shapes_free [stub_shapes $net $i $x] $net]} {
                    set stub $x
                    break
                }
            }
            if {$stub eq ""} {
                continue
            }
            lappend shapes {*}[stub_shapes $net $i $stub]
            dict set ::stubs $net $stub
        }
        foreach shape $shapes {
            lassign $shape layer level x0 x1
            dict lappend ::used $layer,$level [list $x0 $x1 $net]
        }
        dict set ::assigned $net $i
        return 1
    }
    if {![dict exists $::layers $net]} {
        dict set ::layers $net metal3
        if {[assign $net $order]} {
            return 1
        }
        dict unset ::layers $net
    }
    return 0
}

# Number of levels a net's pins allow
proc freedom {net} {
    set count 0
    for {set i 0} {$i < [llength $::levels]} {incr i} {
        if {[net_shapes $net $i] ne ""} {
            incr count
        }
    }
    return $count
}

# SHIELDS
# s_out and f_out run on metal4 over the start branch and the flip-flops. Under them
# metal3 at vss: a plate three levels tall under f_out from the stop driver on, widened
# under both from the start driver on, with a metal4 line at vss between the two. It
# leaves a window at each of their landings, and drops to the vss rail on metal2 at
# shield_tie, where no metal2 net passes.
set shield_half [expr {0.51 - 0.145 - 0.25}]  ;# a via pad on the next level stays clear of wide metal3 (M3.e)
proc chain_output_left {net} {
    return [tcl::mathfunc::min {*}[lmap pin [dict get $::nets $net] {pin_x $pin}]]
}
proc landing_windows {net} {
    set windows {}
    foreach x [concat [lmap pin [dict get $::nets $net] {pin_x $pin}] [expr {$::width - $::edge_stack}]] {
        lassign [landing_span $net $x] lo hi
        lappend windows [list [expr {$lo - 0.25}] [expr {$hi + 0.25}]]
    }
    return $windows
}
# Pieces of x0 .. x1 outside the windows
proc outside {x0 x1 windows} {
    set pieces [list [list $x0 $x1]]
    foreach window $windows {
        lassign $window lo hi
        set next {}
        foreach piece $pieces {
            lassign $piece a b
            if {$hi <= $a || $lo >= $b} {
                lappend next $piece
                continue
            }
            if {$lo - $a > 0.3} {
                lappend next [list $a $lo]
            }
            if {$b - $hi > 0.3} {
                lappend next [list $hi $b]
            }
        }
        set pieces $next
    }
    return $pieces
}
# Shapes {layer level y0 y1 x0 x1}. Metal3 bands cover y_b - 0.51 up to the level
# over y_b under f_out, and on to y_a from the start driver on, each band cut at
# the landings of the chain output on its level.
proc shield_shapes {} {
    set y_b_level [lsearch -real $::levels $::y_b]
    set y_a_level [lsearch -real $::levels $::y_a]
    set end [expr {$::width - $::edge_stack - $::landing - 0.3}]
    set f_from [expr {[chain_output_left f_out] + 0.5}]
    set s_from [expr {[chain_output_left s_out] + 0.5}]
    set f_windows [landing_windows f_out]
    set s_windows [landing_windows s_out]
    set clear 0.395             ;# a landing's via pad and the wide-metal spacing
    set outer [expr {0.51 + $::shield_half}]
    set bands [list \
        [list $f_from $end [expr {$y_b_level - 1}] [expr {$::y_b - $outer}] [expr {$::y_b - $clear}] {}] \
        [list $f_from $end $y_b_level [expr {$::y_b - $clear}] [expr {$::y_b + $clear}] $f_windows] \
        [list $f_from $s_from [expr {$y_b_level + 1}] [expr {$::y_b + $clear}] [expr {$::y_b + $outer}] {}] \
        [list $s_from $end [expr {$y_b_level + 1}] [expr {$::y_b + $clear}] [expr {$::y_a - $clear}] {}] \
        [list $s_from $end $y_a_level [expr {$::y_a - $clear}] [expr {$::y_a + $::shield_half}] $s_windows]]
    set shapes {}
    foreach band $bands {
        lassign $band x0 x1 level y0 y1 windows
        foreach piece [outside $x0 $x1 $windows] {
            lappend shapes [list metal3 $level $y0 $y1 {*}$piece]
        }
    }
    lappend shapes [list metal4 [expr {$y_b_level + 1}] [expr {$::y_line - $::rule_track / 2}] \
        [expr {$::y_line + $::rule_track / 2}] $s_from $end]
    for {set level 0} {$level < $y_b_level} {incr level} {
        set y [lindex $::levels $level]
        lappend shapes [list metal2 $level [expr {$y - 0.255}] [expr {$y + 0.255}] \
            [expr {$::shield_tie - 0.1}] [expr {$::shield_tie + 0.1}]]
    }
    return $shapes
}

set upward {}
for {set i [expr {[llength $levels] - 1}]} {$i >= 0} {incr i -1} {
    lappend upward $i
}
set downward [lreverse $upward]
set fixed_layers $layers
set remaining {}
dict for {net pins} $nets {
    if {![dict exists $ports $net] && $net ni {cal clear sample_clk}} {
        set xs [lmap pin $pins {pin_x $pin}]
        set left [tcl::mathfunc::min {*}$xs]
        lappend remaining [list $net [expr {[tcl::mathfunc::max {*}$xs] - $left}] $left [freedom $net]]
    }
}
# Orders tried in turn: longest first, left end first, fewest levels first
set orders [list [lsort -real -decreasing -index 1 $remaining] [lsort -real -index 2 $remaining] \
    [lsort -integer -index 3 [lsort -real -decreasing -index 1 $remaining]]]
foreach order $orders {
    set used [dict create]
    set assigned [dict create]
    set stubs [dict create]
    set layers $fixed_layers
    set failed ""
    foreach net {rdc_in rdc_out s_out f_out} {
        set y [lindex [dict get $ports $net] 1]
        set index [lsearch -real $levels $y]
        if {$index < 0} {
            error "layout: $net at $y is on no level"
        }
        if {![assign $net [list $index]]} {
            set failed $net
        }
    }
    foreach shape [shield_shapes] {
        lassign $shape layer level - - x0 x1
        dict lappend used $layer,$level [list $x0 $x1 shield]
    }
    foreach net {cal clear sample_clk} {
        if {$failed eq "" && ![assign $net $upward]} {
            set failed $net
        }
    }
    # the twins that must keep apart, before the other nets take their levels
    foreach net {x_s x_f e_s e_f qb_s qb_f} {
        if {$failed eq "" && ![dict exists $assigned $net] && ![assign $net $downward]} {
            set failed $net
        }
    }
    dict for {net port} $ports {
        if {$failed eq "" && ![dict exists $assigned $net]
            && ![assign $net [expr {[lindex $port 0] eq "top" ? $upward : $downward}]]} {
            set failed $net
        }
    }
    foreach item $order {
        if {$failed eq "" && ![dict exists $assigned [lindex $item 0]] && ![assign [lindex $item 0] $downward]} {
            set failed [lindex $item 0]
        }
    }
    if {$failed eq ""} {
        break
    }
}
if {$failed ne ""} {
    error "layout: no metal2 or metal3 level is free for net $failed in any order; the parts leave too few levels between their devices"
}

# WIRING
# The log lists each net's level and length, so that the twins of the two branches can
# be compared.
set tx [expr {$rule_track / 2}]
dict for {net i} $assigned {
    lassign [lindex [net_shapes $net $i] 0] layer - x0 x1
    puts [format "start_unit net %-12s %s %5.2f %7.2f um" $net $layer [lindex $levels $i] [expr {$x1 - $x0}]]
    set y [lindex $levels $i]
    set layer metal2
    if {[dict exists $layers $net]} {
        set layer [dict get $layers $net]
    }
    foreach pin [dict get $nets $net] {
        switch [dict get $pin kind] {
            gate {draw_gate_pin $pin $y 1}
            strip {via1 [dict get $pin x] $y}
            riser {
                strip_to [dict get $pin x] [dict get $pin base] [expr {$y + 0.145}]
                via1 [dict get $pin x] $y
            }
            loadbar {draw_load_bar [dict get $pin group] $y}
        }
        if {$layer in {metal3 metal4}} {
            set x [pin_x $pin]
            lassign [landing_span $net $x] lo hi
            via2 $x $y
            rect metal2 $lo [expr {$y - $tx}] $hi [expr {$y + $tx}]
        }
        if {$layer eq "metal4"} {
            via3 $x $y
            rect metal3 $lo [expr {$y - $tx}] $hi [expr {$y + $tx}]
        }
    }
    if {$layer eq "metal4"} {
        set x [expr {$width - $edge_stack}]
        via2 $x $y
        via3 $x $y
        rect metal3 [expr {$x - $landing}] [expr {$y - $tx}] [expr {$x + $landing}] [expr {$y + $tx}]
        rect metal2 [expr {$x - $landing}] [expr {$y - $tx}] $width [expr {$y + $tx}]
    }
    lassign [lindex [net_shapes $net $i] 0] - - x0 x1
    rect $layer $x0 [expr {$y - $tx}] $x1 [expr {$y + $tx}]
    if {![dict exists $ports $net]} {
        continue
    }
    lassign [dict get $ports $net] edge - direction
    switch $edge {
        left {pin $net metal2 0 [expr {$y - $tx}] 0.28 [expr {$y + $tx}] signal $direction}
        line {pin $net $layer $x0 [expr {$y - $tx}] [expr {$x0 + 0.28}] [expr {$y + $tx}] signal $direction}
        right {pin $net metal2 [expr {$width - 0.28}] [expr {$y - $tx}] $width [expr {$y + $tx}] signal $direction}
        top {
            set x [dict get $stubs $net]
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $height
            pin $net metal2 [expr {$x - 0.1}] [expr {$height - 0.28}] [expr {$x + 0.1}] $height signal $direction
        }
        bottom {
            set x [dict get $stubs $net]
            rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
            pin $net metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.28 signal $direction
        }
    }
}

foreach shape [shield_shapes] {
    lassign $shape layer - y0 y1 x0 x1
    rect $layer $x0 $y0 $x1 $y1
}
set tie_y [lindex $levels [expr {[lsearch -real $levels $y_b] - 1}]]
foreach piece [outside [expr {[chain_output_left s_out] + 0.5}] \
        [expr {$width - $edge_stack - $landing - 0.3}] [concat [landing_windows s_out] [landing_windows f_out]]] {
    lassign $piece x0 x1
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.3} {set x [expr {$x + 4.0}]} {
        via3 $x $y_line
    }
}


row_base $width $well $inner_well
rail_pins $width

# The tie lands on a metal1 stub above the rail, since Magic cuts the rail's label
# short at a contact inside it.
set tie_foot [expr {$rule_rail + 0.3}]
rect metal1 [expr {$shield_tie - 0.105}] [expr {$rule_rail - 0.05}] [expr {$shield_tie + 0.105}] [expr {$tie_foot + 0.145}]
rect metal2 [expr {$shield_tie - 0.1}] $tie_foot [expr {$shield_tie + 0.1}] $tie_y
via1 $shield_tie $tie_foot
via2 $shield_tie $tie_y

check_drc start_unit $width
cd $out
save start_unit
gds write start_unit
quit -noprompt
