* ----------------------------------------------------------------------
* NOLABEL.cdl   Test schematic with the ports of FILLBB
* ----------------------------------------------------------------------

.SUBCKT NOLABEL VDD VSS VBN
.ENDS
