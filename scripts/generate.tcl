# ----------------------------------------------------------------------
# generate.tcl   Runs one cell's Magic layout generator
# ----------------------------------------------------------------------

if {![info exists ::env(GENERATOR)] || ![file isfile $::env(GENERATOR)]} {
    puts stderr "generate: set GENERATOR to a cell's generator script"
    exit 1
}
if {[catch {source $::env(GENERATOR)} message]} {
    puts stderr "generate: $::env(GENERATOR): $message"
    exit 1
}
exit 0
