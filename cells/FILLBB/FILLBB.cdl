* ----------------------------------------------------------------------
* FILLBB.cdl   Schematic of the row fill
* ----------------------------------------------------------------------

.SUBCKT FILLBB VDD VSS VBN
*.PININFO VDD:B VSS:B VBN:B
.ENDS
