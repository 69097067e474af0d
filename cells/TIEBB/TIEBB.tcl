# ----------------------------------------------------------------------
# TIEBB.tcl   Magic generator of the TIEBB tie cell
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame TIEBB 4 CORE 3
    row_wells
    nwell_port 3

    # devices: LO pull-down and the diode on one NMOS strip, HI pull-up
    rect ndiff 0.33 0.76 1.67 1.50
    rect pdiff 0.84 2.71 1.67 3.67
    rect poly  0.67 0.58 0.80 2.03
    rect poly  0.72 1.73 1.02 2.03
    rect poly  1.20 0.58 1.33 3.85
    rect poly  1.20 1.68 1.67 1.98

    # contacts
    foreach x {0.40 0.91 1.44} {
        foreach y {0.88 1.22} {
            contact ndc $x $y
        }
    }
    foreach x {0.91 1.44} {
        foreach y {2.94 3.28} {
            contact pdc $x $y
        }
    }
    contact pc 0.79 1.80
    contact pc 1.44 1.75

    # straps to the rails
    rect metal1 0.88 0.00 1.07 1.43
    rect metal1 1.44 2.89 1.60 5.04

    # diode node
    rect metal1 1.44 0.83 1.60 1.96

    # pins
    pin HI 1 signal output metal1 0.85 1.75 1.07 3.49
    rect metal1 0.79 1.75 1.07 2.01
    pin LO 2 signal output metal1 0.37 0.83 0.59 4.00

    save cells/TIEBB/TIEBB.tcl
}
