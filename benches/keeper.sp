keeper hold of DRXOR2_CK and D4XOR2 at the leakage corner, VBN = @VBN@ V
*-------------------------------------------------------------------------------
* keeper.sp   Template of the keeper bench's deck
*-------------------------------------------------------------------------------

* leakage corner: ff, 1.32 V, 125 C, the body of every NMOS at VBN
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

* A rails (and the B rails of DRXOR2_CK) become valid during precharge;
* CK and the B rails of D4XOR2 start evaluation
vvalid   valid  0  pwl(0 0 @T_VALID@ 0 @T_VALID_TOP@ {supply})
veval    eval   0  pwl(0 0 @T_EVAL@ 0 @T_EVAL_TOP@ {supply})

* D4XOR2, precharged while B is null, evaluated by the B rail that rises
*        A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xd4_hh   valid  0      eval   0      d4hhh  d4hhl  vdd  0    vbn  D4XOR2
xd4_ll   0      valid  0      eval   d4llh  d4lll  vdd  0    vbn  D4XOR2
xd4_hl   valid  0      0      eval   d4hlh  d4hll  vdd  0    vbn  D4XOR2
xd4_lh   0      valid  eval   0      d4lhh  d4lhl  vdd  0    vbn  D4XOR2

* DRXOR2_CK, precharged while CK is low, evaluated when CK rises
*        CK    A_H    A_L    B_H    B_L    Y_H    Y_L    VDD  VSS  VBN
xdr_hh   eval  valid  0      valid  0      drhhh  drhhl  vdd  0    vbn  DRXOR2_CK
xdr_ll   eval  0      valid  0      valid  drllh  drlll  vdd  0    vbn  DRXOR2_CK
xdr_hl   eval  valid  0      0      valid  drhlh  drhll  vdd  0    vbn  DRXOR2_CK
xdr_lh   eval  0      valid  valid  0      drlhh  drlhl  vdd  0    vbn  DRXOR2_CK

* Each held node keeps its start level from @T_EVAL@ s to @T_END@ s with
* its pull-down off, and its droop is that level less its lowest.
* A equal to B gives XOR 0: DL discharges and DH is held (copies hh, ll).
* A unlike B gives XOR 1: DH discharges and DL is held (copies hl, lh).
* For each copy: the held node at the start of the hold, its lowest level
* in the hold, and the discharged node at the end of the hold.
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
