* ----------------------------------------------------------------------
* no_cell.spice   Extracted INVBB_1 in place of D4XOR2
* ----------------------------------------------------------------------

.subckt INVBB_1 A Y VDD VSS VBN
X0 Y A VSS VBN sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends INVBB_1
