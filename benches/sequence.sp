sequence of D4XOR2: return to null, crowbar current and hold with A null first
*-------------------------------------------------------------------------------
* sequence.sp   Stimulus and measures of the bench 'sequence'
*-------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

* edges and set-up pulses
.param slew        = 40p
.param pulse       = 0.6n
.param setup_high  = 0.2n
.param setup_low   = 1.2n

* first cycle, B returns to null while A stays valid
.param a_rise      = 3n
.param b_rise      = {a_rise + 2n}
.param b_fall      = {a_rise + 3n}
.param a_fall      = {b_fall + 2.5n}

* crowbar window
.param crowbar_from = {a_rise + 0.5n}
.param crowbar_to   = {b_rise}

* null window
.param null_from   = {b_fall + slew/2}
.param null_to     = {null_from + 2n}
.param threshold   = {0.1*vdd}

* second cycle, A returns to null 2 ns before B
.param second_a_rise = {a_fall + 1n}
.param second_b_rise = {second_a_rise + 1n}
.param second_a_fall = {second_b_rise + 1n}
.param second_b_fall = {second_a_fall + 2n}

* hold window, the current window after A's null, and the second null window
.param hold_from   = {second_a_fall + slew/2}
.param hold_to     = {second_b_fall + slew/2}
.param parked_to   = {hold_from + 0.5n}
.param second_to   = {hold_to + 2n}

* supplies
* The DUT's VSS pin alone returns through vvss.
vvdd  vdd  0  {vdd}
vvbn  vbn  0  {vbn}
vvss  vss  0  0

* inputs
* B_H and then B_L pulse while A is null, which discharges NH and NL.
* The first cycle evaluates A_H with B_H, and the second A_H with B_L.
vah  a_h  0  PWL(0 0
+                {a_rise} 0         {a_rise+slew} {vdd}
+                {a_fall} {vdd}     {a_fall+slew} 0
+                {second_a_rise} 0  {second_a_rise+slew} {vdd}
+                {second_a_fall} {vdd}  {second_a_fall+slew} 0)
val  a_l  0  0
vbh  b_h  0  PWL(0 0
+                {setup_high} 0  {setup_high+slew} {vdd}
+                {setup_high+pulse} {vdd}  {setup_high+pulse+slew} 0
+                {b_rise} 0      {b_rise+slew} {vdd}
+                {b_fall} {vdd}  {b_fall+slew} 0)
vbl  b_l  0  PWL(0 0
+                {setup_low} 0  {setup_low+slew} {vdd}
+                {setup_low+pulse} {vdd}  {setup_low+pulse+slew} 0
+                {second_b_rise} 0  {second_b_rise+slew} {vdd}
+                {second_b_fall} {vdd}  {second_b_fall+slew} 0)

* device under test
xdut  a_h a_l b_h b_l y_h y_l  vdd vss vbn  D4XOR2

* loads
* Each output drives the B_H rail of four D4XOR2, whose supplies are apart
* from the DUT's VSS.
xlh1  0 0 y_h 0  lh1_h lh1_l  vdd 0 vbn  D4XOR2
xlh2  0 0 y_h 0  lh2_h lh2_l  vdd 0 vbn  D4XOR2
xlh3  0 0 y_h 0  lh3_h lh3_l  vdd 0 vbn  D4XOR2
xlh4  0 0 y_h 0  lh4_h lh4_l  vdd 0 vbn  D4XOR2
xll1  0 0 y_l 0  ll1_h ll1_l  vdd 0 vbn  D4XOR2
xll2  0 0 y_l 0  ll2_h ll2_l  vdd 0 vbn  D4XOR2
xll3  0 0 y_l 0  ll3_h ll3_l  vdd 0 vbn  D4XOR2
xll4  0 0 y_l 0  ll4_h ll4_l  vdd 0 vbn  D4XOR2

* Trapezoidal with 5 ps steps at most, since the crowbar mean moved by
* under 1 % with 1 ps steps.
.tran 5p {second_to}

* settings
.meas tran vdd_set    param='vdd'
.meas tran null_from  param='null_from'
.meas tran null_to    param='null_to'
.meas tran hold_from  param='hold_from'
.meas tran hold_to    param='hold_to'
.meas tran second_to  param='second_to'
.meas tran parked_to  param='parked_to'

* edges at 50 % of vdd
.meas tran b_null         WHEN v(b_h)={vdd/2} FALL=LAST
.meas tran second_a_null  WHEN v(a_h)={vdd/2} FALL=LAST
.meas tran second_b_null  WHEN v(b_l)={vdd/2} FALL=LAST

* first null window
* Each output's last fall through 10 % of vdd is taken from the start of
* the run, since ngspice's FROM misses a crossing in the step that holds
* it, and up to A's fall between the cycles. An output that never falls
* has no fall, and ngspice reports that measure as failed.
.meas tran yh_to    FIND v(y_h) AT={null_to}
.meas tran yh_fall  WHEN v(y_h)={threshold} FALL=LAST TO={a_fall}
.meas tran yl_to    FIND v(y_l) AT={null_to}
.meas tran yl_fall  WHEN v(y_l)={threshold} FALL=LAST TO={a_fall}

* crowbar current, out of the DUT's VSS pin
.meas tran ivss_mean  AVG i(vvss) FROM={crowbar_from} TO={crowbar_to}

* hold of Y_H from A's null to B's null, and charge after A's null
* The charge is integrated, since ngspice moves the end of an AVG window
* to the next time step.
.meas tran held_low       MIN v(y_h) FROM={hold_from} TO={hold_to}
.meas tran parked_charge  INTEG i(vvss) FROM={hold_from} TO={parked_to}

* second null window
.meas tran second_yh_to    FIND v(y_h) AT={second_to}
.meas tran second_yh_fall  WHEN v(y_h)={threshold} FALL=LAST
.meas tran second_yl_to    FIND v(y_l) AT={second_to}
.meas tran second_yl_fall  WHEN v(y_l)={threshold} FALL=LAST

.end
