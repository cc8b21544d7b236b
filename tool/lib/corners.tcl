# Corners from the [[corner]] tables of limits files, and the slowest and fastest picks.

namespace eval ::vernier::corners {
    variable kit ihp-sg13g2
    variable processes {tt ss ff sf fs}
    variable keys {name process vdd temp res cap kit}
}

# Read the corners of one or more files into a list of dicts. Only [[corner]]
# tables and the top-level kit are read. Every line inside a corner table must parse.
proc ::vernier::corners::read {args} {
    variable kit
    variable processes
    variable keys
    set corners {}
    set names {}
    foreach path $args {
        set text [::vernier::params::text $path "corners: cannot read $path"]

        set fileKit ""
        set table top
        set found {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set body [string trim [Uncomment $line]]
            if {$body eq ""} {
                continue
            }
            if {[string index $body 0] eq "\["} {
                if {$table eq "corner"} {
                    lappend found [list $corner $start]
                }
                set table [expr {$body eq {[[corner]]} ? "corner" : "other"}]
                set corner [dict create]
                set start $number
                continue
            }
            if {$table eq "other"} {
                continue
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $body -> key value]} {
                error "corners: $path:$number: cannot parse '$body'"
            }
            set value [Value $value]
            if {$value eq ""} {
                error "corners: $path:$number: cannot parse the value of $key"
            }
            if {$table eq "top"} {
                if {$key eq "kit"} {
                    set fileKit [lindex $value 0]
                }
                continue
            }
            if {$key ni $keys} {
                error "corners: $path:$number: unknown corner key $key"
            }
            if {[dict exists $corner $key]} {
                error "corners: $path:$number: $key is given twice"
            }
            dict set corner $key [lindex $value 0]
        }
        if {$table eq "corner"} {
            lappend found [list $corner $start]
        }
        if {[llength $found] == 0} {
            error "corners: $path has no \[\[corner\]\] table"
        }

        foreach entry $found {
            lassign $entry corner start
            set where "$path:$start"
            foreach key {name process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "corners: $where: corner has no $key"
                }
            }
            set name [dict get $corner name]
            if {![dict exists $corner kit]} {
                dict set corner kit $fileKit
            }
            set cornerKit [dict get $corner kit]
            if {$cornerKit eq ""} {
                error "corners: $where: corner $name names no kit"
            }
            if {$cornerKit ne $kit} {
                error "corners: $where: corner $name names kit $cornerKit, but the tool only drives $kit"
            }
            if {[dict get $corner process] ni $processes} {
                error "corners: $where: corner $name has unknown process [dict get $corner process]"
            }
            foreach key {vdd temp} {
                if {![string is double -strict [dict get $corner $key]]} {
                    error "corners: $where: corner $name has no numeric $key"
                }
            }
            if {[dict get $corner vdd] <= 0} {
                error "corners: $where: corner $name has vdd [dict get $corner vdd]"
            }
            if {$name in $names} {
                error "corners: $where: corner $name is given twice"
            }
            lappend names $name
            lappend corners $corner
        }
    }
    return $corners
}

# Pick the named corners, in the order asked, or all of them when none is named.
proc ::vernier::corners::select {corners wanted} {
    if {[llength $wanted] == 0} {
        return $corners
    }
    set picked {}
    foreach name $wanted {
        set match {}
        foreach corner $corners {
            if {[dict get $corner name] eq $name} {
                set match $corner
            }
        }
        if {$match eq ""} {
            error "corners: no corner named $name"
        }
        lappend picked $match
    }
    return $picked
}

# The kit's model section of a corner's process.
proc ::vernier::corners::section {corner {mismatch 0}} {
    set section mos_[dict get $corner process]
    if {$mismatch} {
        append section _mismatch
    }
    return $section
}

# SLOWEST AND FASTEST
# delays is a dict of corner name to a fitted delay. A tie goes to the corner
# listed first.
proc ::vernier::corners::slowest {delays} {
    return [Pick $delays >]
}

proc ::vernier::corners::fastest {delays} {
    return [Pick $delays <]
}

proc ::vernier::corners::Pick {delays order} {
    if {[dict size $delays] == 0} {
        error "corners: no fitted delays to pick from"
    }
    set best ""
    dict for {name delay} $delays {
        if {![string is double -strict $delay] || $delay <= 0} {
            error "corners: corner $name has no usable delay ('$delay')"
        }
        if {$best eq "" || ($order eq ">" ? $delay > $bestDelay : $delay < $bestDelay)} {
            set best $name
            set bestDelay $delay
        }
    }
    return $best
}

# HELPERS
proc ::vernier::corners::Uncomment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# A quoted string or a number, returned as a one-element list; "" when neither.
proc ::vernier::corners::Value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return [list $string]
    }
    if {[string is double -strict $text]} {
        return [list $text]
    }
    if {$text in {true false}} {
        return [list $text]
    }
    return ""
}

# LIMITS
# The bound `key` (min or max) of the [[spec]] table named `name` in a limits file.
proc ::vernier::corners::spec_limit {path name key} {
    set text [::vernier::params::text $path "corners: cannot read $path"]
    set table ""
    set rowName ""
    set found ""
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set body [string trim [Uncomment $line]]
        if {$body eq ""} {
            continue
        }
        if {[string index $body 0] eq "\["} {
            if {$table eq "spec" && $rowName eq $name} {
                break
            }
            set table [expr {$body eq {[[spec]]} ? "spec" : "other"}]
            set rowName ""
            set found ""
            continue
        }
        if {$table ne "spec" || ![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $body -> field value]} {
            continue
        }
        if {$field eq "name"} {
            set rowName [lindex [Value $value] 0]
        } elseif {$field eq $key} {
            set found [lindex [Value $value] 0]
        }
    }
    if {$table ne "spec" || $rowName ne $name} {
        error "corners: $path has no \[\[spec\]\] row named $name"
    }
    if {![string is double -strict $found]} {
        error "corners: the $name row of $path has no numeric $key"
    }
    return $found
}
