# Sizes the reference delay chain and the start unit in front of the strip, from the
# fitted corner models and the sized stage. The equations are set out in doc/tdc.rst.

namespace eval ::vernier::size {
    # REFERENCE DELAY CHAIN BOUNDS (ps unless named)
    variable rdc_bits 10
    variable rdc_step_max 1.0        ;# largest gap between the delays of two codes
    variable rdc_unit_target 0.85    ;# fine unit at the corner of the largest unit
    variable rdc_window 165.0        ;# 15 calibrated LSBs of 11 ps
    variable rdc_range_margin 0.1    ;# full code over T0 + 15 LSBs
    variable rdc_model_margin 0.05   ;# on the range when the coarse weights are picked
    # Least overlap of each coarse bit with the bits under it, as a fraction of the
    # bit. Bit 9 of the drawing of commit f8438b5 read 9% longer than predicted at
    # slow (249.1 against 227.7 ps from the reference bench's arrivals), which left
    # 1 ps of a predicted 25 ps overlap, so the overlap covers that error and 3% more.
    variable rdc_carry_margin 0.12
    variable front_energy_max 0.7    ;# pJ, RDC and start unit, one normal-mode conversion
    variable d0_margin 0.1           ;# D0 over the offset it must beat

    # Coarse bit b is this fraction of 2^b fine units, tried from the least up. Below
    # one, each coarse bit is smaller than the bits under it add up to, so the
    # delays of all codes leave no gap wider than the fine unit.
    variable rdc_fractions {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95}

    # Bits on each loaded node of the chain; bit 9 is split over nodes 4 and 5
    variable rdc_nodes {1 {0 1 2 3 4 5} 2 {6 7} 3 {8} 4 {9} 5 {9}}
    variable rdc_fine_bits 6

    # SIZES (um)
    variable rdc_fine {1.5 3.0}      ;# inverters of cell 1, as the fast chain's
    variable rdc_coarse {1.0 2.0}    ;# inverters of cells 2 to 5
    variable rdc_coarse_l 0.35
    variable front_fixed {
        in_wn 1.0 in_wp 2.0 gate_wn 0.5 gate_wp 1.0 latch_wn 0.5 latch_wp 1.5
        d0_wn 1.0 d0_wp 2.0 d0_l 0.35 ff_wn 1.0 ff_wp 2.0
        sa_inv_wn 0.5 sa_inv_wp 1.0 sa_wn 1.9 sa_xp_w 2.4 sa_pre_w 0.3
    }
    # The flip-flop's sense amplifier regenerates at about 37 ps at typical and 64 ps
    # at slow, extracted, against 26 and 47 ps for a bare pair of 1.0/1.0 um inverters
    # with no load on their schematic, so wider devices buy little. Every nmos of it
    # is sa_wn, so that they share diffusion.
    # Each driver is sized for a fanout of two onto its chain's first inverter and
    # its flip-flop
    variable drive_fanout 2.0
}

# WIRING
# Capacitance (fF) of named nets in an extracted netlist. Every capacitor on a
# piece of a net (NET or NET__*) counts; one between two listed nets counts half
# on each. Each listed net must carry some, and a capacitor line that does not
# read fails.
proc ::vernier::size::net_caps {netlist nets} {
    set lines [split [::vernier::params::text $netlist "size: cannot read the extracted netlist $netlist (run signoff extract)"] \n]
    set caps [dict create]
    foreach net $nets {
        dict set caps $net 0.0
    }
    set found [dict create]
    foreach line $lines {
        if {![string match {[Cc]*} $line]} continue
        if {[llength $line] < 4} {
            error "size: $netlist: cannot read '$line'"
        }
        lassign $line name first second value
        if {![string is double -strict $value]} {
            error "size: $netlist: capacitor $name has value '$value'"
        }
        set on {}
        foreach node [list $first $second] {
            regsub {__.*$} $node {} net
            if {[dict exists $caps $net]} {
                lappend on $net
            }
        }
        set share [expr {[llength $on] == 2 && [lindex $on 0] ne [lindex $on 1] ? 0.5 : 1.0}]
        foreach net $on {
            dict set caps $net [expr {[dict get $caps $net] + $share * $value * 1e15}]
            dict set found $net 1
        }
    }
    foreach net $nets {
        if {![dict exists $found $net]} {
            error "size: $netlist has no capacitance on $net"
        }
    }
    return $caps
}

# The wiring of the RDC and the start unit as one dict, the nets between the two
# cells added up under the start unit's names.
proc ::vernier::size::front_caps {rdcNetlist unitNetlist} {
    set rdc [net_caps $rdcNetlist {in c1 c2 c3 c4 c5 d1 d2 d3 d4 out}]
    set unit [net_caps $unitNetlist {rdc_in rep_in rc1 rc2 rc3 rc4 rc5 rd1 rd2 rd3 rd4 rep_out rdc_out
        x_s x_f e_s e_f qb_s qb_f q_s q_f start_b stop_b sm pm s_out f_out
        xfs_db xfs_dbb xfs_xs xfs_sb xff_db xff_dbb}]
    set caps $unit
    dict for {net value} $rdc {
        switch -- $net {
            in {dict set caps rdc_in [expr {[dict get $caps rdc_in] + $value}]}
            out {dict set caps rdc_out [expr {[dict get $caps rdc_out] + $value}]}
            default {dict set caps $net $value}
        }
    }
    return $caps
}

