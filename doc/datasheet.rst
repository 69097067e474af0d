.. ----------------------------------------------------------------------
.. datasheet.rst   Cells, areas and run times of the Ipdex library
.. ----------------------------------------------------------------------

=================
 Ipdex datasheet
=================

1. Library
==========

Ipdex cells run from a 1.20 V supply and use only the kit's sg13_lv_nmos and
sg13_lv_pmos devices, with a gate length of 0.13 um. Every NMOS body is the
isolated p-well on VBN, and every PMOS body is the NWell on VDD. The cells
sit on the 5.04 um row of ``doc/template.rst`` and have no well ties of their
own, so each row holds TAPBB at most 84 sites apart and ENDBB at both ends.
The specification's corners are typical (tt, 1.20 V, 25 C) and slow (ss,
1.08 V, 125 C), both with VBN at 0 V.

2. Cells
========

The library holds the eight cells below. Each area is the figure
``CELL.area_um2`` of the sign-off run named in section 8, which is the cell's
width times the row height. The kit's cells are 3.78 um high, so the
isolated well costs a third more area for the same width.

=========  ============================  =====  ==========  ====================
Cell       Function                      Sites  Area, um2   Kit cell, um2
=========  ============================  =====  ==========  ====================
INVBB_1    Y = !A                        3      7.2576      sg13g2_inv_1, 5.44
INVBB_4    Y = !A, four times the drive  6      14.5152     sg13g2_inv_4, 10.89
TIEBB      HI = 1, LO = 0                4      9.6768
TAPBB      NWell to VDD, well to VBN     2      4.8384
ENDBB      row end cap                   3      7.2576
FILLBB     row fill                      1      2.4192
DRXOR2_CK  Y = A ^ B, dual-rail domino   16     38.7072     sg13g2_xor2_1, 14.52
D4XOR2     Y = A ^ B, dual-rail D4L      14     33.8688     sg13g2_xor2_1, 14.52
=========  ============================  =====  ==========  ====================

INVBB_1 is as wide as sg13g2_inv_1. TAPBB is the library's tap cell, ENDBB its
end cap, which is placed mirrored at the right end of a row, and FILLBB its
filler. The kit's XOR2 is a static single-rail gate, so it stands beside the
dual-rail cells only as a measure of area. D4XOR2 is two sites narrower than
DRXOR2_CK, because it has no foot and its precharge stacks fit in the PMOS
band beside the keepers.

3. Devices
==========

The inverters are sized for the lv devices at 1.20 V with the PMOS 1.6 times
as wide as the NMOS, where the kit's inverters use 1.5, so that the rise
delay of each inverter driving four copies of itself is within 5 % of its
fall delay at tt (section 4). TIEBB drives LO from an NMOS gated by HI, and
HI from a PMOS whose gate a diode-connected NMOS holds low, so that no gate
is tied straight to a rail and the cell has one DC state.

Both XOR2 cells share one pull-down. The A devices sit next to the dynamic
nodes DH and DL, and the B devices below them, each B device shared by both
nodes, so that the path that evaluates has the whole B width. DRXOR2_CK adds a
foot on CK below the B devices and precharges each node through one PMOS on
CK. D4XOR2 has no foot and precharges each node through two PMOS in series,
gated by B_L and B_H, so that it precharges exactly while B is null. Each
dynamic node drives an output inverter, skewed towards the rising output,
and a keeper gated by that output. The keeper is the narrowest PMOS whose
diffusion holds a contact without a step, and section 5 gives its margin at
the leakage corner. The NMOS band of the row holds 1.18 um, which sets the
widest single NMOS. The cells are sized for a fan-out of four of their own
kind at tt.

The table below gives the devices of each cell, with the number of fingers
where a device has more than one.

