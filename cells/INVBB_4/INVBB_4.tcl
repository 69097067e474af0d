# ----------------------------------------------------------------------
# INVBB_4.tcl   Magic generator of the INVBB_4 layout
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame INVBB_4 6 CORE 3
    row_wells
    nwell_port 3

    # devices: four fingers of NMOS 0.74 um and PMOS 1.20 um
    rect ndiff 0.27 0.76 2.61 1.50
    rect pdiff 0.27 2.71 2.61 3.91
    foreach x {0.61 1.12 1.63 2.14} {
        rect poly $x 0.58 [expr {$x + 0.13}] 4.09
    }
    rect poly 0.33 1.95 2.27 2.25

    # contacts; sources at 0.34, 1.36 and 2.38, drains at 0.85 and 1.87
    foreach x {0.34 0.85 1.36 1.87 2.38} {
        foreach y {0.88 1.22} {
            contact ndc $x $y
        }
        foreach y {2.94 3.28 3.62} {
            contact pdc $x $y
        }
    }
    contact pc 0.40 2.02

    # straps to the rails
    foreach x {0.34 1.36 2.38} {
        rect metal1 $x 0.00 [expr {$x + 0.16}] 1.43
        rect metal1 $x 2.89 [expr {$x + 0.16}] 5.04
    }

    # output drains joined across the middle
    rect metal1 0.85 0.83 1.07 3.83
    rect metal1 1.81 0.83 2.03 3.83

    # pins
    pin A 1 signal input  metal1 0.37 1.61 0.59 2.71
    pin Y 2 signal output metal1 0.85 1.95 2.03 2.25

    save cells/INVBB_4/INVBB_4.tcl
}
