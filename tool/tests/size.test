package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model size size_rdc schematics} {
    source [file join $root tool lib $library.tcl]
}
set cases [file join $root tests cases size]
set ::vernier::size::trim_step_limit \
    [::vernier::corners::spec_limit [file join $root signoff tdc.limits.toml] trim_step max]

# Figures of one corner that meet every bound when used for both picks.
proc size_figures {args} {
    set figures [dict create ts 120.0 tf 95.0 lsb 25.0 sigma 2.0 unit 1.2 range 75.6 \
        step_max 1.3 step_code 31 fault_step_max 2.4 steps {1.2 2.4 4.8 9.6 19.2 38.4} \
        loss 6.0 code 12 energy_out 2.6 energy_cal 2.8 energy_in 3.3 span 1920.0 devices 30 \
        energy_mid_cal 2.7 energy_mid_in 3.3 converter_cal 2.9 converter_in 3.5]
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc size_verdicts {corners fastest slowest} {
    return [lmap row [::vernier::size::check $corners $fastest $slowest] {lindex $row 3}]
}

# Models and wiring for the predictions
proc size_model {corner} {
    return [::vernier::model::read [file join $::root model extracted $corner.tcl]]
}
proc size_params {args} {
    return [dict merge [::vernier::params::read [file join $::root tests cases stage.params]] \
        [::vernier::params::read [file join $::root tests cases front front.params]] $args]
}
set wires [dict create s_mid 8.0 f_mid 14.0 s_out 3.0 f_out 3.0]

# BOUNDS
# Each bound once just inside and once just past its limit. With sigma 2 the raw LSB
# needs 19 ps. Rows: raw LSB, unit low and high, step, range, fault, energy, span,
# devices.
foreach {name figure inside outside index} {
    lsb-floor       lsb            19.01  18.99  0
    unit-low        unit           1.11   1.09   1
    unit-high       unit           1.34   1.36   2
    step            step_max       1.59   1.61   3
    fault-caught    fault_step_max 2.01   1.99   5
    energy          energy_cal     3.49   3.51   6
    span            span           3499   3501   7
    devices         devices        32     33     8
} {
    test size-bound-$name-inside "$figure just inside its bound passes" -body {
        set corners [dict create fast [size_figures] slow [size_figures $figure $inside]]
        if {$figure eq "lsb"} {
            set corners [dict create fast [size_figures lsb $inside] slow [size_figures]]
        }
        lindex [size_verdicts $corners fast slow] $index
    } -result ok
    test size-bound-$name-outside "$figure just past its bound fails" -body {
        set corners [dict create fast [size_figures] slow [size_figures $figure $outside]]
        if {$figure eq "lsb"} {
            set corners [dict create fast [size_figures lsb $outside] slow [size_figures]]
        }
        lindex [size_verdicts $corners fast slow] $index
    } -result missed
}

test size-unit-examples {trim units of 0.9 and 1.4 ps at the slowest corner both fail} -body {
    set low [dict create fast [size_figures] slow [size_figures unit 0.9]]
    set high [dict create fast [size_figures] slow [size_figures unit 1.4]]
    list [::vernier::size::missed [::vernier::size::check $low fast slow]] \
        [::vernier::size::missed [::vernier::size::check $high fast slow]]
} -result {{{mean trim unit at slow >= 1.1}} {{mean trim unit at slow <= 1.35}}}

test size-bound-range {a range just short of the need fails, just over passes} -body {
    # need = 25 - 11 + 4 x 2 = 22, held at every corner
    set short [dict create fast [size_figures] slow [size_figures range 21.99]]
    set enough [dict create fast [size_figures] slow [size_figures range 22.01]]
    list [lindex [size_verdicts $short fast slow] 4] [lindex [size_verdicts $enough fast slow] 4]
} -result {missed ok}

# WORST-CORNER PICKS
# The bounds read the corner named as fastest or slowest, whichever order the
# figures come in.
test size-picks-follow-names {the slow figures are judged where the slowest pick says} -body {
    set bad [size_figures unit 0.9 lsb 40.0]
    set good [size_figures]
    list [::vernier::size::missed [::vernier::size::check [dict create a $good b $bad] a b]] \
        [::vernier::size::missed [::vernier::size::check [dict create a $bad b $good] b a]]
} -result {{{mean trim unit at b >= 1.1}} {{mean trim unit at a >= 1.1}}}

test size-worst-lsb-both-orders {the raw LSB is judged at the corner with least margin} -body {
    set low [size_figures lsb 20.5]
    set high [size_figures lsb 30.0]
    list [lindex [::vernier::size::check [dict create a $high b $low] a a] 0 0] \
        [lindex [::vernier::size::check [dict create a $low b $high] a a] 0 0]
} -result {{raw LSB at b >= 11 + 4 sigma} {raw LSB at a >= 11 + 4 sigma}}

test size-worst-range-both-orders {the range is judged at the corner with least margin, a crossing too} -body {
    set short [size_figures range 22.5]
    set ample [size_figures]
    list [lindex [::vernier::size::check [dict create slow $ample slow_cold $short] slow slow] 4 0] \
        [lindex [::vernier::size::check [dict create slow $short slow_cold $ample] slow slow] 4 0]
} -result {{trim range at slow_cold >= LSB - 11 + 4 sigma} {trim range at slow >= LSB - 11 + 4 sigma}}

test size-worst-energy-both-orders {the calibrated energy is judged at the corner that draws most, a crossing too} -body {
    set high [size_figures energy_cal 3.2]
    set low [size_figures energy_cal 2.1]
    list [lrange [lindex [::vernier::size::check [dict create slow $low slow_cold $high] slow slow] 6] 0 1] \
        [lrange [lindex [::vernier::size::check [dict create slow $high slow_cold $low] slow slow] 6] 0 1]
} -result {{{calibrated energy of 16 stages at slow_cold <= 3.5 pJ} 3.2} {{calibrated energy of 16 stages at slow <= 3.5 pJ} 3.2}}

test size-energy-crossing-misses {a crossing past the energy limit misses though both picks meet it} -body {
    set corners [dict create slow [size_figures] fast_hot [size_figures energy_cal 3.6]]
    ::vernier::size::missed [::vernier::size::check $corners slow slow]
} -result {{calibrated energy of 16 stages at fast_hot <= 3.5 pJ}}

test size-span-at-slowest {the span is judged at the slowest pick, whichever corner that is} -body {
    set long [size_figures span 3600.0]
    set short [size_figures span 2000.0]
    list [lindex [::vernier::size::check [dict create a $long b $short] a b] 7] \
        [lindex [::vernier::size::check [dict create a $short b $long] a b] 7]
} -result {{{span of 16 slow stages at b <= 3500.0 ps} 2000.0 3500.0 ok} {{span of 16 slow stages at b <= 3500.0 ps} 3600.0 3500.0 missed}}

test size-step-names-code {the step row names the code below the largest step} -body {
    lindex [::vernier::size::check [dict create fast [size_figures] slow [size_figures step_code 7]] fast slow] 3 0
} -result {largest trim step at slow <= 1.6 (code 7 to the next)}

test size-pick-unknown-corner {a pick with no figures fails} -body {
    ::vernier::size::check [dict create a [size_figures]] a nosuch
} -returnCodes error -result {size: no figures for corner 'nosuch'}

test size-largest-step-both-orders {the largest code step from bit steps and the code below it, in both orders} -body {
    # {1.0 2.5}: codes 0 to 3 at 0, 1.0, 2.5, 3.5; {2.5 1.0}: 0, 2.5, 1.0, 3.5
    list [::vernier::size::largest_step {1.0 2.5}] [::vernier::size::largest_step {2.5 1.0}]
} -result {{1.5 1} {2.5 0}}

# CANDIDATE CHOICE
test size-better-misses {fewer missed bounds win over less energy, in both orders} -body {
    set met {misses {} energy 3.0}
    set missed {misses {{span of 16 slow stages at slow <= 3500.0 ps}} energy 2.0}
    list [::vernier::size::Better $met $missed] [::vernier::size::Better $missed $met]
} -result {1 0}

test size-better-energy {with as many misses, less energy wins, in both orders} -body {
    set frugal {misses {a} energy 2.0}
    set costly {misses {b} energy 3.0}
    list [::vernier::size::Better $frugal $costly] [::vernier::size::Better $costly $frugal] \
        [::vernier::size::Better $frugal $frugal]
} -result {1 0 0}

test size-bound-garbled {a figure that is no number fails} -body {
    ::vernier::size::check [dict create fast [size_figures lsb nan?] slow [size_figures]] fast slow
} -returnCodes error -match glob -result {size: corner fast has no numeric value ('nan?')}

# SIGMA
test size-sigma-own-sample {the sampled sizes give the sample's own sigma} -body {
    set model [size_model typical]
    set sampled [lmap name $::vernier::model::sizeNames {dict get $model stage_$name}]
    set params [size_params]
    foreach name $::vernier::model::sizeNames value $sampled {
        dict set params $name $value
    }
    set own [expr {hypot([dict get $model stage_ts_sigma_ps], [dict get $model stage_tf_sigma_ps])}]
    expr {abs([::vernier::size::sigma $model $params $wires] / $own - 1) < 1e-12}
} -result 1

test size-sigma-sizes {the sample's sizes stand, whatever the params file holds} -body {
    set model [size_model typical]
    foreach {name value} {slow_wn 1.5 slow_wp 3 slow_l 0.3 fast_wn 1 fast_wp 2 fast_l 0.13} {
        dict set model stage_$name $value
    }
    set own [expr {hypot([dict get $model stage_ts_sigma_ps], [dict get $model stage_tf_sigma_ps])}]
    set sigma [::vernier::size::sigma $model \
        [size_params slow_wn 1.5 slow_wp 3 slow_l 0.3 fast_wn 1 fast_wp 2 fast_l 0.13] $wires]
    expr {abs($sigma / $own - 1) < 1e-12}
} -result 1

test size-sigma-narrower {a narrower slow chain has more sigma} -body {
    set model [size_model typical]
    set base [::vernier::size::sigma $model [size_params] $wires]
    set narrow [::vernier::size::sigma $model [size_params slow_wn 0.75 slow_wp 1.5] $wires]
    expr {$narrow > 1.05 * $base}
} -result 1

test size-sigma-shorter {a shorter slow chain's sigma follows its delay times 1/sqrt(W L), so grows per ps} -body {
    # a sample taken at L 0.23, so that the chain can be shortened within the model
    set model [size_model typical]
    dict set model stage_slow_l 0.23
    set params [size_params]
    foreach name $::vernier::model::sizeNames {
        dict set params $name [dict get $model stage_$name]
    }
    set length [expr {[dict get $params slow_l] - 0.05}]
    set short [dict merge $params [list slow_l $length]]
    set then [::vernier::size::stage $model $params $wires]
    set now [::vernier::size::stage $model $short $wires]
    set slow [expr {[dict get $model stage_ts_sigma_ps] * [dict get $now slow] / [dict get $then slow]
        * sqrt([dict get $params slow_l] / $length)}]
    set fast [expr {[dict get $model stage_tf_sigma_ps] * [dict get $now fast] / [dict get $then fast]}]
    set sigma [::vernier::size::sigma $model $short $wires]
    list [expr {abs($sigma / hypot($slow, $fast) - 1) < 1e-12}] \
        [expr {$slow / [dict get $now slow] > [dict get $model stage_ts_sigma_ps] / [dict get $then slow]}]
} -result {1 1}

test size-lsb-target-margin {a slow chain too short for the raw LSB target leaves a negative margin} -body {
    set models [dict create]
    foreach corner {typical slow fast} {
        dict set models $corner [size_model $corner]
    }
    set bare {slow_load_w 0 slow_load_ng 0}
    set short [::vernier::size::LsbMargin \
        [::vernier::size::LsbFigures $models [size_params {*}$bare slow_l 0.13] $wires]]
    set long [::vernier::size::LsbMargin \
        [::vernier::size::LsbFigures $models [size_params {*}$bare slow_l 0.35] $wires]]
    list [expr {$short < 0}] [expr {$long > 0}]
} -result {1 1}

test size-lsb-figures-every-model {the raw LSB and sigma are taken at every model given} -body {
    set models [dict create]
    foreach corner {slow typical fast} {
        dict set models $corner [size_model $corner]
    }
    set corners [::vernier::size::LsbFigures $models [size_params] $wires]
    list [dict keys $corners] [lsort [dict keys [dict get $corners fast]]]
} -result {{slow typical fast} {lsb sigma}}


# TRIM FINGERS
# Switched capacitance of each bit against 2^b units: the bisection stops at the
# first 10 nm step that reaches it.
proc trim_check {model params unit} {
    set params [::vernier::size::trim_fingers $model $params $unit]
    set length [dict get $params trim_l]
    set target [::vernier::size::Switched $model 1 $unit $length]
    set checks {}
    set total 0.0
    set grid 0.0
    for {set bit 0} {$bit < [dict get $params trim_bits]} {incr bit} {
        set width [dict get $params trim_w$bit]
        set fingers [dict get $params trim_ng$bit]
        set switched [::vernier::size::Switched $model $fingers $width $length]
        set below [::vernier::size::Switched $model $fingers [expr {$width - 0.01}] $length]
        set want [expr {(1 << $bit) * $target}]
        lappend checks [expr {$switched >= 0.99999 * $want && $below < $want
            && $width <= $::vernier::size::trim_finger_max + 1e-9}]
        set total [expr {$total + $switched}]
        set grid [expr {$grid + [::vernier::size::Switched $model $fingers 0.01 $length]}]
    }
    set all [expr {((1 << [dict get $params trim_bits]) - 1) * $target}]
    return [list $checks [expr {$total >= 0.99999 * $all && $total - $all <= $grid}] \
        [lmap bit [lsort -integer [lmap key [dict keys $params trim_ng*] {string range $key 7 end}]] {
            dict get $params trim_ng$bit}]]
}

test size-trim-binary {the trim bits switch 1, 2, 4 ... units, all of them 2^B - 1 within the grid} -body {
    trim_check [size_model slow] [size_params trim_bits 6 trim_l 0.27] 0.45
} -result {{1 1 1 1 1 1} 1 {1 1 1 2 3 6}}

test size-trim-finger-limit {no trim finger is wider than the limit, however wide the unit} -body {
    # 32 x 0.6 um = 19.2 um takes eight fingers of 2.4 um
    set model [size_model slow]
    set params [::vernier::size::trim_fingers $model [size_params trim_bits 6 trim_l 0.2] 0.6]
    list [lindex [trim_check $model [size_params trim_bits 6 trim_l 0.2] 0.6] 0] \
        [dict get $params trim_ng5] [dict get $params trim_w5]
} -result {{1 1 1 1 1 1} 8 2.4}

test size-devices {the device count is the fixed 20 and every trim and slow-load finger} -body {
    list [::vernier::size::devices [size_params]] \
        [::vernier::size::devices [size_params slow_load_ng 4 trim_ng5 6]] \
        [::vernier::size::devices [size_params trim_bits 5]]
} -result {33 36 29}

# ENERGY
# Stage figures of a launch whose slow edge leads the fast one by lead ps
proc size_launch {lead} {
    dict create slow [expr {100.0 + $lead}] fast 100.0 charge 100.0 sampler 10.0
}

test size-energy-worked {16 stages of 100 fC at 1.2 V take 1.92 pJ} -body {
    # leads of opposite sign: the sampler does not flip in the reset
    format %.4f [::vernier::size::energy {vdd 1.2} [size_launch 20.0] [size_launch -5.0]]
} -result 1.9200

test size-energy-flip {leads of one sign add the sampler's 10 fC once, of opposite signs not, in both orders} -body {
    # 16 x 110 fC x 1.2 V = 2.112 pJ; the falling launch's own charge does not count
    lmap {rising falling} {20.0 5.0  -20.0 -5.0  0.01 0.01  -0.01 -0.01  20.0 -5.0  -20.0 5.0  0.01 -0.01  -0.01 0.01} {
        format %.4f [::vernier::size::energy {vdd 1.2} [size_launch $rising] \
            [dict merge [size_launch $falling] {charge 500.0 sampler 50.0}]]
    }
} -result {2.1120 2.1120 2.1120 2.1120 1.9200 1.9200 1.9200 1.9200}

test size-energy-no-sampler {a flipping launch without the sampler's charge fails} -body {
    ::vernier::size::energy {vdd 1.2} [dict remove [size_launch 20.0] sampler] [size_launch 5.0]
} -returnCodes error -match glob -result {*sampler*}

test size-energy-no-vdd {a model without its supply fails} -body {
    ::vernier::size::energy {} [size_launch 20.0] [size_launch -5.0]
} -returnCodes error -match glob -result {*vdd*}

test size-energy-wire {10 fF more on s_mid costs 16 x 10 fF x vdd^2 more energy} -body {
    # at 1.2 V: 16 x 10 fF x 1.44 V^2 = 0.2304 pJ, within 10%
    set checks {}
    foreach corner {typical slow} {
        set model [size_model $corner]
        set vdd [dict get $model vdd]
        set params [size_params]
        set base [::vernier::size::stage $model $params $wires]
        set baseBack [::vernier::size::stage $model $params $wires 0 fall]
        set more [::vernier::size::stage $model $params [dict merge $wires {s_mid 18.0}]]
        set moreBack [::vernier::size::stage $model $params [dict merge $wires {s_mid 18.0}] 0 fall]
        set added [expr {[::vernier::size::energy $model $more $moreBack]
            - [::vernier::size::energy $model $base $baseBack]}]
        set expected [expr {16 * 10.0 * $vdd * $vdd * 1e-3}]
        lappend checks [expr {abs($added / $expected - 1) < 0.1}]
    }
    set checks
} -result {1 1}

test size-figures {figures hold the strip's energy at three codes, its span and its devices} -body {
    set model [size_model typical]
    set params [size_params]
    set figures [::vernier::size::figures $model $params $wires]
    set code [dict get $figures code]
    set all [expr {(1 << [dict get $params trim_bits]) - 1}]
    list [expr {$code >= 0 && $code <= $all}] \
        [expr {[dict get $figures energy_out] < [dict get $figures energy_in]}] \
        [expr {[dict get $figures energy_out] <= [dict get $figures energy_cal]
            && [dict get $figures energy_cal] <= [dict get $figures energy_in]}] \
        [expr {[dict get $figures span] == 16 * [dict get $figures ts]}] \
        [dict get $figures devices] \
        [expr {[lindex [::vernier::size::largest_step [dict get $figures steps]] 1] == [dict get $figures step_code]}]
} -result {1 1 1 1 33 1}

test size-figures-energy-codes {the strip's energy at each code is of the rising and the falling launch at that code} -body {
    set model [size_model slow]
    set params [size_params]
    set figures [::vernier::size::figures $model $params $wires]
    set all [expr {(1 << [dict get $params trim_bits]) - 1}]
    lmap name {energy_out energy_cal energy_in} code [list 0 [dict get $figures code] $all] {
        expr {[dict get $figures $name] == [::vernier::size::energy $model \
            [::vernier::size::stage $model $params $wires $code] \
            [::vernier::size::stage $model $params $wires $code fall]]}
    }
} -result {1 1 1}

# CANDIDATES
# Each kind's slow chain meets the raw LSB target at its value and misses it one
# grid step below.
test size-candidate-length {the slow delay bought by length: no load, the least length that meets the target} -body {
    set models [dict create typical [size_model typical] slow [size_model slow]]
    set params [::vernier::size::candidate $models $wires slow {1 1} 5 length]
    set below [dict merge $params [list slow_l [expr {[dict get $params slow_l] - 0.01}]]]
    list [dict get $params slow_load_ng] [expr {[dict get $params slow_l] > 0.13}] \
        [expr {[::vernier::size::LsbMargin [::vernier::size::LsbFigures $models $params $wires]] >= 0}] \
        [expr {[::vernier::size::LsbMargin [::vernier::size::LsbFigures $models $below $wires]] < 0}]
} -result {0 1 1 1}

test size-candidate-load {the slow delay bought by a load at the longest length, in fingers of at most 2.4 um} -body {
    set models [dict create typical [size_model typical] slow [size_model slow]]
    set params [::vernier::size::candidate $models $wires slow {1 1} 5 load]
    set width [dict get $params slow_load_w]
    set fingers [dict get $params slow_load_ng]
    set below [dict merge $params [list slow_load_w [expr {$width - 0.1}]]]
    list [dict get $params slow_l] [dict get $params slow_load_l] [expr {$width >= 0.3}] \
        [expr {$fingers == int(ceil($width / 2.4 - 1e-9))}] [expr {$width / $fingers <= 2.4 + 1e-9}] \
        [expr {[::vernier::size::LsbMargin [::vernier::size::LsbFigures $models $params $wires]] >= 0}] \
        [expr {[::vernier::size::LsbMargin [::vernier::size::LsbFigures $models $below $wires]] < 0}]
} -result {0.13 0.35 1 1 1 1 1}

test size-no-trim-step-limit {bounds without the specification's trim_step limit fail} -body {
    set saved $::vernier::size::trim_step_limit
    set ::vernier::size::trim_step_limit ""
    set status [catch {::vernier::size::check [dict create fast [size_figures] slow [size_figures]] fast slow} message]
    set ::vernier::size::trim_step_limit $saved
    list $status $message
} -result {1 {size: no trim_step limit from the specification}}

test size-lsb-margin-worked {the margin is taken at the corner where it is least, either order} -body {
    # a: 30 - 1.1 x (11 + 8) = 9.1; b: 25 - 1.1 x 19 = 4.1
    set a {lsb 30.0 sigma 2.0}
    set b {lsb 25.0 sigma 2.0}
    list [format %.2f [::vernier::size::LsbMargin [dict create a $a b $b]]] \
        [format %.2f [::vernier::size::LsbMargin [dict create b $b a $a]]] \
        [format %.2f [::vernier::size::LsbMargin [dict create a $a]]]
} -result {4.10 4.10 9.10}

test size-lsb-margin-bound {a raw LSB just over 1.1 x (11 + 4 sigma) leaves a positive margin, just under a negative one} -body {
    # 1.1 x 19 = 20.9
    lmap lsb {20.91 20.89} {
        expr {[::vernier::size::LsbMargin [dict create a {lsb 30.0 sigma 2.0} b [list lsb $lsb sigma 2.0]]] > 0}
    }
} -result {1 0}

test size-lsb-margin-none {no corner figures fail} -body {
    ::vernier::size::LsbMargin {}
} -returnCodes error -result {size: no corner figures}

test size-lsb-margin-no-sigma {corner figures without a sigma fail} -body {
    ::vernier::size::LsbMargin {a {lsb 30.0}}
} -returnCodes error -match glob -result {*sigma*}

# WIRING INPUT
test size-extracted-caps {capacitors on every piece of a chain net add up, s_in joins s_out} -body {
    # s_mid 2 + 1/2 of the 1 fF to f_mid; f_mid 3 + 1/2; s_out 1.5 + 0.5 of s_in
    set caps [::vernier::size::extracted_caps [file join $cases extracted_good.spice]]
    lmap net {s_mid f_mid s_out f_out} {format %.2f [dict get $caps $net]}
} -result {2.50 3.50 2.00 1.25}

test size-extracted-missing-net {a chain net without capacitance fails} -body {
    ::vernier::size::extracted_caps [file join $cases extracted_no_fmid.spice]
} -returnCodes error -match glob -result {size: * has no capacitance on f_mid}

test size-extracted-garbled {a capacitor value that is no number fails} -body {
    ::vernier::size::extracted_caps [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {size: *: capacitor C3 has value 'three'}

test size-extracted-missing-file {a missing netlist fails} -body {
    ::vernier::size::extracted_caps [file join $cases nosuch.spice]
} -returnCodes error -match glob -result {size: cannot read the extracted netlist *}

test size-wires-garbled {a wire report line that is no number fails} -body {
    set rules [dict create metal2 {area 18.18 perimeter 34.8}]
    ::vernier::size::wire_caps [file join $cases wires_garbled.txt] $rules
} -returnCodes error -match glob -result {size: *: cannot read 'f_mid  metal2   ten  0.280'}

test size-wire-estimate-worked {one metal2 wire against area and edge capacitance worked out below} -body {
    # 10 um x 0.28 um: 2.8 um2 x 18.18 aF + 20.56 um x 34.8 aF = 766.4 aF
    set rules [dict create metal2 {area 18.18 perimeter 34.8}]
    set path [file join $root build tests size_wires.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "s_mid metal2 10.0 0.28\nf_mid metal2 10.0 0.28"
    close $channel
    format %.4f [dict get [::vernier::size::wire_caps $path $rules] s_mid]
} -result 0.7664

# PARAMS INPUT
test size-params-missing-value {a params file without trim_l fails in the schematics writer} -body {
    set params [::vernier::params::read [file join $cases missing_trim_l.params]]
    ::vernier::schematics::write $params [file join $root xschem] [file join $root build tests schematics_missing]
} -returnCodes error -result {params: no value for trim_l}

test size-params-garbled-value {a params file with a garbled value fails} -body {
    ::vernier::params::read [file join $cases garbled_width.params]
} -returnCodes error -match glob -result {params: *garbled_width.params:12: trim_w0 has no numeric value ('0.3x')}

# REPORT
proc size_result {} {
    set corners [dict create typical [size_figures lsb 40.0 unit 0.9] slow [size_figures]]
    set rows [::vernier::size::check $corners typical slow]
    set attempt [dict create kind length scale {1 1} bits 6 energy 2.8 span 1920.0 misses {}]
    set missing [dict create kind load scale {1.5 2} bits 5 energy 2.1 span 1800.0 \
        misses {{span of 16 slow stages at slow <= 3500.0 ps}}]
    set figures [dict create zero 300.0 bits {0.8 1.6} range 250.0 unit 0.8 step 0.85 t0 40.0 need 225.0 \
        offset_rise -8.0 offset_fall -1.0 sigma 5.0 d0_rise 60.0 d0_fall 40.0 energy 0.1]
    return [dict create params {} corners $corners rows $rows fastest typical slowest slow \
        front [dict create typical $figures slow $figures] fraction 0.85 tried [list $attempt $missing]]
}

test size-report-strip {the report gives the strip's energy, code, span and loss at each corner} -body {
    lsearch -all -inline [split [::vernier::size::report [size_result]] \n] strip*
} -result {{strip typical: energy_out_pj=2.600 energy_cal_pj=2.800 energy_in_pj=3.300 cal_code=12 span_ns=1.920 loss_ps=6.0} {strip slow: energy_out_pj=2.600 energy_cal_pj=2.800 energy_in_pj=3.300 cal_code=12 span_ns=1.920 loss_ps=6.0}}

test size-report-front {the report gives the RDC's and the start unit's figures at each corner} -body {
    set lines [split [::vernier::size::report [size_result]] \n]
    concat [lsearch -all -inline $lines {rdc slow*}] [lsearch -all -inline $lines {start slow*}]
} -result {{rdc slow: zero_ps=300.0 unit_ps=0.800 step_ps=0.850 range_ps=250.0 t0_ps=40.0 need_ps=225.0} {start slow: offset_rise_ps=-8.00 offset_fall_ps=-1.00 sigma_ps=5.00 d0_rise_ps=60.0 d0_fall_ps=40.0 energy_pj=0.100}}

test size-report-converter {the report gives the converter's energy at each corner, and the check reads it back} -body {
    set path [file join $root build tests size_report_converter.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [::vernier::size::report [size_result]]
    close $channel
    list [lsearch -all -inline [split [::vernier::size::report [size_result]] \n] {converter *}] \
        [lmap row [::vernier::size::compare_converter $path [list [file join $root tests cases energy energy_typical.txt]]] {
            lrange $row 1 2
        }]
} -result {{{converter typical: energy_cal_pj=2.900 energy_in_pj=3.500} {converter slow: energy_cal_pj=2.900 energy_in_pj=3.500}} {{energy_pj 2.900} {energy_all_in_pj 3.500}}}

test size-report-tried {the report lists every candidate tried with its first miss} -body {
    lsearch -all -inline [split [::vernier::size::report [size_result]] \n] tried*
} -result {{tried length chain scale 1 1      6 bits: energy 2.80 pJ, span 1.92 ns, every bound met} {tried load   chain scale 1.5 2    5 bits: energy 2.10 pJ, span 1.80 ns, first missed: span of 16 slow stages at slow <= 3500.0 ps}}

test size-params-text-kind {the params file's comments name the kind of slow delay} -body {
    lmap kind {length load} {
        set result [dict merge [size_result] [list params [size_params] kind $kind]]
        set lines [split [::vernier::size::params_text $result] \n]
        list [lindex $lines [expr {[lsearch $lines {# CHAIN INVERTERS}] + 1}]] \
            [lindex $lines [expr {[lsearch $lines {# SLOW LOAD}] + 1}]]
    }
} -result {{{# The slow chain's length holds the raw LSB 10% over 11 ps + 4 sigma at every fitted corner,} {# None: the slow chain's length gives the delay for less energy.}} {{# Both chains at the shortest length, so that their delays track over temperature.} {# The load holds the raw LSB 10% over 11 ps + 4 sigma at every fitted corner,}}}

test size-params-text-reads-back {the params file written reads back to the sizes it was written from, and to the predicted figures of each corner} -body {
    set params [size_params]
    set path [file join $root build tests size_params.params]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [::vernier::size::params_text [dict merge [size_result] [list params $params kind load]]]
    close $channel
    set again [::vernier::params::read $path]
    set sizes [dict filter $again script {name value} {dict exists $params $name}]
    set figures [dict filter $again script {name value} {expr {![dict exists $params $name]}}]
    list [expr {[lsort [dict keys $sizes]] eq [lsort [dict keys $params]]}] \
        [lmap name [dict keys $params] {expr {[dict get $again $name] == [dict get $params $name] ? [continue] : $name}}] \
        [lsort -stride 2 $figures]
} -result {1 {} {cal_code_slow 12 cal_code_typical 12 loss_ps_slow 6 loss_ps_typical 6 tf_ps_slow 95 tf_ps_typical 95 ts_ps_slow 120 ts_ps_typical 120 unit_ps_slow 1.2 unit_ps_typical 0.9}}

test size-report-compare {the corner table of a report reads back for the bench comparison} -body {
    set path [file join $root build tests size_report.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [::vernier::size::report [size_result]]
    close $channel
    lmap row [::vernier::size::compare $path [list [file join $cases stage_typical.txt]]] {
        list [lindex $row 1] [lindex $row 2]
    }
} -result {{lsb 40.0} {unit 0.900}}

# CHECK AGAINST THE STAGE BENCH
test size-compare-worked {errors of LSB and unit against a bench line, worked out below} -body {
    # lsb 40 against 32: +25%; unit 0.9 against (0.5 + 1.0) / 3 = 0.5: +80%
    set rows [::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_typical.txt]]]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.1f [lindex $row 4]]}
} -result {{typical lsb 25.0} {typical unit 80.0}}

test size-compare-unknown-corner {a bench corner the report lacks fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_fast_unknown.txt]]
} -returnCodes error -result {size: the sizing report has no figures for fast}

test size-compare-no-lsb {a bench line without lsb_ps fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_no_lsb.txt]]
} -returnCodes error -match glob -result {size: *stage_no_lsb.txt prints no lsb_ps}

test size-compare-no-line {a bench output without its figures line fails} -body {
    ::vernier::size::compare [file join $cases report.txt] [list [file join $cases stage_empty.txt]]
} -returnCodes error -match glob -result {size: *stage_empty.txt holds no stage bench line}

test size-compare-missing-report {a missing report fails} -body {
    ::vernier::size::compare [file join $cases nosuch.txt] [list [file join $cases stage_typical.txt]]
} -returnCodes error -match glob -result {size: cannot read the sizing report *}

test size-check-limit {the check script fails past its limit and passes inside it} -body {
    set script [file join $root tool check_stage.tcl]
    set report [file join $cases report.txt]
    set bench [file join $cases stage_typical.txt]
    list [catch {exec tclsh $script $report 79 $bench}] [catch {exec tclsh $script $report 81 $bench}]
} -result {1 0}

cleanupTests
