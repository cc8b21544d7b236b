package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params spice corners characterise model} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

# POINTS LEFT OUT OF THE FIT
# Stages that the fit never sees. The design point's figures for an earlier design
# were looked at while the model form was chosen. The fit takes single inverters at
# L 0.13, 0.2, 0.27 and 0.35 into linear capacitors, and gate loads of 0.5/1, 2/1,
# 4/4 and 16/8 um (W/fingers) at L 0.13, 0.22 and 0.35, none of the loads below; the
# stage of its mismatch sample gives only the sigma. Each point overrides values of design/tdc.params. "design" is the stage
# of design/tdc.params itself, simulated on its xschem netlist. "between" puts the slow
# chain at L 0.23, between two characterised lengths, so that the interpolation is held
# against ngspice whatever the design point becomes.

# Trim bits of 2^b units, each in as few fingers as keep within 2.4 um
proc trim_bank {unit length bits} {
    set values [dict create trim_bits $bits trim_l $length]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set width [expr {(1 << $bit) * $unit}]
        set fingers [expr {int(ceil($width / 2.4 - 1e-9))}]
        dict set values trim_w$bit [format %.2f [expr {$width / $fingers}]]
        dict set values trim_ng$bit $fingers
    }
    return $values
}

set checkPoints [list \
    design  {} \
    narrow  [dict merge {slow_wn 0.75 slow_wp 1.5 slow_l 0.13 fast_wn 0.75 fast_wp 1.5 fast_l 0.13
             slow_load_w 16 slow_load_ng 4 slow_load_l 0.13} [trim_bank 0.4 0.13 6]] \
    wide    [dict merge {slow_wn 1.5 slow_wp 3.0 slow_l 0.13 fast_wn 1.5 fast_wp 3.0 fast_l 0.13
             slow_load_w 45 slow_load_ng 12 slow_load_l 0.13} [trim_bank 0.5 0.3 6]] \
    skewed  [dict merge {slow_wn 1.2 slow_wp 1.8 slow_l 0.13 fast_wn 0.8 fast_wp 2.0 fast_l 0.13
             slow_load_w 20 slow_load_ng 6 slow_load_l 0.18} [trim_bank 0.3 0.22 6]] \
    minimum [dict merge {slow_wn 0.5 slow_wp 1.0 slow_l 0.13 fast_wn 0.5 fast_wp 1.0 fast_l 0.13
             slow_load_w 8 slow_load_ng 2 slow_load_l 0.13} [trim_bank 0.3 0.13 5]] \
    long    [dict merge {slow_wn 1.0 slow_wp 2.0 slow_l 0.35 fast_wn 1.5 fast_wp 3.0 fast_l 0.13
             slow_load_w 0 slow_load_ng 0 slow_load_l 0.13} [trim_bank 0.3 0.27 6]] \
    between [dict merge {slow_wn 1.0 slow_wp 2.0 slow_l 0.23 fast_wn 1.5 fast_wp 3.0 fast_l 0.13
             slow_load_w 0 slow_load_ng 0 slow_load_l 0.13} [trim_bank 0.45 0.2 6]]]
set checkLimit 15.0

# Run the stage check deck of every point at one corner and return one line a
# chain: corner, point, chain, predicted ps, simulated ps, error %.
proc model_check {cornerName} {
    global root checkPoints
    set corner [::vernier::corners::select \
        [::vernier::corners::read [file join $root signoff tdc.limits.toml]] $cornerName]
    set corner [lindex $corner 0]
    set model [::vernier::model::read [file join $root model $cornerName.tcl]]
    set design [::vernier::params::read [file join $root design tdc.params]]
    set jobs {}
    set predictions {}
    foreach {point overrides} $checkPoints {
        set params [dict merge $design $overrides]
        set folder [file join $root build model_check ${cornerName}_$point]
        ::vernier::spice::folder $folder
        if {$point eq "design"} {
            set netlist [file join $root build xschem vernier_stage.spice]
            if {![file readable $netlist]} {
                error "model check: no $netlist; run make first"
            }
            file copy $netlist [file join $folder stage.spice]
        } else {
            ::vernier::characterise::write [file join $folder stage.spice] \
                [::vernier::characterise::stage_netlist $params]
        }
        set values [::vernier::characterise::corner_values $corner [dict get $params slow_l]]
        dict set values DRIVER_WN [dict get $params slow_wn]
        dict set values DRIVER_WP [dict get $params slow_wp]
        dict set values TRIM_LINES [::vernier::characterise::trim_lines $params]
        dict set values STOP 4n
        ::vernier::characterise::write [file join $folder stage_check.sp] \
            [::vernier::characterise::template stage_check.sp $values]
        lappend jobs [dict create folder $folder deck stage_check.sp names {slow_ps fast_ps}]
        lappend predictions [::vernier::model::stage $model $params]
    }

    set lines {}
    foreach {point -} $checkPoints figures [::vernier::spice::batch $jobs 2] \
            predicted $predictions {
        foreach chain {slow fast} {
            set simulated [dict get $figures ${chain}_ps]
            set value [dict get $predicted $chain]
            set error [expr {100.0 * ($value - $simulated) / $simulated}]
            lappend lines [list $cornerName $point $chain $value $simulated $error]
        }
    }
    return $lines
}