# PATHS
# Loads of RDC node k at a code, each finger a device of its own as extracted.
proc ::vernier::size::RdcLoads {params node code} {
    variable rdc_nodes
    set get ::vernier::params::get
    set loads {}
    foreach bit [dict get $rdc_nodes $node] {
        set width [expr {[{*}$get $params rdc_w$bit] * [{*}$get $params rdc_ng$bit]}]
        if {$bit == 9} {
            set width [expr {$width / 2.0}]
        }
        set length [{*}$get $params [expr {$node == 1 ? "rdc_fine_l" : "rdc_coarse_l"}]]
        set kind [expr {($code >> $bit) & 1 ? "gate_low" : "gate_high"}]
        lappend loads [list $kind $width 1 $length]
    }
    return $loads
}

proc ::vernier::size::Wire {wires net} {
    if {[dict exists $wires $net]} {
        return [list linear [dict get $wires $net]]
    }
    return [list linear 0.0]
}

proc ::vernier::size::param_width {params prefix} {
    return [expr {[::vernier::params::get $params ${prefix}_w] * [::vernier::params::get $params ${prefix}_ng]}]
}

# The stages {wn wp loads length} of one branch from its input driver to the chain
# input: branch stop (the RDC at a code, D0 in where rdcCal is 1) or start (the
# replica and the idle twin of D0). A NOR3 is taken as an inverter with a third of
# its pmos width, one nmos pulling down.
proc ::vernier::size::Branch {params wires branch code rdcCal} {
    set get ::vernier::params::get
    foreach name {in_wn in_wp rdc_fine_wn rdc_fine_wp rdc_coarse_wn rdc_coarse_wp
                  rdc_fine_l rdc_coarse_l d0_wn d0_wp d0_w d0_ng d0_l latch_wn latch_wp
                  ff_wn ff_wp slow_wn slow_wp fast_wn fast_wp drive_s_wn drive_s_wp
                  drive_f_wn drive_f_wp} {
        set $name [{*}$get $params $name]
    }
    set fine [list inverter $rdc_fine_wn $rdc_fine_wp]
    set coarse [list inverter $rdc_coarse_wn $rdc_coarse_wp]
    set input [expr {$branch eq "stop" ? "rdc_in" : "rep_in"}]
    set stages [list [list $in_wn $in_wp [list $fine [Wire $wires $input]] 0.13]]

    for {set node 1} {$node <= 5} {incr node} {
        set size [expr {$node == 1 ? [list $rdc_fine_wn $rdc_fine_wp] : [list $rdc_coarse_wn $rdc_coarse_wp]}]
        set next [expr {$node < 5 ? $coarse : [list inverter $d0_wn $d0_wp]}]
        if {$branch eq "stop"} {
            set loads [RdcLoads $params $node $code]
            set inner c$node
            set outer [expr {$node < 5 ? "d$node" : "rdc_out"}]
        } else {
            set length [expr {$node == 1 ? $rdc_fine_l : $rdc_coarse_l}]
            set loads [list [list gate_high [expr {[{*}$get $params rep_w$node] * [{*}$get $params rep_ng$node]}] 1 $length]]
            set inner rc$node
            set outer [expr {$node < 5 ? "rd$node" : "rep_out"}]
        }
        lappend stages [list {*}$size [concat $loads [list [linsert $size 0 inverter] [Wire $wires $inner]]] 0.13]
        lappend stages [list {*}$size [list $next [Wire $wires $outer]] 0.13]
    }

    # D0 is a load on x, which falls with a rising edge, and one on e, which falls
    # with a falling edge, both switched in by rdc_cal; rdcCal names the ones in (1
    # for both). The start branch holds their idle twins and a bias load that is
    # always in.
    set x [list [param_width $params d0] 1 $d0_l]
    set e [list [param_width $params d0e] 1 $d0_l]
    if {$branch eq "stop"} {
        set tag f
        set loadsX [list [list [expr {$rdcCal in {1 x} ? "gate_low" : "gate_high"}] {*}$x]]
        set loadsE [list [list [expr {$rdcCal in {1 e} ? "gate_low" : "gate_high"}] {*}$e]]
    } else {
        set tag s
        set loadsX [list [list gate_high {*}$x] [list gate_low [param_width $params d0s] 1 $d0_l]]
        set loadsE [list [list gate_high {*}$e]]
    }
    set latch [list inverter $latch_wn $latch_wp]
    lappend stages [list $d0_wn $d0_wp [concat $loadsX [list [list inverter $d0_wn $d0_wp] [Wire $wires x_$tag]]] 0.13]
    lappend stages [list $d0_wn $d0_wp [concat $loadsE [list $latch [Wire $wires e_$tag]]] 0.13]
    set drive [expr {$branch eq "stop" ? [list $drive_f_wn $drive_f_wp] : [list $drive_s_wn $drive_s_wp]}]
    lappend stages [list $latch_wn [expr {$latch_wp / 3.0}] [list [linsert $drive 0 inverter] $latch \
        [list diffusion_n [expr {2.0 * $latch_wn}]] [Wire $wires qb_$tag]] 0.13]
    set chain [expr {$branch eq "stop" ? [list inverter $fast_wn $fast_wp] : [list inverter $slow_wn $slow_wp]}]
    lappend stages [list {*}$drive [list $chain [list inverter $ff_wn $ff_wp] \
        [Wire $wires [expr {$branch eq "stop" ? "f_out" : "s_out"}]]] 0.13]
    return $stages
}

# Delays (ps) along a branch for a launch edge of cal_edge: {total {stage delays}
# {stage widths}}. The RDC's own delay is stages 1 to 10.
proc ::vernier::size::BranchDelay {model params wires branch code rdcCal edge} {
    set stages [Branch $params $wires $branch $code $rdcCal]
    # cal_edge rising makes g_b fall
    set input [expr {$edge eq "rise" ? "fall" : "rise"}]
    set results [::vernier::model::path $model $input [::vernier::model::launch_slew] $stages]
    set delays [lmap result $results {lindex $result 0}]
    return [list [::tcl::mathop::+ {*}$delays] $delays [lmap stage $stages {lindex $stage 0}]]
}

