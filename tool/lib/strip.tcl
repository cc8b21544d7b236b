# Reads the strip figures of the sizing report and of the strip bench, and times the strip.

namespace eval ::vernier::strip {
    variable compared {energy_out_pj energy_cal_pj energy_in_pj span_ns}
    variable summarised {energy_out_pj energy_cal_pj energy_in_pj cal_code span_ns}
}

# Check that every figure named is there and numeric.
proc ::vernier::strip::Require {values names source} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "strip: $source has no $name"
        }
        if {![string is double -strict [dict get $values $name]]} {
            error "strip: $source has a non-numeric $name ('[dict get $values $name]')"
        }
    }
}

# Figures of each corner in the sizing report, from lines such as
# "strip typical: energy_out_pj=2.512 energy_cal_pj=2.803 ... loss_ps=14.2".
proc ::vernier::strip::report {path} {
    variable compared
    set text [::vernier::params::text $path "strip: cannot read the sizing report $path"]
    set corners [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "strip*" $line]} {
            continue
        }
        if {![regexp {^strip (\w+): (\w+=\S+(?: \w+=\S+)*)$} $line -> corner figures]} {
            error "strip: $path:$number: garbled strip line '$line'"
        }
        if {[dict exists $corners $corner]} {
            error "strip: $path:$number: a second strip line for $corner"
        }
        set values [dict create]
        foreach pair [split $figures " "] {
            regexp {^(\w+)=(\S+)$} $pair -> name value
            if {![string is double -strict $value]} {
                error "strip: $path:$number: $name has no numeric value ('$value')"
            }
            dict set values $name $value
        }
        Require $values $compared "$path:$number"
        dict set corners $corner $values
    }
    return $corners
}

# Corner and figures of one strip bench output, from signoff's line
# "strip typical: name=value, name=value, ...". A figure printed more than once
# shows as a range (low..high), which is kept as text and fails where it is needed.
proc ::vernier::strip::bench {path} {
    set text [::vernier::params::text $path "strip: cannot read the strip bench output $path"]
    set lines [regexp -all -inline -line {^strip .*$} $text]
    if {[llength $lines] == 0} {
        error "strip: $path holds no strip bench line"
    }
    if {[llength $lines] > 1} {
        error "strip: $path holds more than one strip bench line"
    }
    set line [lindex $lines 0]
    if {![regexp {^strip (\w+): (\w+=\S+(?:, \w+=\S+)*)$} $line -> corner figures]} {
        error "strip: $path: garbled strip bench line '$line'"
    }
    set values [dict create]
    foreach pair [split [string map {", " \n} $figures] \n] {
        regexp {^(\w+)=(\S+)$} $pair -> name value
        dict set values $name $value
    }
    return [list $corner $values]
}

# The line the Makefile prints for one corner.
proc ::vernier::strip::summary {path} {
    variable summarised
    lassign [bench $path] corner values
    Require $values $summarised $path
    return "strip $corner: [join [lmap name $summarised {string cat $name = [dict get $values $name]}] {, }]"
}

# Rows {corner figure predicted simulated error_pct} of the report against each
# bench output. The report's other corners (the crossings) are not compared.
proc ::vernier::strip::compare {report benches} {
    variable compared
    set predicted [report $report]
    set rows {}
    set seen {}
    foreach path $benches {
        lassign [bench $path] corner values
        Require $values $compared $path
        if {$corner in $seen} {
            error "strip: two bench outputs for $corner"
        }
        lappend seen $corner
        if {![dict exists $predicted $corner]} {
            error "strip: the sizing report has no strip line for $corner"
        }
        foreach figure $compared {
            set value [dict get $predicted $corner $figure]
            set simulated [dict get $values $figure]
            if {$simulated == 0} {
                error "strip: $path has $figure = 0, which gives no error"
            }
            lappend rows [list $corner $figure $value $simulated \
                [expr {100.0 * ($value - $simulated) / $simulated}]]
        }
    }
    return $rows
}

# The row with the largest error either way; the first of equals.
proc ::vernier::strip::worst {rows} {
    set worst {}
    foreach row $rows {
        if {$worst eq "" || abs([lindex $row 4]) > abs([lindex $worst 4])} {
            set worst $row
        }
    }
    return $worst
}

# BENCHMARK
# One 10 ns transient of the strip bench's circuit, all bits out, at tt, 1.2 V and
# 27 C, with the bench's step. Returns cpu_s, simulated_ns, timepoints, and the
# devices and parasitics of the 16 stages.
# The deck's circuit holds copies instances of the netlist's cell.
proc ::vernier::strip::benchmark {deck netlist folder {copies 16}} {
    set devices 0
    set parasitics 0
    foreach line [split [::vernier::params::text $netlist "strip: cannot read $netlist"] \n] {
        switch -regexp -- $line {
            {^[XxMm]} { incr devices }
            {^[RrCc]} { incr parasitics }
        }
    }
    if {$devices == 0} {
        error "strip: no devices in $netlist"
    }
    set source [::vernier::params::text $deck "strip: cannot read $deck"]
    set control [string first "\n.control" $source]
    if {$control < 0} {
        error "strip: $deck has no .control section"
    }

    # Circuit of the bench under the typical corner's models
    set folder [file normalize $folder]
    ::vernier::spice::folder $folder $netlist
    set lines [split [string range $source 0 $control] \n]
    set channel [open [file join $folder strip_bench.sp] w]
    puts $channel [join [list "* [file rootname [file tail $deck]] benchmark: one transient at tt" \
        ".lib cornerMOSlv.lib mos_tt" ".include [file tail $netlist]" ".param vdd=1.2" ".temp 27" \
        {*}[lrange $lines 1 end]] \n]

    # ngspice counts the analysis time in CPU seconds (getrusage)
    puts $channel [join [list .control "set num_threads=1" "save v(q15)" \
        "tran 5p 10n" "rusage time" "rusage accept" \
        "let simulated_ns = time\[length(time) - 1\]*1e9" \
        {echo "simulated_ns = $&simulated_ns"} .endc .end] \n]
    close $channel

    set figures [::vernier::spice::run $folder strip_bench.sp simulated_ns]
    set log [file join $folder strip_bench.out]
    set text [::vernier::params::text $log "strip: cannot read $log"]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)$} $text -> seconds]
        || ![regexp -line {^Accepted timepoints = (\d+)$} $text -> timepoints]} {
        error "strip: ngspice printed no analysis time or timepoints, see $log"
    }
    return [dict create cpu_s $seconds simulated_ns [dict get $figures simulated_ns] \
        timepoints $timepoints devices [expr {$copies * $devices}] parasitics [expr {$copies * $parasitics}]]
}
