# ----------------------------------------------------------------------
# INVBB_1.tcl   Magic generator of the INVBB_1 layout
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame INVBB_1 3 CORE 3
    row_wells
    nwell_port 3

    # devices: NMOS 0.74 um, PMOS 1.20 um, one gate
    rect ndiff 0.30 0.76 1.11 1.50
    rect pdiff 0.30 2.71 1.11 3.91
    rect poly  0.64 0.58 0.77 4.09
    rect poly  0.33 1.95 0.77 2.25

    # contacts
    foreach y {0.88 1.22} {
        contact ndc 0.37 $y
        contact ndc 0.88 $y
    }
    foreach y {2.94 3.28 3.62} {
        contact pdc 0.37 $y
        contact pdc 0.88 $y
    }
    contact pc 0.40 2.02

    # straps to the rails
    rect metal1 0.37 0.00 0.53 1.43
    rect metal1 0.37 2.89 0.53 5.04

    # pins
    pin A 1 signal input  metal1 0.37 1.61 0.59 2.71
    pin Y 2 signal output metal1 0.85 0.83 1.07 3.83

    save cells/INVBB_1/INVBB_1.tcl
}