# The RDC's delay at a code: its ten inverters and the stop branch's D0 front
# inverter, whose delay follows the slope of rdc_out, which a load on cell 5 slows.
proc ::vernier::size::RdcDelay {model params wires code} {
    lassign [BranchDelay $model $params $wires stop $code 0 rise] - delays
    return [::tcl::mathop::+ {*}[lrange $delays 1 11]]
}

# Least overlap of a coarse bit with the bits under it, as a fraction of the bit:
# (sum of the bits under it - the bit) / the bit, over bits first to the last.
proc ::vernier::size::carry_overlap {bits first} {
    set least ""
    for {set bit $first} {$bit < [llength $bits]} {incr bit} {
        set under [::tcl::mathop::+ 0.0 {*}[lrange $bits 0 [expr {$bit - 1}]]]
        set delay [lindex $bits $bit]
        if {$delay <= 0.0} {
            error "size: RDC bit $bit has no delay ($delay ps)"
        }
        set overlap [expr {($under - $delay) / $delay}]
        if {$least eq "" || $overlap < $least} {
            set least $overlap
        }
    }
    return $least
}

# Largest gap between neighbours among the delays of every code, built as the
# sum of the single-bit delays of its bits.
proc ::vernier::size::largest_gap {bits} {
    set sums {0.0}
    foreach delay $bits {
        set sums [concat $sums [lmap sum $sums {expr {$sum + $delay}}]]
    }
    set sums [lsort -real $sums]
    set gap 0.0
    foreach low [lrange $sums 0 end-1] high [lrange $sums 1 end] {
        set gap [expr {max($gap, $high - $low)}]
    }
    return $gap
}

# Sigma (ps) of the offset between the two branches at code 0. Each inverter's
# delay is taken to vary as the fast chain's in the stage's mismatch sample, per
# inverter and scaled by 1/sqrt(W L) of its nmos; the branches are independent.
# Each flip-flop decides where db and dbb cross, so it adds its input inverter, half
# its second inverter and its input pair, taken as an inverter of the pair's width
# whose delay is the second inverter's, since the slope of dbb turns the pair's
# offset into time.
proc ::vernier::size::front_sigma {model params stop start} {
    set get ::vernier::params::get
    set relative [expr {sqrt(2.0) * [dict get $model stage_tf_sigma_ps] / [dict get $model stage_tf_mean_ps]
        * sqrt([dict get $model stage_fast_wn] * [dict get $model stage_fast_l])}]
    set total 0.0
    foreach branch [list $stop $start] {
        lassign $branch - delays widths
        foreach delay [lrange $delays 1 end] width [lrange $widths 1 end] {
            set total [expr {$total + ($relative * $delay / sqrt($width * 0.13)) ** 2}]
        }
    }
    lassign [FlopInputs $model $params [::vernier::model::launch_slew] fall {}] first second
    set flop [expr {($relative * $first / sqrt([{*}$get $params ff_wn] * 0.13)) ** 2
        + ($relative * $second / 2.0 / sqrt([{*}$get $params sa_inv_wn] * 0.13)) ** 2
        + ($relative * $second / sqrt([{*}$get $params sa_wn] * 0.13)) ** 2}]
    set total [expr {$total + 2.0 * $flop}]
    return [expr {sqrt($total)}]
}

# Capture time (ps) of the start flip-flop for an edge of its input: from the chain
# input's crossing to the sample edge that finds the flip-flop at its boundary. The
# sense amplifier decides where db and dbb cross, half the second inverter's delay
# after db, and that moment comes after the sample edge by its aperture: the tail
# and an input nmos in series pull an inner node down, then three nmos in series
# pull the outputs halfway down. The chain input's slew is that of its driver
# behind the chain's first inverter and the flip-flop. On the extracted drawing of
# commit ba4fb33 at typical this gives -4.1 ps on the rising edge against a
# bisected -1.9 ps: db and dbb cross 58.0 ps after s_out (48.1 predicted) and the
# latch decides 59.9 ps after the sample edge (52.2 predicted).
proc ::vernier::size::flop_capture {model params edge {wires {}}} {
    set get ::vernier::params::get
    set drive [list [{*}$get $params drive_s_wn] [{*}$get $params drive_s_wp]]
    set loads [list [list inverter [{*}$get $params slow_wn] [{*}$get $params slow_wp]] \
        [list inverter [{*}$get $params ff_wn] [{*}$get $params ff_wp]] [Wire $wires s_out]]
    lassign [::vernier::model::inverter $model {*}$drive $loads $edge [::vernier::model::launch_slew]] - slew
    lassign [FlopInputs $model $params $slew [expr {$edge eq "rise" ? "fall" : "rise"}] $wires xfs] first second
    return [expr {$first + $second / 2.0 - [flop_aperture $model $params $wires xfs]}]
}

# Delays (ps) of a flip-flop's input inverter and second inverter for an output edge
# of the first, with the wiring of flip-flop tag (xfs or xff) where wires hold it.
proc ::vernier::size::FlopInputs {model params slew edge wires {tag xfs}} {
    set get ::vernier::params::get
    set results [::vernier::model::path $model [expr {$edge eq "rise" ? "fall" : "rise"}] $slew [list \
        [list [{*}$get $params ff_wn] [{*}$get $params ff_wp] [concat [FlopInput $params] \
            [list [Wire $wires ${tag}_db]]] 0.13] \
        [list [{*}$get $params sa_inv_wn] [{*}$get $params sa_inv_wp] [concat [FlopPair $params] \
            [list [Wire $wires ${tag}_dbb]]] 0.13]]]
    return [lmap result $results {lindex $result 0}]
}

