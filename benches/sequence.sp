sequence of D4XOR2: return to null and crowbar current
*-------------------------------------------------------------------------------
* sequence.sp   Stimulus and measures of the bench 'sequence'
*-------------------------------------------------------------------------------

* benches/sequence.tcl fills in @HEADER@ (corner models, .temp, vdd and vbn)
* and @NETLIST@ (the cells) and reads the measures back.

.include "@HEADER@"
.include "@NETLIST@"

* timing
.param tslew  = 40p
.param tnh    = 0.2n
.param tnl    = 1.2n
.param tpulse = 0.6n
.param t0     = 3n
.param tbeval = {t0 + 2n}
.param tbnull = {t0 + 3n}

* crowbar window: from t0 + 0.5 ns to B's evaluation
.param crow_from = {t0 + 0.5n}
.param crow_to   = {tbeval}

* null window: from B's return to null at 50 % of vdd, 2 ns long
.param null_from = {tbnull + tslew/2}
.param null_to   = {null_from + 2n}
.param threshold = {0.1*vdd}

* supplies: the DUT's VSS pin alone returns through vss
vvdd  vdd  0  {vdd}
vvbn  vbn  0  {vbn}
vvss  vss  0  0

* inputs: B_H then B_L pulse while A is null, which discharges NH and
* NL; A_H evaluates at t0 with B null; B_H evaluates at t0 + 2 ns and
* returns to null at t0 + 3 ns while A_H stays high
vah  a_h  0  PWL(0 0  {t0} 0  {t0+tslew} {vdd})
val  a_l  0  0
vbh  b_h  0  PWL(0 0
+                {tnh} 0     {tnh+tslew} {vdd}     {tnh+tpulse} {vdd}  {tnh+tpulse+tslew} 0
+                {tbeval} 0  {tbeval+tslew} {vdd}  {tbnull} {vdd}     {tbnull+tslew} 0)
vbl  b_l  0  PWL(0 0
+                {tnl} 0     {tnl+tslew} {vdd}     {tnl+tpulse} {vdd}  {tnl+tpulse+tslew} 0)

* device under test
xdut  a_h a_l b_h b_l y_h y_l  vdd vss vbn  D4XOR2

* loads: four D4XOR2 on their B_H rail for each output (fan-out of four of
* its own kind), other inputs null, supplies apart from the DUT's VSS
xlh1  0 0 y_h 0  lh1_h lh1_l  vdd 0 vbn  D4XOR2
xlh2  0 0 y_h 0  lh2_h lh2_l  vdd 0 vbn  D4XOR2
xlh3  0 0 y_h 0  lh3_h lh3_l  vdd 0 vbn  D4XOR2
xlh4  0 0 y_h 0  lh4_h lh4_l  vdd 0 vbn  D4XOR2
xll1  0 0 y_l 0  ll1_h ll1_l  vdd 0 vbn  D4XOR2
xll2  0 0 y_l 0  ll2_h ll2_l  vdd 0 vbn  D4XOR2
xll3  0 0 y_l 0  ll3_h ll3_l  vdd 0 vbn  D4XOR2
xll4  0 0 y_l 0  ll4_h ll4_l  vdd 0 vbn  D4XOR2

* Trapezoidal, 5 ps steps at most: on the schematic the crowbar mean is
* within 1 % of that with 1 ps steps (good 3.84 against 3.86 nA at tt,
* A-gated 29.6 against 30.0 nA at ss). The run ends with the null window.
.tran 5p {null_to}

* settings, read back by sequence.tcl
.meas tran vdd_set    param='vdd'
.meas tran null_from  param='null_from'
.meas tran null_to    param='null_to'

* B's return to null, at 50 % of vdd (the last fall of B_H)
.meas tran b_null  WHEN v(b_h)={vdd/2} FALL=LAST

* each output at the window's end, and its last fall through 10 % of vdd
* over the whole run, since ngspice's FROM and TO miss a crossing in the
* step that holds either bound. An output that never falls has no fall:
* ngspice reports that measure as failed, and sequence.tcl expects it.
.meas tran yh_to    FIND v(y_h) AT={null_to}
.meas tran yh_fall  WHEN v(y_h)={threshold} FALL=LAST
.meas tran yl_to    FIND v(y_l) AT={null_to}
.meas tran yl_fall  WHEN v(y_l)={threshold} FALL=LAST

* mean current out of the DUT's VSS pin, in A. On the schematic most of
* it is not static: DH and DL are still recovering from the shared charge
* (the inner nodes charge slowly through the A devices), and that rise
* reaches VSS through the gates of the output inverters' NMOS. The static
* current of the same state, settled, is about a tenth (0.36 nA at tt).
.meas tran ivss_mean  AVG i(vvss) FROM={crow_from} TO={crow_to}

.end
