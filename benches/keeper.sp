keeper hold of DRXOR2_CK and D4XOR2 at the leakage corner, VBN = @VBN@ V
*-------------------------------------------------------------------------------
* keeper.sp   Template of the keeper bench's deck
*-------------------------------------------------------------------------------

* leakage corner ff, 1.32 V, 125 C, with every NMOS body at VBN
.lib @MODELS@ mos_ff
.temp 125
.param supply = @SUPPLY@

* The droops are below 1 mV, under the default tolerance (reltol 1e-3 of
* 1.32 V), so the solver converges far tighter than that.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15

* the cells as signoff gives them (extracted, or the schematic)
.include @NETLIST@

* supplies and body bias
vsupply  vdd  0  {supply}
vbody    vbn  0  @VBN@

* rails valid during precharge, and the evaluation edge
vvalid   valid  0  pwl(0 0 @T_VALID@ 0 @T_VALID_TOP@ {supply})
veval    eval   0  pwl(0 0 @T_EVAL@ 0 @T_EVAL_TOP@ {supply})

* data rails of the low-hold copies, back to null after evaluation
vnull    anull  0  pwl(0 0 @T_VALID@ 0 @T_VALID_TOP@ {supply} @T_NULL@ {supply} @T_NULL_TOP@ 0)

* D4XOR2, precharged while B is null, evaluated by the B rail that rises
*        A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xd4_hh   valid  0      eval   0      d4hhh  d4hhl  vdd  0    vbn  D4XOR2
xd4_ll   0      valid  0      eval   d4llh  d4lll  vdd  0    vbn  D4XOR2
xd4_hl   valid  0      0      eval   d4hlh  d4hll  vdd  0    vbn  D4XOR2
xd4_lh   0      valid  eval   0      d4lhh  d4lhl  vdd  0    vbn  D4XOR2

* D4XOR2 holding its output with A null and B valid. The discharged node
* floats with its keeper off, and the off precharge stack leaks into it.
*        A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xlh_hl   anull  0      0      eval   lhhlh  lhhll  vdd  0    vbn  D4XOR2
xlh_lh   0      anull  eval   0      lhlhh  lhlhl  vdd  0    vbn  D4XOR2
xlh_hh   anull  0      eval   0      lhhhh  lhhhl  vdd  0    vbn  D4XOR2
xlh_ll   0      anull  0      eval   lhllh  lhlll  vdd  0    vbn  D4XOR2

* DRXOR2_CK holding its output with CK high and both pairs null. The
* discharged node floats with its keeper off, as in D4XOR2's low hold.
*        CK    A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xck_hl   eval  anull  0      0      anull  ckhlh  ckhll  vdd  0    vbn  DRXOR2_CK
xck_lh   eval  0      anull  anull  0      cklhh  cklhl  vdd  0    vbn  DRXOR2_CK
xck_hh   eval  anull  0      anull  0      ckhhh  ckhhl  vdd  0    vbn  DRXOR2_CK
xck_ll   eval  0      anull  0      anull  ckllh  cklll  vdd  0    vbn  DRXOR2_CK

* DRXOR2_CK, precharged while CK is low, evaluated when CK rises
*        CK    A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xdr_hh   eval  valid  0      valid  0      drhhh  drhhl  vdd  0    vbn  DRXOR2_CK
xdr_ll   eval  0      valid  0      valid  drllh  drlll  vdd  0    vbn  DRXOR2_CK
xdr_hl   eval  valid  0      0      valid  drhlh  drhll  vdd  0    vbn  DRXOR2_CK
xdr_lh   eval  0      valid  valid  0      drlhh  drlhl  vdd  0    vbn  DRXOR2_CK

* droop
* A equal to B holds DH (copies hh, ll), and A unlike B holds DL (hl, lh).
* Each copy gives the held node's start and lowest levels in the hold, and
* the discharged node at its end.
.meas tran d4_hh_start find v(xd4_hh.dh) at=@T_EVAL@
.meas tran d4_hh_low   min  v(xd4_hh.dh) from=@T_EVAL@ to=@T_END@
.meas tran d4_hh_other find v(xd4_hh.dl) at=@T_END@
.meas tran d4_ll_start find v(xd4_ll.dh) at=@T_EVAL@
.meas tran d4_ll_low   min  v(xd4_ll.dh) from=@T_EVAL@ to=@T_END@
.meas tran d4_ll_other find v(xd4_ll.dl) at=@T_END@
.meas tran d4_hl_start find v(xd4_hl.dl) at=@T_EVAL@
.meas tran d4_hl_low   min  v(xd4_hl.dl) from=@T_EVAL@ to=@T_END@
.meas tran d4_hl_other find v(xd4_hl.dh) at=@T_END@
.meas tran d4_lh_start find v(xd4_lh.dl) at=@T_EVAL@
.meas tran d4_lh_low   min  v(xd4_lh.dl) from=@T_EVAL@ to=@T_END@
.meas tran d4_lh_other find v(xd4_lh.dh) at=@T_END@
.meas tran dr_hh_start find v(xdr_hh.dh) at=@T_EVAL@
.meas tran dr_hh_low   min  v(xdr_hh.dh) from=@T_EVAL@ to=@T_END@
.meas tran dr_hh_other find v(xdr_hh.dl) at=@T_END@
.meas tran dr_ll_start find v(xdr_ll.dh) at=@T_EVAL@
.meas tran dr_ll_low   min  v(xdr_ll.dh) from=@T_EVAL@ to=@T_END@
.meas tran dr_ll_other find v(xdr_ll.dl) at=@T_END@
.meas tran dr_hl_start find v(xdr_hl.dl) at=@T_EVAL@
.meas tran dr_hl_low   min  v(xdr_hl.dl) from=@T_EVAL@ to=@T_END@
.meas tran dr_hl_other find v(xdr_hl.dh) at=@T_END@
.meas tran dr_lh_start find v(xdr_lh.dl) at=@T_EVAL@
.meas tran dr_lh_low   min  v(xdr_lh.dl) from=@T_EVAL@ to=@T_END@
.meas tran dr_lh_other find v(xdr_lh.dh) at=@T_END@

