* nocell.spice   A netlist that holds INVBB_1 but no D4XOR2
.subckt INVBB_1 A Y VDD VSS VBN
XMP0 Y A VDD VDD sg13_lv_pmos w=960n l=130n m=1
XMN0 Y A VSS VBN sg13_lv_nmos w=740n l=130n m=1
.ends INVBB_1
