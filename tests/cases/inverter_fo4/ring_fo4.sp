five-stage ring of INVBB_1, every stage loaded by four copies
*-------------------------------------------------------------------------------
* ring_fo4.sp   stage delays of INVBB_1 in a ring, for tests/inverter_fo4.test
*-------------------------------------------------------------------------------
*
* A second measurement of the fall delay that benches/inverter_fo4.sp prints
* as invbb_1_fall_ps, in a circuit of another form: no source drives it, and
* the edge and the slew at each stage come from the ring itself. Run in the
* folder of the inverter-fo4 recipe's files (models.inc, point.inc,
* INVBB_1.spice, .spiceinit).
*
* Each stage drives the next stage and three side loads, and a side load is
* one copy whose output drives four copies, as in the bench, so every stage
* sees the bench's load and the slew of a fan-out-of-four node.
*
* Figures, in ps:
*   ring_fall_ps    stage 2 input rising to its output falling, 50 % to 50 %
*   ring_rise_ps    stage 2 input falling to its output rising
*   ring_stage_ps   period / (2 x 5), the mean of the two delays

.include models.inc
.include point.inc
.include INVBB_1.spice

vsupply  vdd  0  {supply}
vbody    vbn  0  {vbn}

.subckt inv a y vdd vbn
x0  a  y  vdd  0  vbn  INVBB_1
.ends inv

.subckt side a vdd vbn
x0  a  o   vdd  vbn  inv
x1  o  t1  vdd  vbn  inv
x2  o  t2  vdd  vbn  inv
x3  o  t3  vdd  vbn  inv
x4  o  t4  vdd  vbn  inv
.ends side

.subckt stage a y vdd vbn
x0  a  y  vdd  vbn  inv
x1  y     vdd  vbn  side
x2  y     vdd  vbn  side
x3  y     vdd  vbn  side
.ends stage

x0  n0  n1  vdd  vbn  stage
x1  n1  n2  vdd  vbn  stage
x2  n2  n3  vdd  vbn  stage
x3  n3  n4  vdd  vbn  stage
x4  n4  n0  vdd  vbn  stage

* one edge: stage 0 starts with input and output high
.ic v(n0)={supply} v(n1)={supply} v(n2)=0 v(n3)={supply} v(n4)=0

.control
set num_threads=1
set noinit
save v(vdd) v(n2) v(n3)
tran 5p 2.2n

let half  = mean(v(vdd)) / 2
let start = 0.7n
* meas prints every result; the redirect leaves only the figures at the end.
meas tran in_rise   when v(n2)=$&half rise=1 td=$&start > /dev/null
meas tran out_fall  when v(n3)=$&half fall=1 td=$&in_rise > /dev/null
meas tran in_fall   when v(n2)=$&half fall=1 td=$&out_fall > /dev/null
meas tran out_rise  when v(n3)=$&half rise=1 td=$&in_fall > /dev/null
meas tran next_rise when v(n2)=$&half rise=1 td=$&out_rise > /dev/null

let ring_fall_ps  = (out_fall - in_rise) * 1e12
let ring_rise_ps  = (out_rise - in_fall) * 1e12
let ring_stage_ps = (next_rise - in_rise) / 10 * 1e12
print ring_fall_ps ring_rise_ps ring_stage_ps
.endc

.end