# Time (ps) from the sample edge to the sense amplifier's decision
proc ::vernier::size::flop_aperture {model params wires tag} {
    set get ::vernier::params::get
    set wn [{*}$get $params sa_wn]
    set pre [{*}$get $params sa_pre_w]
    set inner [list [list diffusion_n [expr {3.0 * $wn}]] [list diffusion_p $pre] [Wire $wires ${tag}_xs]]
    set outer [list [list diffusion_n $wn] [list diffusion_p [expr {[{*}$get $params sa_xp_w] + $pre}]] \
        [list inverter $wn [{*}$get $params sa_xp_w]] \
        [list inverter [{*}$get $params gate_wn] [{*}$get $params gate_wp]] [Wire $wires ${tag}_sb]]
    lassign [::vernier::model::inverter $model [expr {$wn / 2.0}] $pre $inner fall \
        [::vernier::model::launch_slew]] pull slew
    lassign [::vernier::model::inverter $model [expr {$wn / 3.0}] $pre $outer fall $slew] fall
    return [expr {$pull + $fall / 2.0}]
}

# Loads of a flip-flop's input inverter: the second inverter and the input nmos on
# db, whose channel is held high between samples.
proc ::vernier::size::FlopInput {params} {
    set get ::vernier::params::get
    return [list [list inverter [{*}$get $params sa_inv_wn] [{*}$get $params sa_inv_wp]] \
        [list gate_high [{*}$get $params sa_wn] 1 0.13]]
}

# Load of the second inverter: the input nmos on dbb
proc ::vernier::size::FlopPair {params} {
    return [list [list gate_high [::vernier::params::get $params sa_wn] 1 0.13]]
}

# ENERGY
# Charge (fC) of one normal-mode conversion and its reset in the start unit: each
# node that switches is charged once, with its driver's own share. The RDC and the
# replica hold still, because cal gates cal_edge. sample_clk is taken low, so only
# each flip-flop's two input inverters follow its input; its sense amplifier stays
# precharged.
proc ::vernier::size::front_charge {model params wires} {
    set get ::vernier::params::get
    foreach name {gate_wn gate_wp latch_wn latch_wp ff_wn ff_wp slow_wn slow_wp fast_wn fast_wp
                  drive_s_wn drive_s_wp drive_f_wn drive_f_wp sa_inv_wn sa_inv_wp} {
        set $name [{*}$get $params $name]
    }
    set gate [list inverter $gate_wn $gate_wp]
    set latch [list inverter $latch_wn $latch_wp]
    set ff [list inverter $ff_wn $ff_wp]
    set vdd [dict get $model vdd]
    set charge 0.0
    foreach tag {s f} flop {fs ff} pin {start_b stop_b} mask {sm pm} chain [list \
            [list inverter $slow_wn $slow_wp] [list inverter $fast_wn $fast_wp]] \
            drive [list [list $drive_s_wn $drive_s_wp] [list $drive_f_wn $drive_f_wp]] {
        set stages [list \
            [list $gate_wn $gate_wp [list $gate [Wire $wires $pin]] 0.13] \
            [list $gate_wn [expr {$gate_wp / 2.0}] [list $latch [list diffusion_n $gate_wn] [Wire $wires $mask]] 0.13] \
            [list $latch_wn [expr {$latch_wp / 3.0}] [list [linsert $drive 0 inverter] $latch \
                [list diffusion_n [expr {2.0 * $latch_wn}]] [Wire $wires qb_$tag]] 0.13] \
            [list {*}$drive [list $chain $ff [Wire $wires ${tag}_out]] 0.13] \
            [list $ff_wn $ff_wp [concat [FlopInput $params] [list [Wire $wires x${flop}_db]]] 0.13] \
            [list $sa_inv_wn $sa_inv_wp [concat [FlopPair $params] [list [Wire $wires x${flop}_dbb]]] 0.13]]
        set results [::vernier::model::path $model rise [::vernier::model::launch_slew] $stages]
        set slewIn [::vernier::model::launch_slew]
        foreach stage $stages result $results {
            lassign $stage wn wp loads
            set slewOut [lindex $result 1]
            set charge [expr {$charge + $vdd * [::vernier::model::capacitance $model $loads full rise $slewOut]
                + [::vernier::model::supply $model $wn $wp $slewIn]}]
            set slewIn $slewOut
        }

        # the latch's other node follows qb
        set slewIn [lindex $results 2 1]
        set loads [list $latch [list diffusion_n [expr {2.0 * $latch_wn}]] [Wire $wires q_$tag]]
        lassign [::vernier::model::inverter $model $latch_wn [expr {$latch_wp / 3.0}] $loads rise $slewIn] - slewOut
        set charge [expr {$charge + $vdd * [::vernier::model::capacitance $model $loads full rise $slewOut]
            + [::vernier::model::supply $model $latch_wn [expr {$latch_wp / 3.0}] $slewIn]}]
    }
    return $charge
}

