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

The library holds the six cells below. Each area is the figure
``CELL.area_um2`` of the sign-off run named in section 4, which is the cell's
width times the row height. The kit's cells are 3.78 um high, so the
isolated well costs a third more area for the same width.

=======  ============================  =====  ==========  ===================
Cell     Function                      Sites  Area, um2   Kit cell, um2
=======  ============================  =====  ==========  ===================
INVBB_1  Y = !A                        3      7.2576      sg13g2_inv_1, 5.44
INVBB_4  Y = !A, four times the drive  6      14.5152     sg13g2_inv_4, 10.89
TIEBB    HI = 1, LO = 0                4      9.6768
TAPBB    NWell to VDD, well to VBN     2      4.8384
ENDBB    row end cap                   3      7.2576
FILLBB   row fill                      1      2.4192
=======  ============================  =====  ==========  ===================

INVBB_1 is as wide as sg13g2_inv_1. TAPBB is the library's tap cell, ENDBB its
end cap, which is placed mirrored at the right end of a row, and FILLBB its
filler.

3. Devices
==========

The inverters are sized for the lv devices at 1.20 V with the PMOS 1.6 times
as wide as the NMOS, where the kit's inverters use 1.5, so that at tt the
rise delay of each inverter driving four copies of itself is within 5 % of
its fall delay (``benches/inverter_fo4.sp``). TIEBB drives
LO from an NMOS gated by HI, and HI from a PMOS whose gate a diode-connected
NMOS holds low, so that no gate is tied straight to a rail and the cell has
one DC state. The table below gives the devices of each cell.

=======  ===========================  ===========================
Cell     NMOS, w in um                PMOS, w in um
=======  ===========================  ===========================
INVBB_1  1 x 0.74                     1 x 1.20
INVBB_4  4 x 0.74                     4 x 1.20
TIEBB    0.74 pull-down, 0.74 diode   0.96 pull-up
=======  ===========================  ===========================

4. Runs
=======

The figures of section 2 come from the ``signoff run`` inside ``.ci/run`` on a
clean clone of commit bbfcfa2, which ended SIGNOFF OPEN. In that run ``drc``,
``abutment``, ``lvs``, ``pex``, ``lef`` and ``rebuilt`` passed for all six
cells, and ``original`` and ``logic`` for INVBB_1, INVBB_4 and TIEBB, as the
other three have no device or output to judge. The whole ``.ci/run`` took
16.8 s on 8 cores, and 23.2 s when held to 2 cores with ``taskset -c 0,1``.
No cell is characterised yet, so these times hold no characterisation.
