# ----------------------------------------------------------------------
# ENDBB.tcl   Magic generator of the ENDBB row end cap
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame ENDBB 3 "ENDCAP PRE" 1

    # The outer side is x = 0 and the row lies to the right.  The well
    # bar stays 0.39 um plus an active margin of 0.09 um from the next
    # cell's NMOS (nmosi.c), and the nBuLay starts under the bar at
    # 0.24 um so that it encloses that NMOS by 1.24 um (nmosi.b).
    rect dnwell 0.24 -0.62 1.92 5.35
    rect nwell  0.00 -0.31 1.14 5.35
    rect nwell  1.14 -0.31 1.92 0.31
    rect nwell  1.14  2.40 1.92 5.35
    rect pwell  1.14  0.31 1.92 2.40
    rect pwell  0.24 -0.62 1.92 -0.31
    well_label VBN pwell 1.14  0.31 1.92 2.40
    well_label VBN pwell 0.24 -0.62 1.92 -0.31
    nwell_port 1

    save cells/ENDBB/ENDBB.tcl
}