=========  ======================================  =====================================
Cell       NMOS, w in um                           PMOS, w in um
=========  ======================================  =====================================
INVBB_1    1 x 0.74                                1 x 1.20
INVBB_4    4 x 0.74                                4 x 1.20
TIEBB      0.74 pull-down, 0.74 diode              0.96 pull-up
DRXOR2_CK  A 4 x 1.18, B 2 x (2 x 1.0),            precharge 2 x 0.50, keeper 2 x 0.30,
           foot 2 x 1.18, output 2 x 1.18          output 2 x (2 x 1.25)
D4XOR2     A 4 x 1.18, B 2 x (2 x 1.0),            stack 2 x (1.0 + 1.0 in series),
           output 2 x 1.18                         keeper 2 x 0.30, output 2 x (2 x 1.25)
=========  ======================================  =====================================

Every gate is 0.13 um long. The layouts of the two XOR2 cells carry short
Metal2 pieces inside, which Magic's LEF view writes as one obstruction from
y = 0.99 um, so each input pin takes its via above that obstruction.

4. Inverter delays
==================

The table below gives the delay of each inverter driving four copies of
itself, each copy loaded in turn by four more, with an input slew from a
stage of the same kind, at tt on the netlists of ``signoff extract``. The
figures come from ``make inverter-fo4`` on commit 7efaa87.

==============  ==========  ==========
Cell            Fall, ps    Rise, ps
==============  ==========  ==========
INVBB_1         65.6        63.6
INVBB_4         57.5        55.6
sg13g2_inv_1    60.5        59.5
==============  ==========  ==========

INVBB_1 is about 7 % slower than the kit's inverter in this setup, and its
input carries 14 % more gate area than before its PMOS grew from 0.96 um.

5. Dynamic cells
================

5.1 Protocol
------------

A dual-rail signal X travels on two wires, X_H and X_L. Both low is the null
state, X_H high alone is a valid 1 and X_L high alone a valid 0, and the two
are never high together. DRXOR2_CK precharges while CK is low and evaluates
when CK rises, and its inputs rise only before or during evaluation. D4XOR2
has no clock. It precharges while its B pair is null and evaluates when B_H
or B_L rises, and its A pair may become valid before or after B. Each cell
holds an evaluated output until it precharges, even when its other inputs
return to null first, for as long as the two bounds below allow.

D4XOR2 lets A return to null before B for at most 100 ns from A's null to
B's null, which is the protocol's longest gap. While A is null and B valid,
the discharged dynamic node floats with its keeper off and the precharge
stack leaks into it, so the held output decays after a time that section 5.3
gives at the leakage corner.

DRXOR2_CK lets CK stay high for at most 100 ns once either input pair has
returned to null, which is the protocol's longest hold. While a pair is null
and CK is high, the discharged dynamic node floats in the same way, so a
clock that pauses for longer must pause low or with both pairs valid.

The Verilog models follow the same protocol. Each holds an evaluated output
until CK falls or B returns to null, and drives X on both outputs when an
input evaluates again to the other value before that or when both rails of a
pair are high. The D4XOR2 model also drives X once A has been null for
100 ns with B valid, and the DRXOR2_CK model once CK has stayed high for
100 ns with a pair null, so that a simulation of a datapath that parks A or
pauses its clock high shows the violation.

5.2 Sequencing of D4XOR2
------------------------

The benches of the specification's rows judge the sequencing of D4XOR2 on the
extracted netlists. In the sequence bench each output of D4XOR2 drives the
B_H inputs of four D4XOR2 and every input edge is a 40 ps ramp. Its first
cycle evaluates A before B and returns B to null first. Its second cycle
evaluates A, then B, returns A to null, and returns B to null 2 ns later. The
table below gives the figures at each corner, from the sign-off run named in
section 8.

