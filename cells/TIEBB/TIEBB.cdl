* ----------------------------------------------------------------------
* TIEBB.cdl   Schematic of the tie cell
* ----------------------------------------------------------------------

* The diode-connected MN1 holds the PMOS gate low without a direct
* gate connection to a rail, so the cell has one DC solution.
.SUBCKT TIEBB HI LO VDD VSS VBN
*.PININFO HI:O LO:O VDD:B VSS:B VBN:B
MN1 DIODE DIODE VSS VBN sg13_lv_nmos w=740n l=130n m=1
MP0 HI DIODE VDD VDD sg13_lv_pmos w=960n l=130n m=1
MN0 LO HI VSS VBN sg13_lv_nmos w=740n l=130n m=1
.ENDS
