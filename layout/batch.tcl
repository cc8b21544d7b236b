# Sources the generator named in VERNIER_GENERATOR and exits non-zero on any Tcl error,
# which Magic in batch mode would otherwise report and then exit 0.
if {[catch {source $env(VERNIER_GENERATOR)} message]} {
    puts stderr "layout: $::errorInfo"
    exit 1
}
