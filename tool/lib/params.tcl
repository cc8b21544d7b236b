# Reader for design/*.params: one "name value" pair a line, # starts a comment.

namespace eval ::vernier::params {}

# The whole text of a file, or an error with the given message when it can't be read.
proc ::vernier::params::text {path message} {
    if {![file readable $path]} {
        error $message
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc ::vernier::params::read {path} {
    set text [::vernier::params::text $path "params: cannot read $path"]

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim [lindex [split $line #] 0]]
        if {$body eq ""} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S+)$} $body -> name value]} {
            error "params: $path:$number: expected 'name value', got '$body'"
        }
        if {![string is double -strict $value]} {
            error "params: $path:$number: $name has no numeric value ('$value')"
        }
        if {[dict exists $values $name]} {
            error "params: $path:$number: $name is given twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "params: $path holds no values"
    }
    return $values
}

# Look up one value and fail on a name the file does not hold.
proc ::vernier::params::get {values name} {
    if {![dict exists $values $name]} {
        error "params: no value for $name"
    }
    return [dict get $values $name]
}
