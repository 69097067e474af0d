# ----------------------------------------------------------------------
# Makefile   Views, tests and sign-off of the Ipdex library
# ----------------------------------------------------------------------

CELLS    = INVBB_1 INVBB_4 TIEBB TAPBB ENDBB FILLBB DRXOR2_CK D4XOR2
ENDCAPS  = ENDBB

ifeq ($(PDK_ROOT),)
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= $(or $(PYTHON_EXE),python3)
TCLSH    ?= tclsh
EDGES    = $(PYTHON) scripts/edges.py $(foreach cell,$(ENDCAPS),--endcap $(cell))

MAG      = $(foreach cell,$(CELLS),build/mag/$(cell).mag)
GDS      = $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEF      = $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/ipdex_site.lef

export PDK_ROOT

.PHONY: all layout views lef lib timing-summary bench-char block well-ties cuts edges ring-modes inverter-fo4 a-first-paths test clean

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

all: layout lef lib edges block

# The generated layouts and LEF are committed, and these targets renew them.
# A file is copied only where it changed, so that nothing downstream of
# an unchanged view is rebuilt.
layout: $(MAG)
	@for cell in $(CELLS); do \
	    cmp -s build/mag/$$cell.mag cells/$$cell/$$cell.mag \
	        || cp -v build/mag/$$cell.mag cells/$$cell/$$cell.mag; \
	done

lef: views
	@for file in $(LEF); do \
	    cmp -s $$file lef/$$(basename $$file) || cp -v $$file lef/; \
	done

views: $(GDS) $(LEF)

define cell_rules
build/mag/$(1).mag: cells/$(1)/$(1).tcl scripts/template.tcl scripts/generate.tcl
	mkdir -p build
	GENERATOR=$$< OUT=build $(MAGIC) scripts/generate.tcl </dev/null >build/$(1).generate.log 2>&1 \
	    || { cat build/$(1).generate.log; exit 1; }

build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).mag cells/$(1)/$(1).cdl scripts/views.tcl
	mkdir -p build
	MAG=$$< OUT=build $(MAGIC) scripts/views.tcl </dev/null >build/$(1).views.log 2>&1 \
	    || { cat build/$(1).views.log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

build/lef/ipdex_site.lef: tech/ipdex_site.lef
	mkdir -p build/lef
	cp $< $@

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

CHAR_CELLS   = INVBB_1 INVBB_4 TIEBB DRXOR2_CK D4XOR2
LIB_CORNERS  = tt_vbn0 ss_vbn0
NPROC       ?= $(shell nproc)
NETLISTS     = $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)
LIBS         = $(foreach corner,$(LIB_CORNERS),build/lib/ipdex_$(corner).lib)
MODELS       = $(foreach cell,INVBB_1 INVBB_4 DRXOR2_CK D4XOR2,cells/$(cell)/$(cell).v)

# The committed Liberty and the Verilog delays follow the rebuilt
# tables, and a file is copied only where it changed.
lib: $(LIBS)
	@for file in $(LIBS); do \
	    cmp -s $$file lib/$$(basename $$file) || cp -v $$file lib/; \
	done
	$(TCLSH) scripts/verilog_delays.tcl lib/ipdex_tt_vbn0.lib $(MODELS)

# Input capacitance, fan-out-of-four delays, energy and leakage of each
# cell at both corners, from the arc results
timing-summary: $(LIBS)
	$(TCLSH) char/summary.tcl $(LIB_CORNERS)

# One 5 by 5 arc of INVBB_1 at tt, as one ngspice session and as one
# ngspice process per table point
bench-char: build/extracted/INVBB_1.spice char/bench.tcl char/characterise.tcl char/cells.tcl
	$(TCLSH) char/bench.tcl

$(NETLISTS) &: $(foreach cell,$(CHAR_CELLS),cells/$(cell)/$(cell).mag cells/$(cell)/$(cell).cdl)
	signoff extract signoff/ipdex.toml $(CHAR_CELLS)