# Print the lines and return the points above the limit.
proc model_check_misses {lines} {
    global checkLimit
    set misses {}
    foreach line $lines {
        lassign $line corner point chain value simulated error
        puts [format "model check %-8s %-8s %-5s predicted %6.1f ps  simulated %6.1f ps  error %+5.1f%%" \
            $corner $point $chain $value $simulated $error]
        if {abs($error) > $checkLimit} {
            lappend misses "$point $chain [format %+.1f%% $error]"
        }
    }
    return $misses
}

foreach cornerName {typical slow fast} {
    test model-check-$cornerName "predicted stage delays within $checkLimit% at $cornerName" -body {
        model_check_misses [model_check $cornerName]
    } -result {}
}

# FO4 HAND CHECK
# The fanout-of-four delay written out from the fitted logical-effort terms,
# against a direct run. A 1:1 inverter is checked as well, because its rising
# edge is far slower than its falling one, so a swapped edge shows.
proc fo4_by_hand {model wn wp} {
    set input 18.0
    set slews [dict create rise $input fall $input]
    for {set step 0} {$step < 20} {incr step} {
        foreach edge {fall rise} other {rise fall} {
            # D = W (W / Wb)^exponent, Wb the basis inverter's 0.5 um nmos or 1.0 um pmos
            set width [expr {$edge eq "fall" ? $wn : $wp}]
            set basis [expr {$edge eq "fall" ? 0.5 : 1.0}]
            set drive [expr {$width * ($width / $basis) ** [dict get $model drive_${edge}_exponent]}]
            set against [expr {$edge eq "fall" ? $wp : $wn}]
            set s [dict get $slews $other]
            set node [dict get $slews $edge]
            foreach window {delay slew} {
                set prefix inverter_${window}_$edge
                set load($window) [expr {4 * (
                    ([dict get $model ${prefix}_n] + [dict get $model ${prefix}_n_slew] * $node) * $wn
                    + ([dict get $model ${prefix}_p] + [dict get $model ${prefix}_p_slew] * $node) * $wp)}]
            }
            set t0 [expr {[dict get $model delay_${edge}_tau] * $load(delay) / $drive
                + [dict get $model delay_${edge}_parasitic]
                + [dict get $model delay_${edge}_opposite] * $against / $drive}]
            set delay($edge) [expr {sqrt($t0 * $t0 + [dict get $model delay_${edge}_slew] * $t0 * $s
                + [dict get $model delay_${edge}_slew2] * $s * $s)}]
            dict set next $edge [expr {[dict get $model slew_${edge}_tau] * $load(slew) / $drive
                + [dict get $model slew_${edge}_parasitic]
                + [dict get $model slew_${edge}_opposite] * $against / $drive
                + [dict get $model slew_${edge}_input] * $s}]
        }
        set slews $next
    }
    return [list $delay(fall) $delay(rise)]
}

proc fo4_run {cornerName wn wp} {
    global root
    set corner [lindex [::vernier::corners::select \
        [::vernier::corners::read [file join $root signoff tdc.limits.toml]] $cornerName] 0]
    set values [::vernier::characterise::corner_values $corner 0.13]
    dict set values WN $wn
    dict set values WP $wp
    dict set values WN4 [expr {4 * $wn}]
    dict set values WP4 [expr {4 * $wp}]
    set folder [::vernier::spice::folder [file join $root build model_check fo4_${cornerName}_${wn}_$wp]]
    ::vernier::characterise::write [file join $folder fo4.sp] \
        [::vernier::characterise::template fo4.sp $values]
    set figures [::vernier::spice::run $folder fo4.sp {fo4_fall_ps fo4_rise_ps}]
    return [list [dict get $figures fo4_fall_ps] [dict get $figures fo4_rise_ps]]
}

foreach cornerName {typical slow fast} {
    foreach {wn wp} {0.5 1.0 1.0 1.0} {
        test fo4-hand-$cornerName-$wn-$wp "FO4 of a $wn/$wp inverter from the fitted terms within 10% of a direct run" -body {
            set model [::vernier::model::read [file join $root model $cornerName.tcl]]
            lassign [fo4_by_hand $model $wn $wp] fall rise
            lassign [fo4_run $cornerName $wn $wp] simulatedFall simulatedRise
            set fallError [expr {100.0 * ($fall - $simulatedFall) / $simulatedFall}]
            set riseError [expr {100.0 * ($rise - $simulatedRise) / $simulatedRise}]
            puts [format "FO4 %s %s/%s  fall %.1f ps from the fitted terms, %.1f simulated (%+.1f%%)  rise %.1f, %.1f (%+.1f%%)" \
                $cornerName $wn $wp $fall $simulatedFall $fallError $rise $simulatedRise $riseError]
            list [expr {abs($fallError) <= 10}] [expr {abs($riseError) <= 10}]
        } -result {1 1}
    }
}

test fo4-tool-agrees {the tool's FO4 equals the hand calculation} -body {
    set model [::vernier::model::read [file join $root model typical.tcl]]
    lassign [fo4_by_hand $model 0.5 1.0] fall rise
    lassign [::vernier::model::fo4 $model] toolFall toolRise
    list [expr {abs($toolFall / $fall - 1) < 0.005}] [expr {abs($toolRise / $rise - 1) < 0.005}]
} -result {1 1}
