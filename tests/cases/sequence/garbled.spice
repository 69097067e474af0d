* garbled.spice   The schematic netlist of D4XOR2 cut off in a device line
.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
XMP0 SH B_H VDD VDD sg13_lv_pmos w=1.0u l=130n m=1
XMP1 DH B_L SH VDD sg13_lv_pmos w=1.0u l=130n m=1
XMP2 SL B_H VDD VDD sg13_lv_pmos w=1.0u l=130n m=1
XMP3 DL B_L