# One job per cell, corner and arc, as many at once as there are cores
$(LIBS) &: $(NETLISTS) char/characterise.tcl char/cells.tcl char/liberty.tcl \
           signoff/ipdex.limits.toml $(wildcard lef/*.lef)
	mkdir -p build/lib
	for cell in $(CHAR_CELLS); do \
	    for arc in $$($(TCLSH) char/characterise.tcl --list $$cell); do \
	        for corner in $(LIB_CORNERS); do echo $$cell $$corner $$arc; done; \
	    done; \
	done | xargs -P $(NPROC) -L 1 $(TCLSH) char/characterise.tcl >build/char.log 2>&1 \
	    || { grep -v ' done$$' build/char.log; exit 1; }
	for corner in $(LIB_CORNERS); do \
	    $(TCLSH) char/liberty.tcl $$corner build/lib/ipdex_$$corner.lib || exit 1; \
	done

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------

OPENROAD = openroad -no_init -exit
BLOCK    = build/block/ipdex_block

# The block follows the generators. Layouts and LEF are renewed first,
# in a make of their own, so that the flow sees their new timestamps.
block:
	$(MAKE) layout lef
	$(MAKE) $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: block/flow.tcl block/ipdex_block.v $(wildcard lef/*.lef)
	mkdir -p build/block
	$(OPENROAD) block/flow.tcl </dev/null >build/block/flow.log 2>&1 \
	    || { cat build/block/flow.log; exit 1; }
	grep '^flow: ' build/block/flow.log

$(BLOCK).gds: $(BLOCK).def block/gds.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
	$(MAGIC) block/gds.tcl </dev/null >build/block/gds.log 2>&1 \
	    || { cat build/block/gds.log; exit 1; }

# Each isolated well of the block tied to VBN, and every N+ active
# within 20 um of its tie
well-ties:
	$(PYTHON) block/well_ties.py $(BLOCK).gds

# Least contact and via sizes against the kit's cifout rules
cuts:
	$(TCLSH) scripts/cuts.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)

# pSD and NWell lower edges at both sides of every cell
edges: $(GDS)
	$(EDGES) --rst doc/edges.rst $(GDS)

# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

# One and three edges in a 101-stage ring of the extracted INVBB_1, at tt
RING_MODES = build/study/ring_modes

ring-modes: cells/INVBB_1/INVBB_1.mag cells/INVBB_1/INVBB_1.cdl benches/ring_modes.sp
	signoff extract signoff/ipdex.toml INVBB_1
	mkdir -p $(RING_MODES)
	printf '.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n' "$(PDK_ROOT)" \
	    > $(RING_MODES)/models.inc
	printf 'osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s\n' \
	    "$(PDK_ROOT)" psp103.osdi "$(PDK_ROOT)" psp103_nqs.osdi > $(RING_MODES)/.spiceinit
	cp build/extracted/INVBB_1.spice $(RING_MODES)/ring_inverter.inc
	cd $(RING_MODES) && ngspice -b $(CURDIR)/benches/ring_modes.sp > ring_modes.log 2>&1 \
	    || { cat ring_modes.log; exit 1; }
	grep -E '^[a-z_]+ += ' $(RING_MODES)/ring_modes.log

# Fan-out-of-four delays of INVBB_1, INVBB_4 and sg13g2_inv_1 on their
# extracted netlists, at tt unless a point is given (FO4_CORNER=mos_sf ...)
FO4        = build/study/inverter_fo4
FO4_CONFIG = signoff/ipdex.toml
FO4_CELLS  = INVBB_1 INVBB_4 sg13g2_inv_1
FO4_CORNER = mos_tt
FO4_SUPPLY = 1.20
FO4_VBN    = 0
FO4_TEMP   = 25

inverter-fo4: cells/INVBB_1/INVBB_1.mag cells/INVBB_1/INVBB_1.cdl \
              cells/INVBB_4/INVBB_4.mag cells/INVBB_4/INVBB_4.cdl benches/inverter_fo4.sp
	rm -rf $(FO4)
	mkdir -p $(FO4)
	signoff extract --to $(FO4) --out $(FO4)/signoff $(FO4_CONFIG) $(FO4_CELLS)
	printf '.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib %s\n' \
	    "$(PDK_ROOT)" $(FO4_CORNER) > $(FO4)/models.inc
	printf '.param supply = %s\n.param vbn = %s\n.temp %s\n' \
	    $(FO4_SUPPLY) $(FO4_VBN) $(FO4_TEMP) > $(FO4)/point.inc
	printf 'osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s\n' \
	    "$(PDK_ROOT)" psp103.osdi "$(PDK_ROOT)" psp103_nqs.osdi > $(FO4)/.spiceinit
	cd $(FO4) && ngspice -b $(CURDIR)/benches/inverter_fo4.sp > inverter_fo4.log 2>&1 \
	    || { cat inverter_fo4.log; exit 1; }
	@test "$$(grep -cE '^[a-z0-9_]+_ps = [-+0-9.e]+$$' $(FO4)/inverter_fo4.log)" -eq 6 \
	    || { cat $(FO4)/inverter_fo4.log; echo "inverter-fo4: six figures expected"; exit 1; }
	grep -E '^[a-z0-9_]+_ps = ' $(FO4)/inverter_fo4.log

# Charge through the precharge stack and the pull-down together in
# D4XOR2 and its A-gated copy, after A's null in the A-first cycle of the
# bench sequence, at tt and ss
a-first-paths: cells/D4XOR2/D4XOR2.mag cells/D4XOR2/D4XOR2.cdl \
               tests/faults/d4xor2_precharge_on_a.patch \
               benches/a_first_paths.tcl benches/sequence.tcl benches/sequence.sp
	signoff extract signoff/ipdex.toml D4XOR2
	$(TCLSH) benches/a_first_paths.tcl

# ----------------------------------------------------------------------
# Test and sign-off
# ----------------------------------------------------------------------

# Own tests, the edge check and sign-off all run before the verdict, so
# one failure does not hide another, and the verdict is the last line.
test: block $(GDS) $(LEF) $(LIBS)
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory cuts || status=1; \
	$(EDGES) $(GDS) || status=1; \
	$(MAKE) --no-print-directory well-ties || status=1; \
	echo; echo "Pending (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^ *$$'; echo; \
	signoff run signoff/ipdex.toml || status=1; \
	exit $$status

clean:
	rm -rf build
