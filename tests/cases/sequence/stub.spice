* ----------------------------------------------------------------------
* stub.spice   A stand-in D4XOR2 without transistors, for sequence.test
* ----------------------------------------------------------------------

* Each output is an ideal source that falls from vdd to 0 in 100 ps,
* through 10 % of vdd at null_from + yh_cross (Y_H) and null_from +
* yl_cross (Y_L). Y_H rises again with the second cycle's B, dips to
* dip_level for 2 ps centred at hold_from + dip_at, and falls through 10 %
* at hold_to + second_cross. A current source carries 1 uA from VDD to VSS,
* 10 nA over the crowbar window and parked_current over the 0.5 ns after
* the second cycle's A null. The window times are the template's, and the
* other values come from the test's header. The loads' copies return to
* ground, so only the DUT's current reaches the bench's VSS ammeter.
.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
vyh  Y_H  VSS  PWL(0 {vdd}
+                {null_from+yh_cross-90p} {vdd}  {null_from+yh_cross+10p} 0
+                {second_b_rise} 0  {second_b_rise+100p} {vdd}
+                {hold_from+dip_at-1p} {vdd}  {hold_from+dip_at} {dip_level}
+                {hold_from+dip_at+1p} {vdd}
+                {hold_to+second_cross-90p} {vdd}  {hold_to+second_cross+10p} 0)
vyl  Y_L  VSS  PWL(0 {vdd}
+                {null_from+yl_cross-90p} {vdd}  {null_from+yl_cross+10p} 0)
iw   VDD  VSS  PWL(0 1u
+                {crowbar_from-1p} 1u  {crowbar_from} 10n
+                {crowbar_to} 10n      {crowbar_to+1p} 1u
+                {hold_from-1p} 1u     {hold_from} {parked_current}
+                {parked_to} {parked_current}  {parked_to+1p} 1u)
.ends D4XOR2