* low hold
* A unlike B holds Y_H (copies hl, lh), and A equal to B holds Y_L (hh, ll),
* in both cells.
* Each fall is measured on the held output plus wend, which drops by the
* supply just past the window's end, because a measure that finds no fall
* prints an error that voids the run. A fall past the end reads the window.
.param window_end = @T_END@
vwend    wend   0  pwl(0 0 @T_END@ 0 @T_STOP@ {-supply})
elh_hl   lhhlw  wend  lhhlh  0  1
elh_lh   lhlhw  wend  lhlhh  0  1
elh_hh   lhhhw  wend  lhhhl  0  1
elh_ll   lhllw  wend  lhlll  0  1
eck_hl   ckhlw  wend  ckhlh  0  1
eck_lh   cklhw  wend  cklhh  0  1
eck_hh   ckhhw  wend  ckhhl  0  1
eck_ll   ckllw  wend  cklll  0  1
.meas tran lh_null      when v(anull)=@HALF@ fall=1
.meas tran lh_end       param='window_end'
.meas tran lh_hl_before find v(lhhlh) at=@T_NULL@
.meas tran lh_hl_other  max  v(lhhll) from=@T_EVAL@ to=@T_END@
.meas tran lh_hl_fall   when v(lhhlw)=@HELD@ fall=1 from=@T_NULL@
.meas tran lh_lh_before find v(lhlhh) at=@T_NULL@
.meas tran lh_lh_other  max  v(lhlhl) from=@T_EVAL@ to=@T_END@
.meas tran lh_lh_fall   when v(lhlhw)=@HELD@ fall=1 from=@T_NULL@
.meas tran lh_hh_before find v(lhhhl) at=@T_NULL@
.meas tran lh_hh_other  max  v(lhhhh) from=@T_EVAL@ to=@T_END@
.meas tran lh_hh_fall   when v(lhhhw)=@HELD@ fall=1 from=@T_NULL@
.meas tran lh_ll_before find v(lhlll) at=@T_NULL@
.meas tran lh_ll_other  max  v(lhllh) from=@T_EVAL@ to=@T_END@
.meas tran lh_ll_fall   when v(lhllw)=@HELD@ fall=1 from=@T_NULL@
.meas tran ck_hl_before find v(ckhlh) at=@T_NULL@
.meas tran ck_hl_other  max  v(ckhll) from=@T_EVAL@ to=@T_END@
.meas tran ck_hl_fall   when v(ckhlw)=@HELD@ fall=1 from=@T_NULL@
.meas tran ck_lh_before find v(cklhh) at=@T_NULL@
.meas tran ck_lh_other  max  v(cklhl) from=@T_EVAL@ to=@T_END@
.meas tran ck_lh_fall   when v(cklhw)=@HELD@ fall=1 from=@T_NULL@
.meas tran ck_hh_before find v(ckhhl) at=@T_NULL@
.meas tran ck_hh_other  max  v(ckhhh) from=@T_EVAL@ to=@T_END@
.meas tran ck_hh_fall   when v(ckhhw)=@HELD@ fall=1 from=@T_NULL@
.meas tran ck_ll_before find v(cklll) at=@T_NULL@
.meas tran ck_ll_other  max  v(ckllh) from=@T_EVAL@ to=@T_END@
.meas tran ck_ll_fall   when v(ckllw)=@HELD@ fall=1 from=@T_NULL@

* at least @STEPS@ time steps in the hold, however smooth the waveforms,
* and one edge time past its end so that every measure finds its time
.tran @TMAX@ @T_STOP@ 0 @TMAX@

* one thread, and the kit's PSP models
.control
pre_set num_threads=1
pre_osdi @OSDI@/psp103.osdi
pre_osdi @OSDI@/psp103_nqs.osdi
.endc

.end
