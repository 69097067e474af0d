second measurement of the sequence of D4XOR2, for tests/sequence.test
* ----------------------------------------------------------------------
* second.sp   The transition of benches/sequence.sp, written apart from it
* ----------------------------------------------------------------------

* The same edges as the bench, built from PULSE sources in series, and
* measured another way.
*   null_yl      TRIG/TARG from B_H's second fall through vdd/2 to Y_L's
*                first fall through 10 % of vdd, since Y_L rises only once
*   yh_max       Y_H's highest level in the first null window, which shows
*                that Y_L is the worse output there
*   crowbar      the charge through an ammeter inside the DUT that joins
*                the sources of all its NMOS on VSS (D4XOR2_SPLIT, written
*                by the test) over 3.5 to 5 ns, divided by the window, in nA
*   held_min     Y_H's lowest level from A_H's second fall to B_L's
*                second fall, both through vdd/2
*   held_end     Y_H at B_L's second fall through vdd/2
*   second_null  TRIG/TARG from B_L's second fall through vdd/2 to Y_H's
*                first fall through 10 % of vdd, since Y_H rises only in
*                the second cycle
* The test runs this in a folder holding header.spice (models, .temp, vdd
* and vbn) and cells.spice (D4XOR2 and D4XOR2_SPLIT).

.include header.spice
.include cells.spice

vsupply  vdd  0  {vdd}
vbody    vbn  0  {vbn}

* A_H high from 3 to 8.5 ns and from 9.5 to 11.5 ns
va1  a_h   amid  PULSE(0 {vdd} 3n 40p 40p 5.46n 200n)
va2  amid  0     PULSE(0 {vdd} 9.5n 40p 40p 1.96n 200n)
* B_H high 0.2 to 0.8 ns (A null, NH discharged) and 5 to 6 ns
vb1  b_h   bmid  PULSE(0 {vdd} 0.2n 40p 40p 0.56n 200n)
vb2  bmid  0     PULSE(0 {vdd} 5n 40p 40p 0.96n 200n)
* B_L high 1.2 to 1.8 ns (A null, NL discharged) and 10.5 to 13.5 ns
vc1  b_l   cmid  PULSE(0 {vdd} 1.2n 40p 40p 0.56n 200n)
vc2  cmid  0     PULSE(0 {vdd} 10.5n 40p 40p 2.96n 200n)

xdut  a_h 0 b_h b_l y_h y_l vdd 0 vbn D4XOR2_SPLIT

* four D4XOR2 loads on B_H of each output
x1  0 0 y_h 0 o1h o1l vdd 0 vbn D4XOR2
x2  0 0 y_h 0 o2h o2l vdd 0 vbn D4XOR2
x3  0 0 y_h 0 o3h o3l vdd 0 vbn D4XOR2
x4  0 0 y_h 0 o4h o4l vdd 0 vbn D4XOR2
x5  0 0 y_l 0 o5h o5l vdd 0 vbn D4XOR2
x6  0 0 y_l 0 o6h o6l vdd 0 vbn D4XOR2
x7  0 0 y_l 0 o7h o7l vdd 0 vbn D4XOR2
x8  0 0 y_l 0 o8h o8l vdd 0 vbn D4XOR2

.tran 5p 15.52n
.meas tran null_yl TRIG v(b_h) VAL={vdd/2} FALL=2 TARG v(y_l) VAL={0.1*vdd} FALL=1
.meas tran yh_max  MAX v(y_h) FROM=6.02n TO=8n

* charge through the ammeter over the window, and its mean in nA
.meas tran q_window INTEG i(v.xdut.vnsources) FROM=3.5n TO=5n
.meas tran crowbar  param='q_window / 1.5n * 1e9'

* second cycle
.meas tran held_min    MIN v(y_h) FROM=11.52n TO=13.52n
.meas tran held_end    FIND v(y_h) AT=13.52n
.meas tran second_null TRIG v(b_l) VAL={vdd/2} FALL=2 TARG v(y_h) VAL={0.1*vdd} FALL=1
.end
