# ----------------------------------------------------------------------
# ENDBB.tcl   Magic generator of the ENDBB row end cap
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame ENDBB 3 "ENDCAP PRE" 1

    # row wells from the bar to 0.48 um past the inner side
    wells 1.14 [expr {$width + $extension}]

    # The outer side is x = 0 and the row lies to the right.  The well
    # bar stays 0.39 um plus an active margin of 0.09 um from the next
    # cell's NMOS (nmosi.c), and the nBuLay starts under the bar at
    # 0.24 um so that it encloses that NMOS by 1.24 um (nmosi.b).
    rect nwell  0.00 -$strip_half 1.14 $nwell_top
    rect dnwell 0.24 $nbl_bottom  1.14 $nwell_top
    rect pwell  0.24 $nbl_bottom  1.14 -$strip_half
    nwell_port 1

    save cells/ENDBB/ENDBB.tcl
}
