* ----------------------------------------------------------------------
* DRXOR2_CK.cdl   Schematic of the dual-rail domino XOR2
* ----------------------------------------------------------------------

* DH and DL are the dynamic nodes of Y_H and Y_L, NH and NL the drains
* of the B devices, and FT the drain of the foot. The NMOS band of the
* row template holds 1.18 um, so the 1.2 um devices are 1.18 um and the
* foot is two fingers of 1.18 um.
.SUBCKT DRXOR2_CK CK A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
*.PININFO CK:I A_H:I A_L:I B_H:I B_L:I Y_H:O Y_L:O VDD:B VSS:B VBN:B

* precharge
MP0 DH CK VDD VDD sg13_lv_pmos w=500n l=130n m=1
MP1 DL CK VDD VDD sg13_lv_pmos w=500n l=130n m=1

* keepers
MP2 DH Y_H VDD VDD sg13_lv_pmos w=300n l=130n m=1
MP3 DL Y_L VDD VDD sg13_lv_pmos w=300n l=130n m=1

* evaluation, A next to the dynamic nodes, the foot nearest VSS
MN0 DH A_H NL VBN sg13_lv_nmos w=1.18u l=130n m=1
MN1 DH A_L NH VBN sg13_lv_nmos w=1.18u l=130n m=1
MN2 DL A_H NH VBN sg13_lv_nmos w=1.18u l=130n m=1
MN3 DL A_L NL VBN sg13_lv_nmos w=1.18u l=130n m=1
MN4 NH B_H FT VBN sg13_lv_nmos w=1.0u l=130n m=2
MN5 NL B_L FT VBN sg13_lv_nmos w=1.0u l=130n m=2
MN6 FT CK VSS VBN sg13_lv_nmos w=1.18u l=130n m=2

* output inverters
MP4 Y_H DH VDD VDD sg13_lv_pmos w=1.25u l=130n m=2
MN7 Y_H DH VSS VBN sg13_lv_nmos w=1.18u l=130n m=1
MP5 Y_L DL VDD VDD sg13_lv_pmos w=1.25u l=130n m=2
MN8 Y_L DL VSS VBN sg13_lv_nmos w=1.18u l=130n m=1
.ENDS
