* ----------------------------------------------------------------------
* INVBB_4.cdl   Schematic of the 4 x inverter
* ----------------------------------------------------------------------

.SUBCKT INVBB_4 A Y VDD VSS VBN
*.PININFO A:I Y:O VDD:B VSS:B VBN:B
MP0 Y A VDD VDD sg13_lv_pmos w=1200n l=130n m=4
MN0 Y A VSS VBN sg13_lv_nmos w=740n l=130n m=4
.ENDS
