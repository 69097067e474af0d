* ----------------------------------------------------------------------
* stub.spice   A stand-in D4XOR2 without transistors, for sequence.test
* ----------------------------------------------------------------------

* Each output is an ideal source that holds vdd and then falls in 100 ps
* to 0, through 10 % of vdd at null_from + yh_cross (Y_H) and at
* null_from + yl_cross (Y_L). null_from is the template's; yh_cross and
* yl_cross come from the test's header. A current source carries 1 uA
* from VDD to VSS, but 10 nA from t0 + 0.5 ns to t0 + 2 ns (t0 is the
* template's A edge), so a bench that averages the DUT's VSS pin over that
* window prints crowbar_na = 10; the loads' copies return to ground.
.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
vyh  Y_H  VSS  PWL(0 {vdd}  {null_from+yh_cross-90p} {vdd}  {null_from+yh_cross+10p} 0)
vyl  Y_L  VSS  PWL(0 {vdd}  {null_from+yl_cross-90p} {vdd}  {null_from+yl_cross+10p} 0)
iw   VDD  VSS  PWL(0 1u  {t0+0.5n-1p} 1u  {t0+0.5n} 10n  {t0+2n} 10n  {t0+2n+1p} 1u)
.ends D4XOR2
