.. ----------------------------------------------------------------------
.. template.rst   Row template of the Ipdex cells as drawn
.. ----------------------------------------------------------------------

==============
 Row template
==============

1. Scope
========

Every row cell of Ipdex is drawn on one template, which puts each NMOS in
the kit's isolated p-well with its body on VBN. The values below are the ones
drawn by ``scripts/template.tcl`` and the cell generators, in um from the
cell's lower left corner in R0. Every value of the plan held against the
kit's KLayout deck in the ``drc`` and ``abutment`` checks of ``signoff``, so
none had to move. The rule named beside each value is the one that sets it.

2. Site, rails and tracks
=========================

The site and the routing grid follow the kit's technology LEF, in which
Metal1 runs horizontally at a pitch of 0.42 and Metal2 vertically at a pitch
of 0.48, both with no offset. The following table gives the values.

=====================  ====================  =====================================
Item                   Value                 Reason
=====================  ====================  =====================================
Site ``ipdex_site``    0.48 by 5.04          one Metal2 pitch by 12 Metal1 tracks
Metal1 tracks          y = 0.42 k            Metal1 pitch
Pin centre lines       x = 0.48 k            Metal2 pitch
VSS rail, Metal1       y -0.22 to 0.22       shared with the flipped row below
VDD rail, Metal1       y 4.82 to 5.26        shared with the flipped row above
VBN track, Metal2      y 0.48 to 0.78        below every Metal1 pin
Cell boundary          prBoundary (189/4)    from the cell's FIXED_BBOX
=====================  ====================  =====================================

Each rail and the VBN track run over the full width of the cell. The VBN
track is a port on Metal2, so signal routes cross it on Metal4 and reach
pins from above it.

3. Wells, buried layer and implant
==================================

The isolated well of a row is bounded below by the NWell strip at the VSS
edge, above by the PMOS NWell, and underneath by nBuLay. The table below
gives the layers as drawn in every cell but the end cap.

=====================  ====================  ==============================================
Item                   Value                 Reason
=====================  ====================  ==============================================
Lower NWell strip      y -0.31 to 0.31       NW.a and the NWell-nBuLay ring of nmosi.d
NMOS active band       y 0.70 to 1.90        nmosi.c from the strip, with room to spare above
NWell lower edge       y 2.40                NW.c below the PMOS band
pSD lower edge         y 2.40                pSD.d and pSD.j to the NMOS band
PMOS active band       y 2.71 to 4.51        NW.c
NWell upper edge       y 5.35                NW.c above the band, merged with the row above
nBuLay                 y -0.62 to 5.35       nmosi.b below the NMOS band, NBL.b (DR-2, DR-9)
Side extension         0.48 past each side   NWell and nBuLay, against the pnpMPA reading (DR-8)
=====================  ====================  ==============================================

Magic has no drawn implant layer, so the pSD edge is drawn as a mask hint,
the cell property ``MASKHINTS_PSD``, one rectangle from the pSD lower edge to
the NWell upper edge across the cell. Magic 8.3.629 saves this property
empty when the ``property`` command sets it, so ``template::save`` writes the
line into the saved ``.mag`` text in the file's own units. Magic reads it back
and puts the rectangle on pSD (14/0). The pSD that Magic generates around
p-diffusion lies inside the hint, and pSD runs unbroken across each cell edge
(DR-3).

The isolated well carries a plain label VBN on ``pwell``, which Magic writes
as 40/25 text and reads back onto the well. The PMOS NWell carries a port
label VDD. Both are ``joined`` ports, because in a tapless cell they are
separate pieces that TAPBB ties at the row level.