==================================================  ===========  ===========  =========
Figure                                              tt_vbn0      ss_vbn0      Limit
==================================================  ===========  ===========  =========
Return to null after B, ``sequence.null_ps``        278.9 ps     437.2 ps     500 ps
Crowbar current, ``sequence.crowbar_na``            16.4 nA      22.8 nA      69 nA
Lowest held output with A null, ``held_v``          1.197 V      1.077 V
Lowest held output as share of VDD, ``held_pct``    99.77 %      99.72 %      90 %
Return to null after B, A null first                233.2 ps     364.5 ps
VSS current after A's null, ``a_null_vss_ua``       -0.96 uA     -0.83 uA
==================================================  ===========  ===========  =========

The crowbar limit is three times the good cell's worst reading, rounded up.
The held output dips by a few millivolts as A falls and is back at VDD when
B returns to null, as the model predicts. The last two figures have no limit.
The VSS current after A's null is the mean over the 0.5 ns that follow it.
The design review gives the readings of the planted
fault that gates the precharge stacks by A (DR-1, DR-22).

5.3 Keepers and the low hold
----------------------------

The keeper bench holds every dynamic node of both cells for 1 us of
evaluation at ff, 1.32 V and 125 C, with its pull-down off, at VBN -0.25 V,
0 V and +0.4 V. The table below gives the worst droop of each cell in the
run named in section 8, against the specification's 100 mV.

=========  ==========  ==========  ============
Cell       VBN -0.25   VBN 0 V     VBN +0.4 V
=========  ==========  ==========  ============
DRXOR2_CK  6.85 mV     6.95 mV     6.86 mV
D4XOR2     0.75 mV     0.82 mV     1.25 mV
=========  ==========  ==========  ============

The droop of DRXOR2_CK is a dip within 0.2 ns of the clock edge, while the
held node shares charge with the inner nodes that the edge opens to it. A
rerun of the bench's deck with measures at fixed times put DH at VBN 0 V
back within 0.1 mV of its start level 1 ns after the edge, where the keeper
holds it about the leakage current times the keeper's on-resistance below
VDD.

These droops hold when the inner nodes under the held node start charged.
When A rises after B in D4XOR2, or after CK in DRXOR2_CK, onto an inner node
that an earlier cycle left discharged, which the protocol allows, the held
node shares its charge with that node and dips by more than the
specification's 100 mV until its keeper restores it. No output switches in
that case.

The same bench evaluates D4XOR2 in each of its four input states, returns A
to null 1 ns later with B valid, and times the held output from A's null
until it falls through 90 % of VDD. It evaluates DRXOR2_CK in each of its
four input states when CK rises, returns both pairs to null 1 ns later with
CK high, and times the held output from their null in the same way. The
table below gives the shorter of the two states that hold each output, from
the same run, against the bound of 100 ns in the rows low_hold (D4XOR2) and
ck_hold (DRXOR2_CK). A time of 999.0 ns is the whole window, in which the
output did not fall.

=========  ======  ==========  ==========  ============
Cell       Output  VBN -0.25   VBN 0 V     VBN +0.4 V
=========  ======  ==========  ==========  ============
D4XOR2     Y_H     338.0 ns    361.3 ns    999.0 ns
D4XOR2     Y_L     341.7 ns    364.4 ns    999.0 ns
DRXOR2_CK  Y_H     413.3 ns    401.0 ns    999.0 ns
DRXOR2_CK  Y_L     412.2 ns    399.9 ns    999.0 ns
=========  ======  ==========  ==========  ============

In D4XOR2 reverse bias shortens the hold, because it weakens the off A
devices that pull the floating node down against the stack's leakage, and
forward bias lengthens it. DRXOR2_CK holds about 3 % longer at VBN -0.25 V
than at 0 V. The shortest holds are 3.4 times the longest gap for D4XOR2 and
4.0 times the longest hold for DRXOR2_CK, so neither low node needs a keeper
of its own. ``tests/keeper.test`` compares the hold of one D4XOR2 state at
VBN 0 V with the node's capacitance times its rise to the output inverter's
90 % point, divided by its leakage current, which gives 399.0 ns against the
bench's 390.4 ns.

