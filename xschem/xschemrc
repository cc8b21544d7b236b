# The kit rc finds its own files through env(PDK), and this project is on SG13G2 only.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem

# DEVICE SIZES
# Instance attributes read the tdc array through tcleval() when the netlist is
# written. An error here leaves the array unset, so every size comes out as '?'.
source $project_dir/tool/lib/params.tcl
set sizes [::vernier::params::read $project_dir/design/tdc.params]
if {[::vernier::params::get $sizes trim_bits] != 6} {
    error "xschemrc: trim_bank.sch draws 6 trim bits, tdc.params asks for [dict get $sizes trim_bits]"
}
array set tdc $sizes
