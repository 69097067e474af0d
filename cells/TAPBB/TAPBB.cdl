* ----------------------------------------------------------------------
* TAPBB.cdl   Schematic of the well tie
* ----------------------------------------------------------------------

.SUBCKT TAPBB VDD VSS VBN
*.PININFO VDD:B VSS:B VBN:B
.ENDS