6. Timing
=========

``make lib`` characterises the five cells with outputs at both corners on
the netlists that ``signoff extract`` writes, in one ngspice session per
cell, corner and arc, and writes ``lib/ipdex_tt_vbn0.lib`` and
``lib/ipdex_ss_vbn0.lib``. Each table has five input slews from 0.02 to
1 ns by five loads from 1 to 100 fF. Delays are taken at 50 % of the supply
and slews from 20 to 80 %, with straight input ramps. Each arc is taken in
the slowest of the side states that its condition allows, which the session
finds at three grid points before it sweeps the table. Each table point runs
with a largest time step of a tenth of the output transition that those
three points give at its load, between 1 and 20 ps. The dual-rail cells
have an evaluation arc from each input rail to the output that it raises,
and return-to-null arcs from CK of DRXOR2_CK and from the B rails of D4XOR2,
which give the fall tables. The Verilog models carry the centre entry of
each typical table (0.15 ns, 10 fF) as their ``specify`` delays.

The table below gives each cell at both corners, as ``make timing-summary``
printed it after the run named in section 8. The input capacitance is the
range over the cell's inputs. Each fan-out-of-four delay is the slowest arc
that raises an output, or lowers one, with a load of four inputs of its
related pin's kind and the input slew that a like stage gives. For the
dual-rail cells the rise figure is an evaluation and the fall figure a
return to null. The energy is the mean internal energy per output
transition at those points, without the load's C V^2, and the leakage is
the mean over the static states that the arcs pass through.

=========  =======  =========  ==========  ==========  ==========  ===========
Cell       Corner   Input, fF  FO4 rise,   FO4 fall,   Energy, fJ  Leakage, pW
                               ps          ps
=========  =======  =========  ==========  ==========  ==========  ===========
INVBB_1    tt_vbn0  3.49       66.5        66.5        1.86        60.3
INVBB_1    ss_vbn0  3.37       105.2       106.1       1.55        320.1
INVBB_4    tt_vbn0  12.52      59.1        58.9        5.86        241.1
INVBB_4    ss_vbn0  12.03      92.1        92.3        4.76        1280.2
TIEBB      tt_vbn0                                                 37.1
TIEBB      ss_vbn0                                                 8.4
DRXOR2_CK  tt_vbn0  3.92-6.16  121.2       239.5       14.75       475.6
DRXOR2_CK  ss_vbn0  3.76-5.92  191.9       376.1       11.80       2500.0
D4XOR2     tt_vbn0  3.99-9.60  135.3       255.4       15.94       517.5
D4XOR2     ss_vbn0  3.89-9.34  215.8       405.6       12.89       2687.7
=========  =======  =========  ==========  ==========  ==========  ===========

The slowest arcs of DRXOR2_CK are CK to Y_H, rising and falling, and those of
D4XOR2 are B_H to Y_H. The B_H input of D4XOR2 reads 9.6 fF against 6.0 fF
for B_L at tt. In the extracted netlist B_H carries 3.4 fF of wiring
capacitance against 0.7 fF for B_L, and its PMOS sit next to the dynamic
nodes, whose swing couples back into it, while those of B_L sit next to
VDD.

For INVBB_1 and INVBB_4 the fan-out-of-four delays from the tables lie
within 6 % of the inverter-fo4 deck of section 4, in which real inverters
drive each other. ``tests/summary.test`` holds them to
10 % of that deck, and ``tests/characterise.test`` characterises the kit's
sg13g2_inv_1 with the same code at three of the kit's own table points,
where its delays lie 1 % to 5 % below the kit's.

The leakage of each state is read 20 us after the state is reached, because
the inner nodes of the dual-rail cells settle slowly after charge sharing.

