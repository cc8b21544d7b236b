# Runs ngspice decks in their own folders and reads the "name = value" lines they print.

namespace eval ::vernier::spice {}

# Make a run folder with the kit's .spiceinit and the given files copied in.
proc ::vernier::spice::folder {path args} {
    file delete -force $path
    file mkdir $path
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "spice: no kit at $kit"
    }
    file copy [file join $kit libs.tech ngspice .spiceinit] $path

    # One thread per run, since runs go in parallel
    set channel [open [file join $path .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    foreach source $args {
        if {![file readable $source]} {
            error "spice: cannot read $source"
        }
        file copy $source $path
    }
    return $path
}

# Run one deck in batch mode and return a dict of the figures it echoed.
# ngspice can exit 0 after a failed measure, so every name asked for must be printed.
proc ::vernier::spice::run {folder deck names} {
    set log [file join $folder [file rootname [file tail $deck]].out]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    if {$status} {
        error "spice: ngspice failed on $deck, see $log"
    }
    return [figures $log $deck $names]
}

# Read the figures of a finished run from its log.
proc ::vernier::spice::figures {log deck names} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string match "Error*" [string trim $line]]} {
            error "spice: $deck: [string trim $line], see $log"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "spice: $name printed '$value' in $log"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "spice: $deck printed no $name, see $log"
        }
    }
    return $figures
}

# Number of ngspice runs to keep going at once: the cores, at most limit.
proc ::vernier::spice::workers {{limit 4}} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        set cores 1
    }
    return [expr {min($cores, $limit)}]
}

# Run a list of jobs, each a dict of folder, deck and names, with up to
# `workers` ngspice processes at once. Returns the figures of each job in order.
# After a failure no new job is started, the running ones finish, and the first
# failure is raised. done, when given, is called with the job's index and seconds.
proc ::vernier::spice::batch {jobs workers {done {}}} {
    variable state
    set state(next) 0
    set state(running) 0
    set state(failure) ""
    set state(results) [lrepeat [llength $jobs] {}]
    set state(jobs) $jobs
    set state(done) $done

    while {1} {
        while {$state(running) < $workers && $state(next) < [llength $jobs]
               && $state(failure) eq ""} {
            Start $state(next)
            incr state(next)
        }
        if {$state(running) == 0} {
            break
        }
        vwait ::vernier::spice::state(running)
    }
    if {$state(failure) ne ""} {
        error $state(failure)
    }
    return $state(results)
}

proc ::vernier::spice::Start {index} {
    variable state
    set job [lindex $state(jobs) $index]
    set folder [dict get $job folder]
    set deck [dict get $job deck]
    if {![file readable [file join $folder $deck]]} {
        set state(failure) "spice: no deck $deck in $folder"
        return
    }

    # The child takes its working folder from ours at the moment it starts
    set here [pwd]
    cd $folder
    set status [catch {open |[list env PDK=ihp-sg13g2 ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$status} {
        set state(failure) "spice: cannot start ngspice on $deck: $channel"
        return
    }
    fconfigure $channel -blocking 0
    set state(output,$index) ""
    set state(started,$index) [clock milliseconds]
    incr state(running)
    fileevent $channel readable [list ::vernier::spice::Collect $index $channel]
}

proc ::vernier::spice::Collect {index channel} {
    variable state
    append state(output,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} closing]

    # An error in here must not stop the count, or batch would wait forever
    if {[catch {Finish $index $status $closing} message]} {
        Fail $message
    }
    incr state(running) -1
}

proc ::vernier::spice::Finish {index status closing} {
    variable state
    set job [lindex $state(jobs) $index]
    set deck [dict get $job deck]
    set log [file join [dict get $job folder] [file rootname $deck].out]
    set text $state(output,$index)
    unset state(output,$index)
    set output [open $log w]
    puts -nonewline $output $text
    close $output

    if {$status} {
        set reason $closing
        foreach line [split $text \n] {
            if {[string match "Error*" [string trim $line]]} {
                set reason [string trim $line]
                break
            }
        }
        error "spice: ngspice failed on $deck ($reason), see $log"
    }
    lset state(results) $index [figures $log $deck [dict get $job names]]
    if {$state(done) ne ""} {
        set seconds [expr {([clock milliseconds] - $state(started,$index)) / 1000.0}]
        {*}$state(done) $index $seconds
    }
}

proc ::vernier::spice::Fail {message} {
    variable state
    if {$state(failure) eq ""} {
        set state(failure) $message
    }
}
