* ----------------------------------------------------------------------
* D4XOR2.cdl   Schematic of the dual-rail D4L XOR2
* ----------------------------------------------------------------------

* DH and DL are the dynamic nodes of Y_H and Y_L. The B rails gate
* the devices nearest VSS (NH, NL) and the precharge stacks, so the
* cell precharges exactly while B is null. Each stack has B_L at VDD,
* where the two stacks share one PMOS source. The NMOS band of the row
* template holds 1.18 um, so the 1.2 um devices are 1.18 um, and the B
* devices and output PMOS are two fingers each.
.SUBCKT D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
*.PININFO A_H:I A_L:I B_H:I B_L:I Y_H:O Y_L:O VDD:B VSS:B VBN:B

* precharge stacks
MP0 SH B_L VDD VDD sg13_lv_pmos w=1.0u l=130n m=1
MP1 DH B_H SH VDD sg13_lv_pmos w=1.0u l=130n m=1
MP2 SL B_L VDD VDD sg13_lv_pmos w=1.0u l=130n m=1
MP3 DL B_H SL VDD sg13_lv_pmos w=1.0u l=130n m=1

* keepers
MP4 DH Y_H VDD VDD sg13_lv_pmos w=300n l=130n m=1
MP5 DL Y_L VDD VDD sg13_lv_pmos w=300n l=130n m=1

* evaluation, A next to the dynamic nodes
MN0 DH A_H NL VBN sg13_lv_nmos w=1.18u l=130n m=1
MN1 DH A_L NH VBN sg13_lv_nmos w=1.18u l=130n m=1
MN2 DL A_H NH VBN sg13_lv_nmos w=1.18u l=130n m=1
MN3 DL A_L NL VBN sg13_lv_nmos w=1.18u l=130n m=1
MN4 NH B_H VSS VBN sg13_lv_nmos w=1.0u l=130n m=2
MN5 NL B_L VSS VBN sg13_lv_nmos w=1.0u l=130n m=2

* output inverters
MP6 Y_H DH VDD VDD sg13_lv_pmos w=1.25u l=130n m=2
MN6 Y_H DH VSS VBN sg13_lv_nmos w=1.18u l=130n m=1
MP7 Y_L DL VDD VDD sg13_lv_pmos w=1.25u l=130n m=2
MN7 Y_L DL VSS VBN sg13_lv_nmos w=1.18u l=130n m=1
.ENDS