``make bench-char`` times one 5 by 5 arc of INVBB_1 at tt twice, as the
project's one session per arc and as one ngspice process per table point,
with the same decks and largest steps, which give the same delays. On the
clone of the run named in section 8 it read 0.103 s per point in the session
and 0.255 s per point as separate processes, a ratio of 2.5, and on a clean
clone of commit a8f7ff0, whose characteriser is the same, it read 2.0. Both
are under the project's aim of 5. Starting ngspice and reading the models
adds about 0.15 s to each point, more than the session's whole time per
point, so no saving in starts alone can reach 5 on an arc this small. The
session time includes its three search runs and its leakage run.

7. Routed block
================

The test block ``block/ipdex_block.v`` is an 8-bit dual-rail parity tree. Eight
DRXOR2_CK form the XOR of two operands under one clock, seven D4XOR2 reduce
the eight results, and two more D4XOR2 take constant A operands from the two
TIEBB, one inverting and one passing. INVBB_1 and INVBB_4 buffer the clock and
drive the two output rails. ``make block`` places and routes it with
``block/flow.tcl`` and writes its GDS with ``block/gds.tcl``. The table below
gives the block in the run named in section 8, from the flow's log and the
figure ``routed_instances`` of the sign-off report.

=====================================  ====================================
Item                                   Value
=====================================  ====================================
Rows                                   3 of 160 sites, core 76.80 x 15.12 um
Instances                              193, of which 26 logic, 6 TAPBB,
                                       6 ENDBB and 155 FILLBB
Utilisation before fill                68 % (786 um2 of the core)
Tap columns                            sites 39 and 119 of every row
Wire length, Metal2                    191 um
Wire length, Metal3                    851 um
Wire length, Metal4                    389 um
Wire length, Metal1 and Metal5         0 um
Vias                                   358
Router violations                      0
Flow run time                          6.9 s
=====================================  ====================================

The rows alternate R0 and MX from the bottom, so rows 0 and 1 share a VDD edge
and rows 1 and 2 a VSS edge. VDD and VSS run on the Metal1 rails and join
through two pairs of vertical TopMetal1 straps 2.20 um wide. Each tap column
carries a 0.30 um Metal4 strap for VBN, with a Via2 and a Via3 stacked on
TAPBB's Via1 at every row's track, and the first strap runs on to the VBN pin
at the die's top edge. No signal wire lies on Metal1, since every pin is
reached by a Via1 above the VBN track, and signals cross rows on Metal3 and
Metal4.

Signoff's ``routed`` check passes the block, with no DRC violation and all
284 devices matched in LVS. The block's own check ``make well-ties`` finds
three wells with two ties each, and every N+ active within 20 um of a tie in
its own well.

8. Runs
=======

The figures of sections 2, 5, 6 and 7 come from ``.ci/run`` on a clean clone
of commit b796b34, whose ``signoff run`` ended SIGNOFF OPEN, and from
``make timing-summary``, ``make bench-char`` and ``make a-first-paths`` run
afterwards in that clone.
In that run ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``rebuilt``
passed for all eight cells, ``original`` and ``logic`` for the five with
devices and outputs, ``liberty`` and ``arcs`` for both libraries, ``routed``
for the block, and ``spec`` passed the rows null_return, crowbar,
a_first_hold, keeper_hold, low_hold and ck_hold. ``faults`` caught the
precharge fault in ``logic``, in null_return and in a_first_hold,
tapbb_no_ptap in the block's LVS, and row_without_tap_ties in
``make well-ties``. The entries
d4xor2_precharge_on_a_crowbar and row_without_tap stand in
``signoff/pending``. The project's own tests passed 233 of 233. The whole
``.ci/run``, characterisation included, took 9 min 42 s on 8 cores. On a
clean clone of commit a8f7ff0, whose characteriser is the same, it took
21 min 48 s when held to 2 cores with ``taskset -c 0,1``. In the run of
b796b34 the keeper bench took 55 s of one core and the sequence bench 10 to
11 s per corner.