# FIGURES
# Everything the bounds need at one corner. lsb is the stage's raw LSB at code 0,
# which is stage 0's boundary in VC calibration mode less the branches' offset.
proc ::vernier::size::front_figures {model params wires lsb} {
    variable rdc_bits
    variable rdc_window
    set all [expr {(1 << $rdc_bits) - 1}]
    set zero [RdcDelay $model $params $wires 0]
    set bits {}
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        lappend bits [expr {[RdcDelay $model $params $wires [expr {1 << $bit}]] - $zero}]
    }
    set range [expr {[RdcDelay $model $params $wires $all] - $zero}]
    set fine [expr {[RdcDelay $model $params $wires 63] - $zero}]

    foreach edge {rise fall} {
        set stop($edge) [BranchDelay $model $params $wires stop 0 0 $edge]
        set start($edge) [BranchDelay $model $params $wires start 0 0 $edge]
        set late($edge) [BranchDelay $model $params $wires stop 0 [dict get {rise x fall e} $edge] $edge]
        set offset($edge) [expr {[lindex $stop($edge) 0] - [lindex $start($edge) 0]}]
        set d0($edge) [expr {[lindex $late($edge) 0] - [lindex $stop($edge) 0]}]
        set capture($edge) [flop_capture $model $params $edge $wires]
    }
    set sigma [front_sigma $model $params $stop(rise) $start(rise)]
    set t0 [expr {$lsb - $offset(rise)}]
    return [dict create zero $zero bits $bits range $range unit [expr {$fine / 63.0}] \
        step [largest_gap $bits] carry [carry_overlap $bits $::vernier::size::rdc_fine_bits] \
        t0 $t0 need [expr {(1.0 + $::vernier::size::rdc_range_margin) * ($t0 + $rdc_window)}] \
        offset_rise $offset(rise) offset_fall $offset(fall) sigma $sigma \
        d0_rise $d0(rise) d0_fall $d0(fall) capture_rise $capture(rise) capture_fall $capture(fall) \
        energy [expr {[front_charge $model $params $wires] * [dict get $model vdd] * 1e-3}]]
}

# BOUNDS
# Step, the coarse bits' overlap with the bits under them and range at every
# fitted corner, D0 over the offset and over the start flip-flop's capture on both
# edges at every corner, and the energy at every corner.
proc ::vernier::size::front_check {corners} {
    variable rdc_step_max
    variable front_energy_max
    variable sigmas
    set rows {}
    lassign [Worst $corners {list $rdc_step_max [dict get $figures step]}] name limit value
    lappend rows [Row "RDC step (largest gap between codes) at $name <= $rdc_step_max ps" $value $limit <=]
    lassign [Worst $corners {list [dict get $figures carry] $::vernier::size::rdc_carry_margin}] name value need
    lappend rows [Row "RDC least carry overlap at $name >= $need of the bit" $value $need >=]
    lassign [Worst $corners {list [dict get $figures range] [dict get $figures need]}] name value need
    lappend rows [Row "RDC range at $name >= (T0 + 165 ps) x 1.1" $value $need >=]
    lassign [Worst $corners {
        list [dict get $figures t0] [expr {$sigmas * [dict get $figures sigma]}]
    }] name value need
    lappend rows [Row "T0 at $name >= 4 sigma of the branches' offset" $value $need >=]
    foreach edge {rise fall} {
        lassign [Worst $corners {
            list [dict get $figures d0_$edge] \
                [expr {abs([dict get $figures offset_$edge]) + $sigmas * [dict get $figures sigma]}]
        }] name value need
        lappend rows [Row "D0 at $name, $edge edges >= |offset| + 4 sigma" $value $need >=]
        lassign [Worst $corners {
            list [dict get $figures d0_$edge] \
                [expr {[dict get $figures capture_$edge] - [dict get $figures offset_$edge]}]
        }] name value need
        lappend rows [Row "D0 at $name, $edge edges >= flip-flop capture - offset" $value $need >=]
    }
    lassign [Worst $corners {list $front_energy_max [dict get $figures energy]}] name limit value
    lappend rows [Row "RDC and start unit energy at $name <= $front_energy_max pJ" $value $limit <=]
    return $rows
}

