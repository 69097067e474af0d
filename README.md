# Ipdex

Ipdex is a standard-cell library for IHP SG13G2 in dual-rail domino and dual-rail data-driven dynamic logic (D4L). Every NMOS sits in the kit's isolated p-well, over nBuLay and closed by NWell, with its body on a net of its own, VBN, so that body bias can tune the dynamic nodes after fabrication. An arithmetic datapath built from these cells goes on an open shuttle to show whether clockless D4L is worth using in datapaths, beside the same datapath in clocked domino.

All cells share one row template 5.04 um high on a 0.48 um site (`ipdex_site`). Cells carry no well ties of their own. TAPBB ties the NWell to VDD and the isolated well to VBN, ENDBB closes the well at each row end, and FILLBB keeps rails, wells and the VBN track continuous across gaps. `doc/template.rst` gives the template and the rules behind it, and `doc/datasheet.rst` gives the cells.

## Commands

`make` builds every view. It runs each cell's Magic generator (`cells/NAME/NAME.tcl`) into `cells/NAME/NAME.mag`, writes GDS and LEF with `scripts/views.tcl`, copies the LEF to `lef/`, measures the pSD and NWell edges into `doc/edges.rst`, and routes the test block.

`make lib` characterises every cell with outputs at both corners on the netlists of `signoff extract`, one ngspice session per cell, corner and arc (`char/characterise.tcl`, with the arcs in `char/cells.tcl`), as many at once as there are cores, writes `lib/ipdex_tt_vbn0.lib` and `lib/ipdex_ss_vbn0.lib` (`char/liberty.tcl`), and writes the `specify` delays of the Verilog models from the tt library (`scripts/verilog_delays.tcl`). `make timing-summary` prints the datasheet's timing table, and `make bench-char` times one arc as one session against one ngspice process per table point.

`make block` places and routes the test block `block/ipdex_block.v` in OpenROAD (`block/flow.tcl`) and writes its GDS with Magic from the cells' `.mag` views (`block/gds.tcl`), after renewing the cells from their generators. `make well-ties` checks that each isolated well of the block holds a tie joined to VBN (`block/well_ties.py`), and `make cuts` measures every drawn contact and via against the kit's cifout rules (`scripts/cuts.tcl`).

`make test` builds the block and the Liberty files under `build/lib/`, runs the project's own tests (`tests/all.tcl`, which ends with a line 'N passed, N failed'), the contact, edge and well-tie checks, prints `signoff/pending`, and then runs `signoff run signoff/ipdex.toml`.

`make ring-modes`, `make inverter-fo4` and `make a-first-paths` run the studies that `doc/datasheet.rst` and `doc/design_review.rst` quote. The last puts ammeters into copies of the extracted D4XOR2 and of its A-gated fault (`benches/a_first_paths.tcl`) and measures the charge that flows through the precharge stacks and the pull-down together after A returns to null before B.

`.ci/run` installs what these need and runs `make test` with an empty HOME.

## Tools

The project needs the `signoff` command (1.6c), which judges every landing. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

It also uses Magic 8.3, KLayout with its Python module, ngspice 45, OpenROAD, Icarus Verilog, tclsh 8.6 with tcllib, GNU make, and the ihp-sg13g2 kit under `$PDK_ROOT`.

## Layout

| Path | Contents |
|---|---|
| `cells/NAME/` | Magic generator and generated layout, CDL schematic, Verilog model |
| `scripts/` | template procedures (strips, vias, mirrored shapes), generator runner, view writer, edge measurement, contact size check |
| `char/` | characteriser, arc definitions, Liberty writer, timing summary, characterisation benchmark |
| `lib/` | generated Liberty files, committed and compared with rebuilt ones |
| `block/` | test block netlist, OpenROAD flow, Magic GDS writer, well-tie check |
| `tech/` | site LEF source |
| `lef/` | generated LEF views, committed and compared with rebuilt ones |
| `signoff/` | `ipdex.toml`, the locked `ipdex.limits.toml`, `pending` |
| `tests/` | tcltest files, `cases/` (the project's own test inputs), `faults/` (planted faults), `misses` |
| `benches/` | SPICE decks, and the Tcl benches that signoff runs with their deck templates |
| `doc/` | datasheet, template, design review, edge table |
