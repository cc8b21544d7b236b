# The kit rc finds its own files through env(PDK), and this project is on SG13G2 only.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