# SIZING
# The fine bank's length is bisected on a 10 nm grid for the fine unit target at
# the corner of the largest unit, with bit widths binary in switched capacitance
# as in the trim bank. Each coarse bit's total width is bisected for its delay at
# that corner, in as few fingers as keep each within the widest finger (bit 9 in
# an even count, half on each of its nodes). The least coarse fraction that holds
# the range with the model margin at every corner is kept. The replica's loads
# hold the idle width of the RDC's nodes, the start branch's bias load is bisected
# for T0 and D0 for its bound, both with a margin. Returns {params fraction}.
proc ::vernier::size::front {models wires stage lsbs {slows {}}} {
    variable rdc_bits
    variable rdc_fine_bits
    variable rdc_fine
    variable rdc_coarse
    variable rdc_coarse_l
    variable rdc_unit_target
    variable rdc_fractions
    variable rdc_model_margin
    variable front_fixed
    variable drive_fanout
    variable trim_finger_max
    variable unit_widths
    set get ::vernier::params::get
    set params [dict merge $stage $front_fixed]
    dict set params rdc_bits $rdc_bits
    lassign $rdc_fine rdc_fine_wn rdc_fine_wp
    lassign $rdc_coarse rdc_coarse_wn rdc_coarse_wp
    dict set params rdc_fine_wn $rdc_fine_wn
    dict set params rdc_fine_wp $rdc_fine_wp
    dict set params rdc_coarse_wn $rdc_coarse_wn
    dict set params rdc_coarse_wp $rdc_coarse_wp
    dict set params rdc_coarse_l $rdc_coarse_l
    foreach chain {slow fast} tag {s f} {
        foreach type {wn wp} {
            dict set params drive_${tag}_$type [Round [expr {([{*}$get $stage ${chain}_$type]
                + [dict get $front_fixed ff_$type]) / $drive_fanout}] 0.05]
        }
    }
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        dict set params rdc_w$bit 0.3
        dict set params rdc_ng$bit [expr {$bit == 9 ? 2 : 1}]
    }
    for {set node 1} {$node <= 5} {incr node} {
        dict set params rep_w$node 1.0
        dict set params rep_ng$node 1
    }
    dict set params d0_w 1.0
    dict set params d0_ng 1
    dict set params d0e_w 0.3
    dict set params d0e_ng 1
    dict set params d0s_w 0.3
    dict set params d0s_ng 1
    dict set params rdc_fine_l 0.2

    set any [lindex [dict values $models] 0]
    set lmin [dict get $any gate_length_min]
    set lmax [dict get $any gate_length_max]
    set unit [lindex $unit_widths 0]

    # fine bank
    set slowest ""
    for {set pass 0} {$pass < 2} {incr pass} {
        set length [Bisect $lmin $lmax 0.01 {
            dict set params rdc_fine_l $x
            set params [RdcFine $models $params $unit]
            FineUnit $models $params $wires
        } $rdc_unit_target]
        dict set params rdc_fine_l $length
        set params [RdcFine $models $params $unit]
    }
    set slowest [SlowestUnit $models $params $wires]
    set slowModel [dict get $models $slowest]
    set unitSlow [FineUnit [dict create $slowest $slowModel] $params $wires]

    # coarse bits, least fraction first
    set chosen ""
    foreach fraction $rdc_fractions {
        set trial [RdcCoarse $slowModel $params $wires $fraction $unitSlow]
        set trial [Replica $trial]
        set trial [Bias $models $trial $wires $lsbs]
        set short 0
        dict for {name model} $models {
            set zero [RdcDelay $model $trial $wires 0]
            set range [expr {[RdcDelay $model $trial $wires [expr {(1 << $rdc_bits) - 1}]] - $zero}]
            set offset [expr {[lindex [BranchDelay $model $trial $wires stop 0 0 rise] 0]
                - [lindex [BranchDelay $model $trial $wires start 0 0 rise] 0]}]
            set need [expr {(1.0 + $::vernier::size::rdc_range_margin)
                * ([dict get $lsbs $name] - $offset + $::vernier::size::rdc_window)}]
            if {$range < (1.0 + $rdc_model_margin) * $need} {
                set short 1
            }
        }
        set chosen [list $fraction $trial]
        if {!$short} break
    }
    lassign $chosen fraction params
    # D0's idle twin moves the offset a little, and D0 has a margin, so the bias
    # comes last
    for {set pass 0} {$pass < 3} {incr pass} {
        set params [Bias $models $params $wires $lsbs]
        set params [D0 $models $params $wires $slows]
    }
    set params [Bias $models $params $wires $lsbs]
    return [list $params $fraction]
}

# Fine bits 0 to 5 as the trim bank's: bit b in as few fingers as keep each within
# the widest finger, each binary in switched capacitance on a 10 nm grid.
proc ::vernier::size::RdcFine {models params unit} {
    variable rdc_fine_bits
    variable trim_finger_max
    set model [lindex [dict values $models] 0]
    set length [::vernier::params::get $params rdc_fine_l]
    set target [Switched $model 1 $unit $length]
    for {set bit 0} {$bit < $rdc_fine_bits} {incr bit} {
        set fingers [expr {max(1, int(ceil((1 << $bit) * $unit / $trim_finger_max - 1e-9)))}]
        set width [Bisect $unit $trim_finger_max 0.01 {
            Switched $model $fingers $x $length
        } [expr {(1 << $bit) * $target * 0.99999}]]
        dict set params rdc_w$bit $width
        dict set params rdc_ng$bit $fingers
    }
    return $params
}

# Largest mean fine unit (ps) over the corners, and the corner that has it.
proc ::vernier::size::FineUnit {models params wires} {
    set largest 0.0
    dict for {name model} $models {
        set zero [RdcDelay $model $params $wires 0]
        set unit [expr {([RdcDelay $model $params $wires 63] - $zero) / 63.0}]
        set largest [expr {max($largest, $unit)}]
    }
    return $largest
}

proc ::vernier::size::SlowestUnit {models params wires} {
    set largest ""
    dict for {name model} $models {
        set unit [FineUnit [dict create $name $model] $params $wires]
        if {$largest eq "" || $unit > $largest} {
            set largest $unit
            set slowest $name
        }
    }
    return $slowest
}

# Coarse bits 6 to 9, each bisected for fraction x 2^b fine units at one corner.
proc ::vernier::size::RdcCoarse {model params wires fraction unit} {
    variable rdc_bits
    variable rdc_fine_bits
    variable trim_finger_max
    for {set bit $rdc_fine_bits} {$bit < $rdc_bits} {incr bit} {
        set target [expr {$fraction * (1 << $bit) * $unit}]
        set step [expr {$bit == 9 ? 2 : 1}]
        set zero [RdcDelay $model $params $wires 0]
        set total [Bisect 0.3 [expr {16 * $trim_finger_max}] 0.01 {
            set fingers [expr {max($step, $step * int(ceil($x / $trim_finger_max / $step - 1e-9)))}]
            dict set params rdc_ng$bit $fingers
            dict set params rdc_w$bit [Round [expr {$x / $fingers}] 0.01]
            expr {[RdcDelay $model $params $wires [expr {1 << $bit}]] - $zero}
        } $target]
        set fingers [expr {max($step, $step * int(ceil($total / $trim_finger_max / $step - 1e-9)))}]
        dict set params rdc_ng$bit $fingers
        dict set params rdc_w$bit [Round [expr {$total / $fingers}] 0.01]
    }
    return $params
}