A single cell also holds a second p-well piece, between the lower edge of the
nBuLay and the NWell strip. In a block this piece is the isolated well of the
flipped row below. It carries the same plain VBN label, and without it
``signoff extract`` writes it as an unlabelled net (``well_n0_48_n0_62`` for
INVBB_1, named after the piece's lower left corner).

4. Devices and pins
===================

The cells follow a few rules of their own, so that any two of them abut and
every pin can be reached from Metal2. The following table gives them.

===========================  ==================  =============================================
Rule                         Value               Reason
===========================  ==================  =============================================
Activ to the cell side       at least 0.105      half of Act.b, and more than ENDBB's bar needs
Pin width                    0.22                Via1 with V1.c on both sides
Pin reach                    a track at y 1.26   Metal2 via pad clear of the VBN track (M2.b)
                             or above
Gate length                  0.13                sg13_lv_nmos and sg13_lv_pmos
Drawn contact, least side    0.16                Magic's cifout writes a Cont cut only in an
                                                 area this wide (squares-grid 0 160 180)
Drawn Via1 to Via4,          0.20                the same for a 0.19 cut with 0.005 of border
least side                                       (squares-grid 5 190 220)
===========================  ==================  =============================================

Each pin is drawn on Metal1 and crosses at least one Metal1 track at or
above y = 1.26 on a pin centre line. A Via1 on that track has its Metal2 pad
0.335 above the VBN track, while the track below it at y = 0.84 would put the
pad on the track.

TAPBB's Via1 was once drawn 0.19 square and passed every cell check,
because Magic's extraction of the ``.mag`` still joins the two metals, while
the GDS held no cut (DR-10). It is now 0.20 square. ``make cuts`` runs ``scripts/cuts.tcl``, which reads the least sides
from the kit's Magic technology file and measures every drawn contact and via
of every cell against them.

The dual-rail cells close their routing with a few short Metal2 pieces,
none below y = 0.99, which keeps 0.21 from the VBN track (M2.b). Their
NMOS strips start at y = 0.72, so that a Metal1 track can pass below them,
and the widest single NMOS is then 1.18. Magic's LEF view covers all inner
Metal2 of a cell with one obstruction, so each input pin of these cells
takes its Via1 on a track above the top of that obstruction.

5. Taps, end cap and fill
=========================

TAPBB is two sites wide. Its ptap1 (0.50 by 0.50, y 0.90 to 1.40) ties the
isolated well to VBN through Metal1 and a Via1 on the VBN track, and its
ntap1 (0.50 by 0.50, y 4.10 to 4.60) ties the NWell to the VDD rail. Its
pSD hint stops 0.03 below the ntap1 (pSD.d1). TAPBB draws no NWell bar, so
the isolated well runs through it.

ENDBB is three sites wide and is drawn as the left end of a row, with its
outer side at x = 0. The table below gives its wells.

===================  =====================  ==============================================
Item                 Value                  Reason
===================  =====================  ==============================================
NWell bar            x 0 to 1.14, full      closes the isolated well (nmosi.d), and keeps
                     height of the wells    0.39 from Activ 0.09 inside the next cell (nmosi.c)
nBuLay               x 0.24 to 1.92         starts under the bar and encloses the next
                                            cell's NMOS by 1.24 (nmosi.b)
===================  =====================  ==============================================

The row's NWell strip and PMOS NWell continue from the bar to 0.48 past the
inner side. ENDBB is placed mirrored at the right end of a row. FILLBB is one
site wide and holds only the rails, the wells, the nBuLay, the VBN track and
the hint.

6. Tap spacing
==============

The latch-up rules LU.a and LU.b allow at most 20.00 from any P+Activ in NWell
to an nSD-NWell tie, and from any N+Activ in the isolated well to a pSD-PWell
tie. Both ties of TAPBB are 0.50 wide and centred in the cell. Between two
taps at a pitch P, the point farthest from both ties lies P / 2 from each tie
centre, that is P / 2 - 0.25 from each tie edge. The rule therefore holds for
P up to 2 x 20.00 + 0.50 = 40.50, or 84 sites (40.32).

The block uses 80 sites (38.40), which leaves 18.95 from the farthest point to
a tie edge. At a row end, the first tap must lie with its tie edge within
20.00 of the end cap's inner side.

7. Measured edges
=================

``scripts/edges.py`` measures the lower edge of the pSD and NWell pieces that
cover the PMOS band, at each side of every cell's GDS, 0.005 inside the
prBoundary. It passes an edge within 0.002 of 2.40. At the end cap's outer
side the NWell piece is the well bar, whose lower edge is the strip's. The
table below is generated by ``make edges`` from the GDS that
``scripts/views.tcl`` writes.

.. include:: edges.rst
