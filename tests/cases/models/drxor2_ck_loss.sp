DRXOR2_CK holding its outputs with CK high and both pairs null
*-------------------------------------------------------------------------------
* drxor2_ck_loss.sp   Extracted DRXOR2_CK losing a held output
*-------------------------------------------------------------------------------

.lib @MODELS@ mos_@PROCESS@
.temp @TEMP@
.param vdd = @VDD@
.include @DRXOR2_CK@
.include @D4XOR2@

* supplies
vsupply  vdd  0  {vdd}
vbody    vbn  0  @VBN@

* pairs valid at 1 ns and null at 3 ns, CK high from 1.5 ns on
vvalid   valid  0  pwl(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0)
vclock   ck     0  pwl(0 0 1.5n 0 1.54n {vdd})

* one copy for each value of A and B
*        CK  A_H    A_L    B_H    B_L    Y_H   Y_L   VDD  VSS  VBN
x00      ck  0      valid  0      valid  h00   l00   vdd  0    vbn  DRXOR2_CK
x01      ck  0      valid  valid  0      h01   l01   vdd  0    vbn  DRXOR2_CK
x10      ck  valid  0      0      valid  h10   l10   vdd  0    vbn  DRXOR2_CK
x11      ck  valid  0      valid  0      h11   l11   vdd  0    vbn  DRXOR2_CK

* loads, the B_H inputs of four D4XOR2 on each output
.subckt fanout y vdd vbn
xf1  0 0 y 0  f1h f1l  vdd 0 vbn  D4XOR2
xf2  0 0 y 0  f2h f2l  vdd 0 vbn  D4XOR2
xf3  0 0 y 0  f3h f3l  vdd 0 vbn  D4XOR2
xf4  0 0 y 0  f4h f4l  vdd 0 vbn  D4XOR2
.ends fanout
xh00  h00  vdd vbn  fanout
xl00  l00  vdd vbn  fanout
xh01  h01  vdd vbn  fanout
xl01  l01  vdd vbn  fanout
xh10  h10  vdd vbn  fanout
xl10  l10  vdd vbn  fanout
xh11  h11  vdd vbn  fanout
xl11  l11  vdd vbn  fanout

* held output of each copy at the pairs' null, and its fall through 90 %
.meas tran held_00  find v(l00) at=3n
.meas tran held_01  find v(h01) at=3n
.meas tran held_10  find v(h10) at=3n
.meas tran held_11  find v(l11) at=3n
.meas tran lost_00  when v(l00)={0.9*vdd} fall=1 from=3n
.meas tran lost_01  when v(h01)={0.9*vdd} fall=1 from=3n
.meas tran lost_10  when v(h10)={0.9*vdd} fall=1 from=3n
.meas tran lost_11  when v(l11)={0.9*vdd} fall=1 from=3n

.tran 10n @STOP@ 0 @TMAX@

.control
pre_set num_threads=1
pre_osdi @OSDI@/psp103.osdi
pre_osdi @OSDI@/psp103_nqs.osdi
.endc

.end
