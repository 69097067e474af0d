# ----------------------------------------------------------------------
# TAPBB.tcl   Magic generator of the TAPBB well tie
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame TAPBB 2 "CORE WELLTAP" 1
    row_wells
    nwell_port 1

    # ptap1 to VBN through Via1 to the track
    rect ptap   0.23 0.90 0.73 1.40
    contact ptapc 0.40 1.07
    rect metal1 0.37 0.48 0.59 1.28

    # Magic writes a Via1 cut only in a drawn area of 0.20 or more.
    rect via1   0.38 0.53 0.58 0.73

    # ntap1 to VDD
    rect ntap   0.23 4.10 0.73 4.60
    contact ntapc 0.40 4.27
    rect metal1 0.37 4.22 0.59 5.04

    # The pSD hint stops 0.03 um below the ntap (pSD.d1).
    psd_hint 0.0 2.40 0.96 4.07

    save cells/TAPBB/TAPBB.tcl
}
