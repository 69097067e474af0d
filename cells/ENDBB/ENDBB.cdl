* ----------------------------------------------------------------------
* ENDBB.cdl   Schematic of the row end cap
* ----------------------------------------------------------------------

.SUBCKT ENDBB VDD VSS VBN
*.PININFO VDD:B VSS:B VBN:B
.ENDS
