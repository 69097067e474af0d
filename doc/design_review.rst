.. ----------------------------------------------------------------------
.. design_review.rst   Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------

===============
 Design review
===============

1. Sources
==========

The plan had one round of review, which found DR-1 to DR-7, and DR-8 and
DR-9 came from a trial layout drawn afterwards. DR-10 to DR-12 came from a
routing trial of the first six cells. A second review read the plan and the
specification again and raised cases numbered R2-1 onwards. A review of the
block and fault changes raised DR-13 to DR-17. DR-18 came from a trial of the
bias rule, DR-19 and DR-20 from a trial of the chip's frame, DR-21 to DR-23
from trials of the landed central cells, DR-24 to DR-28 from a review of
the plan's changes after them, DR-29 from a re-simulation of the shipped
Liberty tables, and DR-30 from a long hold of the extracted DRXOR2_CK. This table states for each finding the case
that fails, the fix taken and what covers it in this repository today. A
cover that is not built yet is named with the pending row that holds it. The
figures of DR-2 to DR-16 come from the ``signoff run`` inside ``.ci/run`` on
a clean clone of commit f57d589, and those of DR-1, DR-17 and DR-21 to DR-28
from the run named in section 8 of the Ipdex datasheet.

2. Findings
===========

The findings are listed below in the order of their numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The crowbar row, a mean VDD current over the gap between A and B
       evaluating in D4XOR2, could not tell the A-gated precharge fault from
       the good cell, because the keeper restores the shared charge.
     - The crowbar figure is the mean VSS current from t0 + 0.5 ns to
       t0 + 2 ns, with a limit locked only after the good and faulted cells
       are measured at every corner. The fault is also caught where it
       really breaks, by ``logic`` and the row null_return.
     - The bench ``sequence`` (``benches/sequence.tcl``) on the extracted
       D4XOR2, and four fault entries that gate the precharge stacks by
       A_H and A_L (``tests/faults/d4xor2_precharge_on_a.patch``). In the
       run, ``logic``, the row null_return (the 2000 ps window at both
       corners) and the row a_first_hold caught the fault. The crowbar row
       did not. The faulted copy read 21.3 nA at tt and 35.9 nA at ss
       against the 69 nA limit, so that entry stands in ``signoff/pending``
       with the figures of DR-22.
   * - DR-2
     - high
     - Two rows sharing VDD merge their NWells into one 5.28 um wide well,
       under which the kit's deck generates nBuLay, leaving same-net gaps of
       0.16 um to the drawn nBuLay (NBL.b).
     - The drawn nBuLay runs up to the NWell's upper edge and merges with the
       flipped row's. DR-9 moved that edge from 5.04 to 5.35.
     - Signoff ``abutment``, which passes on every pair in every flip in this
       run, and ``routed``, whose DRC found no violation in the three-row
       block, where row 0 shares its VDD edge with row 1 and row 1 its VSS
       edge with row 2.
   * - DR-3
     - high
     - Magic generates pSD only around p-diffusion, so no cell had its pSD
       edge at 2.40 and pSD.b failed between abutted cells.
     - A ``MASKHINTS_PSD`` rectangle from 2.40 to 5.35 across each cell,
       written into the ``.mag`` text because the ``property`` command saves
       it empty, with every p-diffusion starting at 2.71.
     - Signoff ``drc`` and ``abutment``, and ``scripts/edges.py`` in
       ``make test``, which measures both edges at both sides of every cell's
       GDS (``doc/template.rst`` section 7) and has its own cases in
       ``tests/edges.test``.
   * - DR-4
     - medium
     - Metal5 is horizontal in the kit's technology LEF, so Metal5 straps run
       parallel to the rails and leave the VSS rails of two rows unjoined.
     - Vertical TopMetal1 straps for VDD and VSS, and VBN straps on Metal4,
       with the Metal2 via pad at the VSS rail 0.26 um clear of the VBN
       tracks.
     - Signoff ``routed``, whose LVS matched the block's 284 devices in this
       run with VDD and VSS joined through two pairs of TopMetal1 straps,
       and the router of ``block/flow.tcl``, which left no violation.
   * - DR-5
     - medium
     - The bias rule chose FBB at a few pA of junction current, near
       +0.14 V, and gave no bound for RBB inside the sweep.
     - FBB is the largest VBN at which INVBB_1's NMOS junction current stays
       within its own off-state leakage at 0 V. RBB is bounded by VDB_MAX and
       by 1 uA in the VBN pad diode at 125 C.
     - Not built yet. ``char/bias_study.tcl`` and the two bias corners stand
       in ``signoff/pending`` as ``brief:study:bias``,
       ``brief:corner:tt_fbb`` and ``brief:corner:tt_rbb``.
   * - DR-6
     - high
     - Sweeping every side state over a 7 by 7 grid at six corners did not
       fit 60 minutes of CI on 8 cores, and far less on 2.
     - One job per cell, corner and arc, with the slowest side state found at
       three grid points and then swept alone over 5 by 5, four corners, and
       a CI time measured on 8 and 2 cores by each issue that adds cells or
       corners.
     - ``make lib`` (``char/characterise.tcl``), which runs 29 arc jobs
       per corner at the two corners built so far, each one ngspice session
       that finds the slowest side state at three grid points and then sweeps
       that state alone. ``doc/datasheet.rst`` section 8 gives the CI time of
       the run, characterisation included, on 8 and on 2 cores.
   * - DR-7
     - low
     - Keepers sized at ss lose about 19 times their margin to NMOS leakage
       at ff, 1.32 V, 125 C with forward bias, which no corner of the plan
       showed.
     - Keepers are sized at that leakage corner, and a bench that starts
       from charged inner nodes holds every dynamic node for 1 us there
       with at most 100 mV of droop. When A rises late onto a discharged
       inner node, the held node dips by more than 100 mV and fails that
       bound, as section 5.3 of the Ipdex datasheet states.
     - The bench ``keeper`` (``benches/keeper.tcl``) and the row
       keeper_hold. In the run the worst droop over every dynamic node of
       DRXOR2_CK and D4XOR2, at VBN -0.25, 0 and +0.4 V, was 6.95 mV.
       ``tests/keeper.test`` compares the droop of DRXOR2_CK's DH with its
       keeper deleted against the leakage current times the time over the
       node's capacitance.
   * - DR-8
     - high
     - A 1.44 um cell whose NWell and nBuLay stop at its sides is read by
       Magic as a pnpMPA island in place of its PMOS, and fails LVS.
     - NWell and nBuLay run 0.48 um past each side of every cell, VDD is a
       port label on the NWell and VBN a plain label on the isolated well.
     - Signoff ``lvs``, which matches INVBB_1, INVBB_4, TIEBB, TAPBB, ENDBB
       and FILLBB in this run.
   * - DR-9
     - medium
     - Magic writes nBuLay under the whole NWell of TAPBB, up to 5.35, which
       left 0.31 um notches against neighbours whose nBuLay stopped at 5.04
       (NBL.b).
     - Every cell draws nBuLay up to 5.35.
     - Signoff ``drc``, with each cell between taps and end caps, and
       ``abutment``, which both pass in this run.
   * - DR-10
     - high
     - TAPBB's Via1 was drawn 0.19 um square, in which Magic's cifout writes
       no cut, so no row's well reached VBN in GDS while every cell check
       passed on the ``.mag``.
     - The Via1 is drawn 0.20 um square, and every contact and via of every
       cell is measured against the least sides of the kit's cifout rules.
     - Signoff ``routed``, whose LVS in this run found every NMOS body of the
       block on VBN, the fault tapbb_no_ptap, which ``faults`` caught in
       ``routed:lvs``, and ``make cuts`` (``scripts/cuts.tcl``, with its
       cases in ``tests/cuts.test``), which passed 194 contacts in eight
       cells in ``make test``.
   * - DR-11
     - high
     - Signoff's block LVS joins the wells of two rows that share a VSS edge,
       because the kit's Magic read-back grows and shrinks pwell by 0.42 um
       across the 0.62 um NWell strip, so a row without TAPBB still matches.
     - No change to the design, since the strip is the kit's own isolation.
       ``block/well_ties.py`` stands in as the project's own check.
     - The fault row_without_tap, which drops the taps of row 1. In this
       run ``routed`` passed it, so it stands in ``signoff/pending`` with a
       reason that starts with 'tool:'. The entry row_without_tap_ties runs
       ``make well-ties`` on the same patch, and ``faults`` caught it.
       ``tests/well_ties.test`` holds the cases of the check.
   * - DR-12
     - medium
     - OpenROAD's ``tapcell`` staggers the inner rows, leaving one inner
       row's first tie 37 um from its end cap, and the kit's LU.a and LU.b
       count a tie in the next row's well.
     - TAPBB stands in straight columns at the 80-site pitch in every row,
       placed with odb, and the flow stops if a row end lies more than
       20 um from its first tie.
     - ``block/flow.tcl``, which in this run put the columns at sites 39
       and 119 of each 160-site row, 17.76 um from each end, and
       ``block/well_ties.py``, which measures LU.b within each well and
       passed the block with three wells and six ties.
   * - DR-13
     - high
     - A row whose Via2 and Via3 stack to the VBN strap is missing keeps its
       ties on a floating track, and passes both ``routed`` and a check that
       takes VBN from the cells' labels.
     - ``block/well_ties.py`` takes wells as holes of NWell over nBuLay and
       traces VBN from the top cell's own pin through metal and vias only.
     - ``tests/well_ties.test``, which deletes row 1's Via2 and Via3 from a
       copy of the built block and expects that well alone to fail, and
       which also holds the cases just inside and just past 20 um.
   * - DR-14
     - medium
     - Two fault entries that share a patch and no name stop the whole
       fault check, and a locked wildcard row would hide that.
     - Every fault entry has a name of its own, and the pending list names
       a fault only by that name.
     - The three entries d4xor2_precharge_on_a, d4xor2_precharge_on_a_null
       and d4xor2_precharge_on_a_crowbar share one patch, and so do
       row_without_tap and row_without_tap_ties, each with its own name.
       ``faults`` judged all five in the run.
   * - DR-15
     - medium
     - With ``fails = "routed"``, tapbb_no_ptap could count as caught by a
       stale block or by LU.b while the block's LVS never saw the floating
       bodies.
     - The entry names ``routed:lvs`` and rebuilds the block with
       ``make block``, which first renews the cells from their generators.
     - Signoff ``faults``, which in this run caught tapbb_no_ptap in
       ``routed:lvs``.
   * - DR-16
     - medium
     - The rings and the partial-product array can hold a row without a
       tie that neither ``drc`` nor ``lvs`` finds.
     - ``block/well_ties.py`` runs on every block layout and on the chip.
     - Not built yet. The rings and the array stand in ``signoff/pending``
       as ``brief:cell:RING_INV1``, ``brief:cell:RING_INV4`` and
       ``brief:cell:PPARRAY4X4``.
   * - DR-17
     - medium
     - The plan expected the crowbar entry to miss, from readings at ff, a
       corner that only the keeper bench uses.
     - The crowbar limit is three times the good cell's worst reading over
       the row's corners, rounded up, and is never set from the faulted
       copy.
     - The row crowbar in ``signoff/ipdex.toml``. On the extracted cells
       the good D4XOR2 read 16.4 nA at tt and 22.8 nA at ss, which sets the
       limit at 69 nA, and the faulted copy read 21.3 and 35.9 nA. On the
       schematics, ``signoff sim signoff/ipdex.toml sequence --schematic``
       read 3.8 and 8.7 nA for the good cell and 10.9 and 29.6 nA for the
       faulted copy, so the extraction narrowed the gap that the schematic
       trial had shown.
   * - DR-18
     - low
     - At the trial's FBB of +0.30 V the total static current of INVBB_1 at
       ss and 125 C was 2.6 times that at 0 V, where the plan had claimed
       at most double.
     - The FBB rule bounds only the junction current by the cell's own
       leakage at 0 V, and the study reports the total static current at
       each point.
     - Not built yet. The bias study stands in ``signoff/pending`` as
       ``brief:study:bias``.
   * - DR-19
     - high
     - A core supply pad used for VBN is joined to VDD by the pad ring's
       abutted supply rails.
     - VBN comes in on an sg13g2_IOPadAnalog, whose pad pin reaches the core
       on Metal2 and Metal3.
     - Not built yet. The chip's pads stand in ``signoff/pending`` as
       ``brief:chip:padring``.
   * - DR-20
     - medium
     - The kit's fill and signoff's DRC with density on take a quarter of the
       CI budget, and the kit's deck over the whole chip GDS does not fit.
     - CI runs signoff's DRC with density on and the kit's fill script, and
       the whole-GDS deck runs at a release.
     - Not built yet. The chip's DRC stands in ``signoff/pending`` as
       ``brief:chip:drc_density``.
   * - DR-21
     - high
     - When A returns to null 2 ns before B, the extracted D4XOR2 holds its
       evaluated output until B's null, but the Verilog model dropped it at
       once. ``logic`` never applies that order, since the ``precharge``
       expression declares the inputs monotonic while B is valid.
     - The models of D4XOR2 and DRXOR2_CK hold an evaluated output until B
       returns to null or CK falls, and drive X on both outputs when an
       input evaluates again to the other value first.
     - ``tests/models.test``, which runs both models in Icarus in both return
       orders, with a re-evaluation to the same and to the other value and a
       pair with both rails high. The second cycle of the bench ``sequence``
       returns A to null 2 ns before B on the extracted D4XOR2, where the
       row a_first_hold reads 99.77 % of VDD at tt and 99.72 % at ss, and
       ``tests/sequence.test`` compares the level on the schematic with the
       model's and with a second deck. ``logic`` passes both cells at both
       corners in the run.
   * - DR-22
     - medium
     - The reason given for the crowbar miss said that no input order opens
       a path from VDD to VSS, but the A-gated copy conducts through its
       stack and pull-down as A returns to null with B valid.
     - None to the design or the limit. The pending row of the crowbar entry
       states the measured figures.
     - In the run, the bench ``sequence`` reads a mean VSS current of
       62.4 uA at tt and 55.0 uA at ss for the faulted copy in the 0.5 ns
       after A's null, against -0.96 and -0.83 uA for the good cell.
       ``make a-first-paths`` (``benches/a_first_paths.tcl``) runs the same
       deck with ammeters in copies of both extracted netlists. Of the
       faulted copy's 31.2 fC at tt, 0.12 fC flows through the stacks and
       the pull-down's VSS side together (0.12 fC at ss), and the rest is
       the output falling early through the output inverter. At the dynamic
       nodes the stack and the pull-down overlap by 2.4 fC, which mostly
       charges the pull-down's own capacitance and never reaches VSS.
       ``tests/a_first_paths.test`` checks the ammeters and the charges
       against a stand-in of known currents. The entry
       ``ipdex:faults:d4xor2_precharge_on_a_crowbar`` stays in
       ``signoff/pending`` with these figures.
   * - DR-23
     - medium
     - The committed tt tables of INVBB_1 interpolate delays up to 6 % below
       ngspice between grid points, which no check of the project sees.
     - More slew points, and load points where needed, until every delay
       between grid points lies within 3 % of ngspice, after the
       characteriser is made faster.
     - Not built yet. ``aim:liberty_between_points`` in ``signoff/pending``
       holds the trial's figure until the project's own check measures it.
   * - DR-24
     - high
     - The energy bench over 1000 vectors at every corner costs 22 to 80
       CPU-minutes that no budget counted.
     - The bench runs once at the typical corner, with its largest step
       chosen by a test that compares 20 ps with 5 ps.
     - Not built yet. The bench stands in ``signoff/pending`` as
       ``brief:bench:energy``.
   * - DR-25
     - medium
     - With A null and B valid, the discharged node of D4XOR2 floats with its
       keeper off and the precharge stack leaks into it, so the held output
       decays, and a model that holds it for ever misses that.
     - The protocol's longest gap from A's null to B's null is 100 ns, the
       keeper bench times the held output at its leakage corner, and the
       D4XOR2 model drives X once A has been null for that long.
     - The bench ``keeper`` and the row low_hold, which in the run read
       338.0 ns at VBN -0.25 V, the shortest of the three points, so the low
       node needs no keeper of its own. ``tests/keeper.test`` compares one
       state at VBN 0 V with the node's capacitance times its rise over its
       leakage current, and ``tests/models.test`` holds the model's output
       for 99.9 ns and expects X at 100.1 ns.
   * - DR-26
     - medium
     - Most of an arc's time lies in the table transients' settle before the
       input edge, not in the side-state search.
     - The speed work starts with the table transient, then the search.
     - Not built yet. ``aim:char_speed`` in ``signoff/pending`` holds the
       ratio of ``make bench-char``, which measures INVBB_1 alone today.
   * - DR-27
     - medium
     - Midpoints on a cross through a table miss the worst interpolation
       errors, which lie near cell centres.
     - The project's check takes every cell centre and the midpoints along
       every row and column.
     - Not built yet. ``make lib-between`` is held by
       ``aim:liberty_between_points`` in ``signoff/pending``.
   * - DR-28
     - medium
     - An input's charge integrated over a whole run is near zero, so input
       energy counted from it loses about 27 fJ per evaluation of D4XOR2,
       against 63 fJ drawn from VDD.
     - Input charge is counted only while its source delivers current, and
       the hand check uses the devices' capacitance as well as the wiring.
     - Not built yet. The bench stands in ``signoff/pending`` as
       ``brief:bench:energy``.
   * - DR-29
     - medium
     - Evaluation transitions read slow at 1 ns slew and light loads, as
       the table step followed the input ramp.
     - The step is a tenth of the output transition at the point's load.
     - ``characterise-slow-input`` against a 1 ps step.
   * - DR-30
     - medium
     - With CK high and the pairs null, DRXOR2_CK loses its held output,
       which its model held for ever.
     - CK stays high at most 100 ns with a pair null, and the model then
       gives X.
     - Row ck_hold and ``models-drxor2-ck-loss``.
   * - R2-1
     - high
     - RING_INV1 and RING_INV4 are 101 plain inverters with no way to stop
       them. On silicon the supply ramp gives no defined start, and an odd
       number of edges other than one can circulate, so the divider may
       read three times the predicted frequency.
     - One stage of each ring becomes a NAND whose enable is held low at
       power-up. The NAND joins the library, its delay joins the prediction,
       and the bench starts the ring through the enable.
     - The case holds. ``make ring-modes`` runs ``benches/ring_modes.sp``
       on a 101-stage ring of the extracted INVBB_1 at tt. One edge runs at
       190.0 MHz, and three edges started 34 stages apart run at 570.2 MHz,
       3.0006 times as fast, after 32 periods, with their spacing changed by
       0.05 stages. The rings are not built yet, and the rule stands in the
       ``brief:cell:RING_INV1`` and ``brief:cell:RING_INV4`` rows of
       ``signoff/pending``.
