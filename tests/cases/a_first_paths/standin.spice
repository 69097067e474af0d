* ----------------------------------------------------------------------
* standin.spice   A D4XOR2 of ideal currents, for a_first_paths.test
* ----------------------------------------------------------------------

* Each stand-in device carries 1 uA from its VDD side to its VSS side for
* each volt on its gate, whatever its other terminals do.
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
gchannel  s  d  g  0  1u
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=0.13u
gchannel  d  s  g  0  1u
.ends sg13_lv_nmos

* The gate waveforms are in uA and ps from hold_from, the bench's window
* start, with 1 ps edges centred on each step. DH's stack is larger than
* its pull-down, and DL's pull-down is larger than its stack. Both pairs
* of DL also conduct in pulses that end 2 ps before the window and start
* 2 ps after it. Every pull-down returns to VSS through nl, and a foot
* carries its own current from nl to VSS.
.subckt D4XOR2 A_H A_L B_H B_L Y_H Y_L VDD VSS VBN
xstack_h     dh  gate_stack_h     sh  VDD  sg13_lv_pmos  w=1u l=0.13u
xpulldown_h  dh  gate_pulldown_h  nl  VBN  sg13_lv_nmos  w=1u l=0.13u
xstack_l     dl  gate_stack_l     sl  VDD  sg13_lv_pmos  w=1u l=0.13u
xpulldown_l  dl  gate_pulldown_l  nl  VBN  sg13_lv_nmos  w=1u l=0.13u
xfoot        nl  gate_foot        VSS VBN  sg13_lv_nmos  w=1u l=0.13u

* DH, stack 1 uA over 2 to 40 ps, 3 uA over 100 to 300 ps, 1 uA over
* 460 to 498 ps
vgate_stack_h  gate_stack_h  0  PWL(0 0
+   {hold_from+1.5p} 0    {hold_from+2.5p} 1    {hold_from+39.5p} 1   {hold_from+40.5p} 0
+   {hold_from+99.5p} 0   {hold_from+100.5p} 3  {hold_from+299.5p} 3  {hold_from+300.5p} 0
+   {hold_from+459.5p} 0  {hold_from+460.5p} 1  {hold_from+497.5p} 1  {hold_from+498.5p} 0)

* DH, pull-down 1 uA over 2 to 40 ps, -1 uA over 120 to 170 ps, 1 uA
* over 200 to 300 ps and over 460 to 498 ps
vgate_pulldown_h  gate_pulldown_h  0  PWL(0 0
+   {hold_from+1.5p} 0    {hold_from+2.5p} 1    {hold_from+39.5p} 1   {hold_from+40.5p} 0
+   {hold_from+119.5p} 0  {hold_from+120.5p} -1 {hold_from+169.5p} -1 {hold_from+170.5p} 0
+   {hold_from+199.5p} 0  {hold_from+200.5p} 1  {hold_from+299.5p} 1  {hold_from+300.5p} 0
+   {hold_from+459.5p} 0  {hold_from+460.5p} 1  {hold_from+497.5p} 1  {hold_from+498.5p} 0)

* DL, stack 5 uA over -40 to -2 ps, a triangle from 100 to 300 ps with
* 2 uA at 200 ps, -1 uA over 350 to 400 ps, 5 uA over 502 to 540 ps
vgate_stack_l  gate_stack_l  0  PWL(0 0
+   {hold_from-40.5p} 0   {hold_from-39.5p} 5   {hold_from-2.5p} 5    {hold_from-1.5p} 0
+   {hold_from+100p} 0    {hold_from+200p} 2    {hold_from+300p} 0
+   {hold_from+349.5p} 0  {hold_from+350.5p} -1 {hold_from+399.5p} -1 {hold_from+400.5p} 0
+   {hold_from+501.5p} 0  {hold_from+502.5p} 5  {hold_from+539.5p} 5  {hold_from+540.5p} 0)

* DL, pull-down 5 uA over -40 to -2 ps, 4 uA over 100 to 450 ps, 5 uA
* over 502 to 540 ps
vgate_pulldown_l  gate_pulldown_l  0  PWL(0 0
+   {hold_from-40.5p} 0   {hold_from-39.5p} 5   {hold_from-2.5p} 5    {hold_from-1.5p} 0
+   {hold_from+99.5p} 0   {hold_from+100.5p} 4  {hold_from+449.5p} 4  {hold_from+450.5p} 0
+   {hold_from+501.5p} 0  {hold_from+502.5p} 5  {hold_from+539.5p} 5  {hold_from+540.5p} 0)

* foot, 2 uA over 100 to 300 ps and 5 uA over 460 to 498 ps
vgate_foot  gate_foot  0  PWL(0 0
+   {hold_from+99.5p} 0   {hold_from+100.5p} 2  {hold_from+299.5p} 2  {hold_from+300.5p} 0
+   {hold_from+459.5p} 0  {hold_from+460.5p} 5  {hold_from+497.5p} 5  {hold_from+498.5p} 0)

* supplies of the devices, and levels for the other nets
rstack_h  sh   VDD  1k
rstack_l  sl   VDD  1k
rdh       dh   VDD  1k
rdl       dl   VDD  1k
rreturn   nl   VSS  1k
ryh       Y_H  VSS  1k
ryl       Y_L  VSS  1k
.ends D4XOR2
