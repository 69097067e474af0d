* ----------------------------------------------------------------------
* RENUMBERED.cdl   Test schematic with the ports of FILLBB
* ----------------------------------------------------------------------

.SUBCKT RENUMBERED VDD VSS VBN
.ENDS
