* Both cells by name, with a device of a model the kit does not have,
* so that ngspice stops on the netlist.
.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
XMN0 Y_H A_H VSS VBN sg13_lv_nmox w=1.2u l=130n m=1
.ends D4XOR2

.subckt DRXOR2_CK CK A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
XMN0 Y_H A_H VSS VBN sg13_lv_nmox w=1.2u l=130n m=1
.ends DRXOR2_CK
