fan-out-of-four delay of INVBB_1, INVBB_4 and sg13g2_inv_1
*-------------------------------------------------------------------------------
* inverter_fo4.sp   Fan-out-of-four delays of the inverters
*-------------------------------------------------------------------------------

* The Makefile's inverter-fo4 recipe writes models.inc, point.inc, the
* extracted netlists and .spiceinit into the run folder.

.include models.inc
.include point.inc
.include INVBB_1.spice
.include INVBB_4.spice
.include sg13g2_inv_1.spice

* supplies
vsupply  vdd  0  {supply}
vbody    vbn  0  {vbn}

* input: one rising and one falling edge, 40 ps, 0.5 ns apart
vin  in  0  pulse(0 {supply} 50p 40p 40p 460p 4n)

*-------------------------------------------------------------------------------
* One inverter of each kind, with the same ports (the kit's has no VBN)
*-------------------------------------------------------------------------------

.subckt inv_invbb_1 a y vdd vbn
x0  a  y  vdd  0  vbn  INVBB_1
.ends inv_invbb_1

.subckt inv_invbb_4 a y vdd vbn
x0  a  y  vdd  0  vbn  INVBB_4
.ends inv_invbb_4

.subckt inv_sg13g2_inv_1 a y vdd vbn
x0  y  a  vdd  0  sg13g2_inv_1
.ends inv_sg13g2_inv_1

*-------------------------------------------------------------------------------
* Side loads: one copy whose output drives four copies
*-------------------------------------------------------------------------------

.subckt side_invbb_1 a vdd vbn
x0  a  o   vdd  vbn  inv_invbb_1
x1  o  t1  vdd  vbn  inv_invbb_1
x2  o  t2  vdd  vbn  inv_invbb_1
x3  o  t3  vdd  vbn  inv_invbb_1
x4  o  t4  vdd  vbn  inv_invbb_1
.ends side_invbb_1

.subckt side_invbb_4 a vdd vbn
x0  a  o   vdd  vbn  inv_invbb_4
x1  o  t1  vdd  vbn  inv_invbb_4
x2  o  t2  vdd  vbn  inv_invbb_4
x3  o  t3  vdd  vbn  inv_invbb_4
x4  o  t4  vdd  vbn  inv_invbb_4
.ends side_invbb_4

.subckt side_sg13g2_inv_1 a vdd vbn
x0  a  o   vdd  vbn  inv_sg13g2_inv_1
x1  o  t1  vdd  vbn  inv_sg13g2_inv_1
x2  o  t2  vdd  vbn  inv_sg13g2_inv_1
x3  o  t3  vdd  vbn  inv_sg13g2_inv_1
x4  o  t4  vdd  vbn  inv_sg13g2_inv_1
.ends side_sg13g2_inv_1

*-------------------------------------------------------------------------------
* The three chains
*-------------------------------------------------------------------------------

* ramp -> s0 -> n1 -> s1 -> n2 -> DUT -> n3, where s0 and s1 each drive the
* next stage and three side loads, so that n2 has the slew of a fan-out-of-
* four node, and the DUT drives four side loads. Each side load switches a
* fan-out-of-four node of its own, which makes both delays longer than with
* a lone driver and open loads (INVBB_1: 65.6 and 63.6 ps this way, 43.1 and
* 43.7 ps that way).

* INVBB_1
xa_s0   in     a_n1   vdd  vbn  inv_invbb_1
xa_s1   a_n1   a_n2   vdd  vbn  inv_invbb_1
xa_dut  a_n2   a_n3   vdd  vbn  inv_invbb_1
xa_l1a  a_n1          vdd  vbn  side_invbb_1
xa_l1b  a_n1          vdd  vbn  side_invbb_1
xa_l1c  a_n1          vdd  vbn  side_invbb_1
xa_l2a  a_n2          vdd  vbn  side_invbb_1
xa_l2b  a_n2          vdd  vbn  side_invbb_1
xa_l2c  a_n2          vdd  vbn  side_invbb_1
xa_l3a  a_n3          vdd  vbn  side_invbb_1
xa_l3b  a_n3          vdd  vbn  side_invbb_1
xa_l3c  a_n3          vdd  vbn  side_invbb_1
xa_l3d  a_n3          vdd  vbn  side_invbb_1

* INVBB_4
xb_s0   in     b_n1   vdd  vbn  inv_invbb_4
xb_s1   b_n1   b_n2   vdd  vbn  inv_invbb_4
xb_dut  b_n2   b_n3   vdd  vbn  inv_invbb_4
xb_l1a  b_n1          vdd  vbn  side_invbb_4
xb_l1b  b_n1          vdd  vbn  side_invbb_4
xb_l1c  b_n1          vdd  vbn  side_invbb_4
xb_l2a  b_n2          vdd  vbn  side_invbb_4
xb_l2b  b_n2          vdd  vbn  side_invbb_4
xb_l2c  b_n2          vdd  vbn  side_invbb_4
xb_l3a  b_n3          vdd  vbn  side_invbb_4
xb_l3b  b_n3          vdd  vbn  side_invbb_4
xb_l3c  b_n3          vdd  vbn  side_invbb_4
xb_l3d  b_n3          vdd  vbn  side_invbb_4

* sg13g2_inv_1
xk_s0   in     k_n1   vdd  vbn  inv_sg13g2_inv_1
xk_s1   k_n1   k_n2   vdd  vbn  inv_sg13g2_inv_1
xk_dut  k_n2   k_n3   vdd  vbn  inv_sg13g2_inv_1
xk_l1a  k_n1          vdd  vbn  side_sg13g2_inv_1
xk_l1b  k_n1          vdd  vbn  side_sg13g2_inv_1
xk_l1c  k_n1          vdd  vbn  side_sg13g2_inv_1
xk_l2a  k_n2          vdd  vbn  side_sg13g2_inv_1
xk_l2b  k_n2          vdd  vbn  side_sg13g2_inv_1
xk_l2c  k_n2          vdd  vbn  side_sg13g2_inv_1
xk_l3a  k_n3          vdd  vbn  side_sg13g2_inv_1
xk_l3b  k_n3          vdd  vbn  side_sg13g2_inv_1
xk_l3c  k_n3          vdd  vbn  side_sg13g2_inv_1
xk_l3d  k_n3          vdd  vbn  side_sg13g2_inv_1

*-------------------------------------------------------------------------------
* Measurement
*-------------------------------------------------------------------------------

.control
set num_threads=1
set noinit
save v(vdd) v(a_n2) v(a_n3) v(b_n2) v(b_n3) v(k_n2) v(k_n3)
* A 5 ps step moved no figure by more than 0.1 ps from a 1 ps step.
tran 5p 1n

* .param values are not vectors here, so the threshold comes from the supply
let half = mean(v(vdd)) / 2
* meas prints every result; the redirect leaves only the figures at the end.
meas tran a_fall trig v(a_n2) val=$&half rise=1 targ v(a_n3) val=$&half fall=1 > /dev/null
meas tran a_rise trig v(a_n2) val=$&half fall=1 targ v(a_n3) val=$&half rise=1 > /dev/null
meas tran b_fall trig v(b_n2) val=$&half rise=1 targ v(b_n3) val=$&half fall=1 > /dev/null
meas tran b_rise trig v(b_n2) val=$&half fall=1 targ v(b_n3) val=$&half rise=1 > /dev/null
meas tran k_fall trig v(k_n2) val=$&half rise=1 targ v(k_n3) val=$&half fall=1 > /dev/null
meas tran k_rise trig v(k_n2) val=$&half fall=1 targ v(k_n3) val=$&half rise=1 > /dev/null

* figures
let invbb_1_fall_ps      = a_fall * 1e12
let invbb_1_rise_ps      = a_rise * 1e12
let invbb_4_fall_ps      = b_fall * 1e12
let invbb_4_rise_ps      = b_rise * 1e12
let sg13g2_inv_1_fall_ps = k_fall * 1e12
let sg13g2_inv_1_rise_ps = k_rise * 1e12
print invbb_1_fall_ps invbb_1_rise_ps
print invbb_4_fall_ps invbb_4_rise_ps
print sg13g2_inv_1_fall_ps sg13g2_inv_1_rise_ps
.endc

.end
