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
