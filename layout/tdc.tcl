source [file join $env(VERNIER_ROOT) layout lib.tcl]

if {[file exists tdc.mag]} {
    error "layout: [pwd] holds an earlier tdc.mag; start from an empty folder"
}
set stages 16
set bits [param trim_bits]

# CELLS
# Each cell comes from its own generator's GDS. The kit's device cells are named
# after their parameters, so a device that two cells share is read twice alike.
set cells {rdc build/layout-rdc start_unit build/layout-start_unit vernier_stage build/layout}
dict for {cell folder} $cells {
    gds read [file join $root build gds $cell.gds]
}

# Labels of a cell from the .mag that its generator saved beside the GDS, each as
# layer and box in um.
proc cell_labels {path} {
    set text [::vernier::params::text $path "layout: cannot read $path"]
    if {![regexp {magscale 1 2} $text]} {
        error "layout: $path is not in the half-nanometre scale this generator reads"
    }
    set labels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            dict set labels $name [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]]
        }
    }
    return $labels
}

# Width of a cell from the vss rail's label, which spans it.
proc cell_width {labels cell} {
    if {![dict exists $labels vss]} {
        error "layout: $cell has no vss label"
    }
    return [lindex [dict get $labels vss] 3]
}

set labels [dict create]
set widths [dict create]
dict for {cell folder} $cells {
    dict set labels $cell [cell_labels [file join $root $folder $cell.mag]]
    dict set widths $cell [cell_width [dict get $labels $cell] $cell]
}

# PLACEMENT
# One row: the reference chain, the start unit and the strip of stages, abutted, so
# that both chains run side by side through every stage.
load tdc -silent
snap internal
dict for {name value} [row_plan] {
    set $name $value
}
# Each cell's origin goes on the row's origin line; getcell alone would place the
# lower left corner of its bounding box there, which the taps drop below y = 0.
proc place {cell x} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] 0
}
set strip [lrepeat $stages vernier_stage]
set x 0.0
set origins [dict create]
set stage_origins {}
foreach cell [list rdc start_unit {*}$strip] {
    if {[string match vernier_stage* $cell]} {
        lappend stage_origins [list $cell $x]
    } else {
        dict set origins $cell $x
    }
    place $cell $x
    set x [expr {$x + [dict get $widths $cell]}]
}
set width $x

# LABELS
# Every port is labelled on a piece of metal drawn in the top cell over the cell's
# own pin, and so is every chain net between cells, so that a bench can probe it by
# name.
proc top_label {cell origin name net {direction ""}} {
    lassign [dict get $::labels $cell $name] layer x0 y0 x1 y1
    set x0 [expr {$origin + $x0}]
    set x1 [expr {$origin + $x1}]
    rect $layer $x0 $y0 $x1 $y1
    if {$direction eq ""} {
        inner_label $net $layer $x0 $y0 $x1 $y1
        return
    }
    switch $net {
        vdd {set use power}
        vss {set use ground}
        default {set use signal}
    }
    pin $net $layer $x0 $y0 $x1 $y1 $use $direction
}

set rdc_x [dict get $origins rdc]
set unit_x [dict get $origins start_unit]
foreach name {start stop cal rdc_cal cal_edge sample_clk clear} {
    top_label start_unit $unit_x $name $name input
}
for {set bit 0} {$bit < [param rdc_bits]} {incr bit} {
    top_label rdc $rdc_x rdcb$bit rdcb$bit input
}
set index 0
foreach stage $stage_origins {
    for {set bit 0} {$bit < $bits} {incr bit} {
        top_label {*}$stage trimb$bit trimb${index}_$bit input
    }
    incr index
}
set index 0
foreach stage $stage_origins {
    top_label {*}$stage q q$index output
    incr index
}
foreach name {cal_start_q cal_stop_q} {
    top_label start_unit $unit_x $name $name output
}
foreach name {vdd vss} {
    lassign [dict get $labels rdc $name] layer - y0 - y1
    rect $layer 0 $y0 $width $y1
    pin $name $layer 0 $y0 $width $y1 [expr {$name eq "vdd" ? "power" : "ground"}] inout
}

# Chain nets: each stage's inputs, the last stage's outputs, and the reference
# chain's input and output where it meets the start unit.
set index 0
foreach stage $stage_origins {
    top_label {*}$stage s_in s$index
    top_label {*}$stage f_in f$index
    incr index
}
top_label {*}[lindex $stage_origins end] s_out s$stages
top_label {*}[lindex $stage_origins end] f_out f$stages
top_label start_unit $unit_x rdc_in rdc_in
top_label start_unit $unit_x rdc_out rdc_out

# CHECK AND WRITE
check_drc tdc $width
cd $out
save tdc
gds write tdc
quit -noprompt
