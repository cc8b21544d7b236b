package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {params corners characterise model} {
    source [file join $root tool lib $library.tcl]
}
set cases [file join $root tests cases corners]

proc corner_names {corners} {
    lmap corner $corners {dict get $corner name}
}

# READING
test corners-locked {the locked corners are read with their process, supply and temperature} -body {
    set corners [::vernier::corners::read [file join $root signoff tdc.limits.toml]]
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp]}
} -result {{typical tt 1.2 27} {slow ss 1.08 125} {fast ff 1.32 -40}}

test corners-extra-file {a tool-side corner file adds its corners after the locked ones} -body {
    corner_names [::vernier::corners::read [file join $root signoff tdc.limits.toml] \
        [file join $cases slow_cold.toml]]
} -result {typical slow fast slow_cold}

test corners-select {named corners come back in the order asked} -body {
    set corners [::vernier::corners::read [file join $root signoff tdc.limits.toml]]
    corner_names [::vernier::corners::select $corners {fast typical}]
} -result {fast typical}

test corners-select-unknown {an unknown corner name fails} -body {
    set corners [::vernier::corners::read [file join $root signoff tdc.limits.toml]]
    ::vernier::corners::select $corners {nominal}
} -returnCodes error -result {corners: no corner named nominal}

test corners-section {a corner maps to the kit's model section} -body {
    set corners [::vernier::corners::read [file join $root signoff tdc.limits.toml]]
    lmap corner $corners {::vernier::corners::section $corner 1}
} -result {mos_tt_mismatch mos_ss_mismatch mos_ff_mismatch}

# BAD INPUT
test corners-nokit {a file that names kit nokit fails} -body {
    ::vernier::corners::read [file join $cases nokit.toml]
} -returnCodes error -match glob -result {corners: *nokit.toml:*: corner typical names kit nokit, *}

test corners-corner-nokit {one corner that names kit nokit fails the file} -body {
    ::vernier::corners::read [file join $cases corner_nokit.toml]
} -returnCodes error -match glob -result {*corner elsewhere names kit nokit*}

test corners-no-kit {a file that names no kit fails} -body {
    ::vernier::corners::read [file join $cases no_kit.toml]
} -returnCodes error -match glob -result {*corner typical names no kit}

test corners-garbled {an unparsed line in a corner table fails with its line number} -body {
    ::vernier::corners::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result {corners: *garbled.toml:6: cannot parse 'vdd 1.2'}

test corners-unquoted {an unquoted string value fails} -body {
    ::vernier::corners::read [file join $cases unquoted.toml]
} -returnCodes error -match glob -result {*unquoted.toml:4: cannot parse the value of name}

test corners-no-process {a corner without a process fails} -body {
    ::vernier::corners::read [file join $cases no_process.toml]
} -returnCodes error -match glob -result {*corner has no process}

test corners-twice {two corners of one name fail} -body {
    ::vernier::corners::read [file join $cases twice.toml]
} -returnCodes error -match glob -result {*corner typical is given twice}

test corners-missing-file {a missing file fails} -body {
    ::vernier::corners::read [file join $cases none.toml]
} -returnCodes error -match glob -result {corners: cannot read *none.toml}

# SLOWEST AND FASTEST
test corners-slowest-ascending {slowest pick with delays rising along the list} -body {
    ::vernier::corners::slowest {a 46.1 b 68.6 c 106.9}
} -result c

test corners-slowest-descending {slowest pick with delays falling along the list} -body {
    ::vernier::corners::slowest {c 106.9 b 68.6 a 46.1}
} -result c

test corners-fastest-ascending {fastest pick with delays rising along the list} -body {
    ::vernier::corners::fastest {a 46.1 b 68.6 c 106.9}
} -result a

test corners-fastest-descending {fastest pick with delays falling along the list} -body {
    ::vernier::corners::fastest {c 106.9 b 68.6 a 46.1}
} -result a

test corners-pick-middle {the extreme in the middle of the list is found both ways} -body {
    list [::vernier::corners::slowest {a 50 b 70 c 60}] [::vernier::corners::fastest {a 50 b 40 c 60}]
} -result {b b}

test corners-pick-close {delays 0.1 ps apart are told apart in both orders} -body {
    list [::vernier::corners::slowest {a 70.0 b 70.1}] [::vernier::corners::slowest {b 70.1 a 70.0}] \
        [::vernier::corners::fastest {a 70.0 b 70.1}] [::vernier::corners::fastest {b 70.1 a 70.0}]
} -result {b b a a}

test corners-pick-empty {a pick from no delays fails} -body {
    ::vernier::corners::slowest {}
} -returnCodes error -result {corners: no fitted delays to pick from}

test corners-pick-garbled {a delay that is not a number fails} -body {
    ::vernier::corners::fastest {a 40 b fast}
} -returnCodes error -result {corners: corner b has no usable delay ('fast')}

test corners-pick-zero {a zero delay fails} -body {
    ::vernier::corners::slowest {a 40 b 0}
} -returnCodes error -match glob -result {*corner b has no usable delay*}

# The models of slow and fast are read under each other's names: the picks must
# follow the fitted delays, not the names.
test corners-pick-by-delay {picks follow the fitted delays when the names are swapped} -body {
    set delays [dict create]
    foreach name {fast typical slow} file {slow typical fast} {
        set model [::vernier::model::read [file join $root model $file.tcl]]
        dict set delays $name [::vernier::model::reference_delay $model]
    }
    list [::vernier::corners::slowest $delays] [::vernier::corners::fastest $delays]
} -result {fast slow}

# SPECIFICATION LIMITS
test corners-spec-limit {the bounds of named rows come from the limits file} -body {
    set limits [file join $root signoff tdc.limits.toml]
    list [::vernier::corners::spec_limit $limits trim_step max] \
        [::vernier::corners::spec_limit $limits lsb min] [::vernier::corners::spec_limit $limits lsb max]
} -result {2 8 12}

test corners-spec-limit-missing-row {a row the file lacks fails} -body {
    ::vernier::corners::spec_limit [file join $root signoff tdc.limits.toml] nosuch max
} -returnCodes error -match glob -result {corners: * has no \[\[spec\]\] row named nosuch}

test corners-spec-limit-missing-bound {a bound the row lacks fails} -body {
    ::vernier::corners::spec_limit [file join $root signoff tdc.limits.toml] trim_step min
} -returnCodes error -match glob -result {corners: the trim_step row of * has no numeric min}

test corners-spec-limit-missing-file {a missing file fails} -body {
    ::vernier::corners::spec_limit [file join $root tests cases corners nosuch.toml] trim_step max
} -returnCodes error -match glob -result {corners: cannot read *nosuch.toml}