# Replica load of each node: the idle width of the RDC's loads on it, at the same
# length, in as few equal fingers as keep each within the widest finger. Only the
# total width counts, because every finger is a device of its own.
proc ::vernier::size::Replica {params} {
    variable rdc_nodes
    variable trim_finger_max
    set get ::vernier::params::get
    dict for {node bits} $rdc_nodes {
        set total 0.0
        foreach bit $bits {
            set width [expr {[{*}$get $params rdc_w$bit] * [{*}$get $params rdc_ng$bit]}]
            set total [expr {$total + ($bit == 9 ? $width / 2.0 : $width)}]
        }
        set fingers [expr {max(1, int(ceil($total / $trim_finger_max - 1e-9)))}]
        dict set params rep_ng$node $fingers
        dict set params rep_w$node [Round [expr {$total / $fingers}] 0.01]
    }
    return $params
}

# The start branch's bias load, bisected until stage 0's boundary at code 0 (T0)
# clears 4 sigma of the branches' offset with a margin at every corner, so that
# the RDC brackets it in every mismatch sample. None where T0 does without.
proc ::vernier::size::Bias {models params wires lsbs} {
    variable trim_finger_max
    variable d0_margin
    variable sigmas
    set script {
        set params [Fingers $params d0s $x]
        set least ""
        dict for {name model} $models {
            set stop [BranchDelay $model $params $wires stop 0 0 rise]
            set start [BranchDelay $model $params $wires start 0 0 rise]
            set t0 [expr {[dict get $lsbs $name] - ([lindex $stop 0] - [lindex $start 0])}]
            set margin [expr {$t0 - $sigmas * [front_sigma $model $params $stop $start]}]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
        set least
    }
    set total [Bisect 0.6 [expr {8 * $trim_finger_max}] 0.1 $script 0.0]
    set params [Fingers $params d0s $total]
    return $params
}

# A load of a total width in at least two equal fingers, each within the widest
# finger and rounded up to 50 nm. The coarse grid keeps a redraw's small change of
# wiring from flipping the finger count from one sizing to the next.
proc ::vernier::size::Fingers {params prefix total} {
    variable trim_finger_max
    set fingers [expr {max(2, int(ceil($total / $trim_finger_max - 1e-9)))}]
    dict set params ${prefix}_ng $fingers
    dict set params ${prefix}_w [format %.2f [expr {0.05 * ceil($total / $fingers / 0.05 - 1e-9)}]]
    return $params
}

# D0's loads: the one on x is bisected until the rising edges clear the offset and
# 4 sigma with the margin at every corner, and the one on e until the falling edges
# do. Each edge counts only its own load, because a gate load on a rising node adds
# little and the model overstates it.
proc ::vernier::size::D0 {models params wires {slows {}}} {
    variable trim_finger_max
    foreach prefix {d0 d0e} edge {rise fall} load {x e} {
        set total [Bisect 0.6 [expr {16 * $trim_finger_max}] 0.1 {
            set params [Fingers $params $prefix $x]
            D0Margin $models $params $wires $edge $load $slows
        } 0.0]
        set params [Fingers $params $prefix $total]
    }
    return $params
}

# Least margin over the corners of D0 on one edge, with one of its loads in, over
# the offset and 4 sigma with the margin, and over the start flip-flop's capture
# time less the offset, so that at code 0 the stop edge reaches f_out only after
# the start flip-flop has captured its own edge. In an extracted drawing with f_out
# still on metal2, where the stop edge came at that flip-flop's boundary (88 ps after
# s_out against a capture of about 91 ps at typical), it moved the boundary by 2 ps
# between codes 0 and 256; 155 ps after s_out it moved it by 0.6 ps (each bisected
# with a read 1 ns after the sample edge).
# Where the stage's slow delay ts of each corner is given, the stop edge must also
# reach f_out at least ts after the start edge reaches s_out, so that in RDC
# calibration mode the two edges never pass stage 0 together. With D0 at the offset
# bound alone (about 75 ps at typical), R(code) - R(0) differed by up to 1.6 ps
# between the modes at slow on the extracted cells, against 0.5 ps with the stop edge
# 250 ps behind.
proc ::vernier::size::D0Margin {models params wires edge load {slows {}}} {
    variable d0_margin
    variable sigmas
    set least ""
    dict for {name model} $models {
        set stop [BranchDelay $model $params $wires stop 0 0 $edge]
        set start [BranchDelay $model $params $wires start 0 0 $edge]
        set late [BranchDelay $model $params $wires stop 0 $load $edge]
        set sigma [front_sigma $model $params [BranchDelay $model $params $wires stop 0 0 rise] \
            [BranchDelay $model $params $wires start 0 0 rise]]
        set offset [expr {[lindex $stop 0] - [lindex $start 0]}]
        set need [expr {max((1.0 + $d0_margin) * (abs($offset) + $sigmas * $sigma),
            [flop_capture $model $params $edge $wires] - $offset)}]
        if {[dict exists $slows $name]} {
            set need [expr {max($need, [dict get $slows $name] - $offset)}]
        }
        set margin [expr {[lindex $late 0] - [lindex $stop 0] - $need}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# OUTPUT
# The params file's sections of the RDC and the start unit.
proc ::vernier::size::front_text {result} {
    variable rdc_bits
    set fraction [dict get $result fraction]
    set params [dict get $result params]
    set front [dict get $result front]
    set value {apply {{params name} {::vernier::size::format_value [dict get $params $name]}}}
    lassign [Worst $front {list $::vernier::size::rdc_step_max [dict get $figures step]}] stepAt - step
    lassign [Worst $front {list [dict get $figures range] [dict get $figures need]}] rangeAt range need
    set text "
# REFERENCE DELAY CHAIN
# Cell 1 carries bits 0 to 5 at rdc_fine_l, binary in switched capacitance as the
# trim bank. Cells 2 to 5 carry bits 6 to 9 at rdc_coarse_l, bit 9 split over
# cells 4 and 5, each [format %.2f $fraction] of 2^b fine units, so no code leaves a gap.
# Largest gap between codes [format %.2f $step] ps at $stepAt; range [format %.1f $range] ps at $rangeAt, [format %.1f $need] needed.
"
    foreach name {rdc_bits rdc_fine_wn rdc_fine_wp rdc_fine_l rdc_coarse_wn rdc_coarse_wp rdc_coarse_l} {
        append text "$name [{*}$value $params $name]\n"
    }
    for {set bit 0} {$bit < $rdc_bits} {incr bit} {
        append text "rdc_w$bit [{*}$value $params rdc_w$bit]\nrdc_ng$bit [{*}$value $params rdc_ng$bit]\n"
    }
    lassign [Worst $front {list [dict get $figures t0] [expr {$::vernier::size::sigmas * [dict get $figures sigma]}]}] t0At t0 t0Need
    append text "
# START UNIT
# Replica node k holds the idle width of RDC node k. The bias load on x_s puts
# stage 0's boundary at code 0 [format %.1f $t0] ps into the RDC at $t0At, over 4 sigma ([format %.1f $t0Need] ps).
# D0 clears the offset and 4 sigma on both edges at every corner, and puts the
# stop edge after the start flip-flop's capture at code 0.
"
    for {set node 1} {$node <= 5} {incr node} {
        append text "rep_w$node [{*}$value $params rep_w$node]\nrep_ng$node [{*}$value $params rep_ng$node]\n"
    }
    foreach name {d0_wn d0_wp d0_l d0_w d0_ng d0e_w d0e_ng d0s_w d0s_ng in_wn in_wp gate_wn gate_wp latch_wn latch_wp
                  drive_s_wn drive_s_wp drive_f_wn drive_f_wp ff_wn ff_wp sa_inv_wn sa_inv_wp sa_wn sa_xp_w sa_pre_w} {
        append text "$name [{*}$value $params $name]\n"
    }
    return $text
}

# CHECK AGAINST THE REFERENCE BENCH
# The sizing report's RDC step and range at each corner against the reference
# bench's figures (step_ps, range_ps) of the same corner: {corner figure predicted
# simulated error_pct} rows.
proc ::vernier::size::compare_rdc {report benches} {
    set text [::vernier::params::text $report "size: cannot read the sizing report $report"]
    set predicted [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rdc (\w+): (.*)$} $line -> corner figures]} {
            foreach pair $figures {
                if {![regexp {^(\w+)=([-0-9.eE+]+)$} $pair -> name value]} {
                    error "size: cannot read '$pair' in the report's rdc line of $corner"
                }
                dict set predicted $corner $name $value
            }
        }
    }
    set rows {}
    foreach bench $benches {
        set text [::vernier::params::text $bench "size: cannot read the reference bench output $bench"]
        if {![regexp -line {^reference (\w+): (.*)$} $text -> corner figures]} {
            error "size: $bench holds no reference bench line"
        }
        if {![dict exists $predicted $corner]} {
            error "size: the sizing report has no rdc figures for $corner"
        }
        set values [dict create]
        foreach pair [split $figures ,] {
            if {[regexp {^\s*(\w+)=([-0-9.eE+]+)\s*$} $pair -> name value]} {
                dict set values $name $value
            }
        }
        foreach figure {step_ps range_ps} {
            if {![dict exists $values $figure]} {
                error "size: $bench prints no $figure"
            }
            if {![dict exists $predicted $corner $figure]} {
                error "size: the sizing report has no $figure for $corner"
            }
            set value [dict get $predicted $corner $figure]
            set simulated [dict get $values $figure]
            if {$simulated == 0} {
                error "size: $bench gives $figure of zero"
            }
            lappend rows [list $corner [string range $figure 0 end-3] $value $simulated \
                [expr {100.0 * ($value - $simulated) / $simulated}]]
        }
    }
    return $rows
}

# The sizing report's energy of the RDC and start unit at each corner against the
# hold bench's start unit energy (unit_energy_pj) of the same corner.
proc ::vernier::size::compare_energy {report benches} {
    set text [::vernier::params::text $report "size: cannot read the sizing report $report"]
    set predicted [dict create]
    foreach line [split $text \n] {
        if {[regexp {^start (\w+): .*energy_pj=([-0-9.eE+]+)} $line -> corner value]} {
            dict set predicted $corner $value
        }
    }
    set rows {}
    foreach bench $benches {
        set text [::vernier::params::text $bench "size: cannot read the hold bench output $bench"]
        if {![regexp -line {^hold (\w+): (.*)$} $text -> corner figures]} {
            error "size: $bench holds no hold bench line"
        }
        if {![dict exists $predicted $corner]} {
            error "size: the sizing report has no start unit energy for $corner"
        }
        if {![regexp {(?:^|,\s*)unit_energy_pj=([-0-9.eE+]+)} $figures -> simulated]} {
            error "size: $bench prints no unit_energy_pj"
        }
        if {$simulated <= 0} {
            error "size: $bench gives a start unit energy of $simulated pJ"
        }
        set value [dict get $predicted $corner]
        lappend rows [list $corner energy $value $simulated [expr {100.0 * ($value - $simulated) / $simulated}]]
    }
    return $rows
}
