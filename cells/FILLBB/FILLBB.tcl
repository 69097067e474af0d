# ----------------------------------------------------------------------
# FILLBB.tcl   Magic generator of the FILLBB row fill
# ----------------------------------------------------------------------

source scripts/template.tcl

namespace eval template {
    frame FILLBB 1 "CORE SPACER" 1
    row_wells
    nwell_port 1

    save cells/FILLBB/FILLBB.tcl
}
