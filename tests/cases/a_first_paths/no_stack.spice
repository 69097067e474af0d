* ----------------------------------------------------------------------
* no_stack.spice   D4XOR2 without the stack PMOS on DL
* ----------------------------------------------------------------------

.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
X0 VDD Y_L dl VDD sg13_lv_pmos w=0.3u l=0.13u
X1 Y_L dl VDD VDD sg13_lv_pmos w=1.25u l=0.13u
X3 nh B_H VSS VBN sg13_lv_nmos w=1u l=0.13u
X4 dh A_L nh VBN sg13_lv_nmos w=1.18u l=0.13u
X5 nl A_H dh VBN sg13_lv_nmos w=1.18u l=0.13u
X7 VSS B_L nl VBN sg13_lv_nmos w=1u l=0.13u
X8 sh B_H dh VDD sg13_lv_pmos w=1u l=0.13u
X10 dl A_L nl VBN sg13_lv_nmos w=1.18u l=0.13u
X11 VDD B_L sh VDD sg13_lv_pmos w=1u l=0.13u
X12 sl B_L VDD VDD sg13_lv_pmos w=1u l=0.13u
X13 nh A_H dl VBN sg13_lv_nmos
+ w=1.18u l=0.13u
X14 VSS dh Y_H VBN sg13_lv_nmos w=1.18u l=0.13u
X16 VDD dh Y_H VDD sg13_lv_pmos w=1.25u l=0.13u
X17 dh Y_H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X19 Y_L dl VSS VBN sg13_lv_nmos w=1.18u l=0.13u
Cw9 A_H dh 8.2e-18
Cw99 dh dl 1.53e-18
Rfloat0 untied_substrate 0 1e15
.ends D4XOR2
