# ----------------------------------------------------------------------
# cells.tcl   Made-up RCSWITCH cell for characterise.test
# ----------------------------------------------------------------------

namespace eval cells {
    variable table [dict create]
}

proc cells::define {name body} {
    variable table
    dict set table $name $body
}

# ----------------------------------------------------------------------
# RCSWITCH
# ----------------------------------------------------------------------

# Inputs A S.  Both arcs hold S low in one state and high in the other,
# in the two orders; the state with S high is the slow one.
cells::define RCSWITCH {
    ports    {A S Y}
    inputs   {A S}
    outputs  {Y}
    supplies {VDD VSS VBN}
    function {Y !A}
    arcs {
        A.Y.fall.low_first  {related A output Y edge fall when "" states {{00} {01}}}
        A.Y.fall.high_first {related A output Y edge fall when "" states {{01} {00}}}
    }
}
