# ---- characterization and the Liberty gates (issue 2, items 6, 7, 10) -----
# char         one Liberty file per corner in $(BUILD)/lib, merged from each
#              library logic cell's data at that corner (below)
# library-lib  copy them to lib/ (the committed views)
# regen-lib    each committed Liberty figure within tolerance of the regenerated one
# resim        each cell's hand-written bench (cells/<c>/resim.sp) at each
#              corner, on the gate's own extraction and with the corner's
#              conditions read from its name, against the committed Liberty
#              (its header checked against that name too)
# resim-extract  that extraction alone
# lib-area     each cell's area in each committed Liberty file against its
#              GDS boundary (the kit's prBoundary layer, read with KLayout)
# lib-sta      OpenSTA reads both committed Liberty files
# worst-arc    the worst arc delay of each committed Liberty file
# COMMITTED_LIB names the folder of the Liberty files the gates judge.
#
# Characterization, one target per ngspice run, so that make rebuilds only
# what a change reaches and runs side by side as many as its job slots
# (each run on one thread). Under a folder DIR ($(BUILD)/char; the study's
# $(BUILD)/study/char), per corner K and cell C:
#   DIR/K/C/PIN/tran.log        the transient run of related pin PIN
#                               (char/deck.tcl writes tran.sp, char/run.tcl
#                               runs it in its folder)
#   DIR/K/C/leakage/leakage.log the leakage run
#   DIR/K/C/cell.data           the cell's Liberty data from those runs
#                               (char/characterize.tcl)
# and per corner the Liberty file merged from the cells' data
# (char/merge.tcl). A cell's runs read its own extraction and definition
# (its base's too, for a variant), so a changed cell re-characterizes
# that cell alone; the committed lib/ is read by no step of it.
COMMITTED_LIB ?= lib
CHAR_LIBS     := $(foreach k,$(CORNERS),$(BUILD)/lib/imsac__$(k).lib)
COMMITTED_LIBS = $(foreach k,$(CORNERS),$(COMMITTED_LIB)/imsac__$(k).lib)
# The scripts each step reads.
CHAR_DECK_SOURCES := char/deck.tcl char/logic.tcl char/index.tcl flow/cells.tcl tech/template.tcl
CHAR_RUN_SOURCES  := $(CHAR_DECK_SOURCES) char/run.tcl flow/check/ngspice_log.tcl
CHAR_DATA_SOURCES := $(CHAR_DECK_SOURCES) char/characterize.tcl flow/check/ngspice_log.tcl
CHAR_LIB_SOURCES  := $(CHAR_DECK_SOURCES) char/merge.tcl char/write_liberty.tcl
# CELL:PIN for every logic cell's related pins that switch an output.
CHAR_PINS := $(shell tclsh char/deck.tcl pins $(LOGIC))
char_pins = $(patsubst $(1):%,%,$(filter $(1):%,$(CHAR_PINS)))
# A cell's definition files: its own and, for a variant, its base's.
char_defs = $(sort cells/$(1)/cell.tcl $(patsubst %,cells/%/cell.tcl,$(filter-out $(1),$(patsubst $(1)=%,%,$(filter $(1)=%,$(CHAR_BASES))))))
CHAR_BASES := $(CELL_SCHEMATICS)

# The prerequisites of one cell's data at one corner ($(1) the folder,
# $(2) the corner, $(3) the cell): its runs, its definition, the scripts,
# and the cell's LVS verdict (flow/mk/lvs.mk), so that a cell that fails
# LVS reaches no Liberty figure.
char_data_prereqs = $(foreach p,$(call char_pins,$(3)),$(1)/$(2)/$(3)/$(p)/tran.log) \
    $(1)/$(2)/$(3)/leakage/leakage.log $(call char_defs,$(3)) $(CHAR_DATA_SOURCES) \
    $(BUILD)/lvs/$(3)/signed

# The runs and the data of cell $(3) at corner $(2) under folder $(1), the
# index options $(4) (empty: the template's whole index).
define CHAR_CELL
$(foreach p,$(call char_pins,$(3)),
$(1)/$(2)/$(3)/$(p)/tran.log: $(BUILD)/pex/imsac__$(3).pex.spice $(call char_defs,$(3)) $(CHAR_RUN_SOURCES)
	tclsh char/deck.tcl $(4) tran $(2) $(3) $(p) $(BUILD)/pex $(1)/$(2)/$(3)/$(p)/tran.sp
	tclsh char/run.tcl "$(2) imsac__$(3) $(p)" $(1)/$(2)/$(3)/$(p)/tran.sp $$@
)
$(1)/$(2)/$(3)/leakage/leakage.log: $(BUILD)/pex/imsac__$(3).pex.spice $(call char_defs,$(3)) $(CHAR_RUN_SOURCES)
	tclsh char/deck.tcl $(4) leakage $(2) $(3) $(BUILD)/pex $(1)/$(2)/$(3)/leakage/leakage.sp
	tclsh char/run.tcl "$(2) imsac__$(3) leakage" $(1)/$(2)/$(3)/leakage/leakage.sp $$@

$(1)/$(2)/$(3)/cell.data: $(call char_data_prereqs,$(1),$(2),$(3))
	tclsh char/characterize.tcl $(4) $(2) $(3) $(1)/$(2)/$(3) $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(eval $(call CHAR_CELL,$(BUILD)/char,$(k),$(c)))))

.PHONY: char library-lib regen-lib resim resim-extract lib-area lib-sta worst-arc

char: $(CHAR_LIBS)

define CHAR_LIB
$(BUILD)/lib/imsac__$(1).lib: $(foreach c,$(LIBRARY_LOGIC),$(BUILD)/char/$(1)/$(c)/cell.data) \
        $(foreach c,$(LIBRARY),$(call char_defs,$(c))) $(CHAR_LIB_SOURCES)
	tclsh char/merge.tcl $(1) $(BUILD)/char/$(1) $$@ $(LIBRARY)
endef
$(foreach k,$(CORNERS),$(eval $(call CHAR_LIB,$(k))))

library-lib: char
	mkdir -p lib
	cp $(CHAR_LIBS) lib/

regen-lib: char
	tclsh char/regen.tcl $(foreach k,$(CORNERS),$(k) $(COMMITTED_LIB)/imsac__$(k).lib $(BUILD)/lib/imsac__$(k).lib)

# The re-simulation's own extraction of each library logic cell's GDS (not
# $(BUILD)/pex, the characterizer's), read back by resim_extracted.tcl.
RESIM_NETLISTS := $(foreach c,$(LIBRARY_LOGIC),$(BUILD)/resim/extract/imsac__$(c).spice)
resim-extract: $(RESIM_NETLISTS)

$(BUILD)/resim/extract/imsac__%.spice: $(BUILD)/gds/imsac__%.gds char/resim_extract.tcl \
        char/resim_extracted.tcl flow/magic/read_gds.tcl
	rm -rf $(BUILD)/resim/extract/$*.work
	GDS=$(abspath $<) TOP=imsac__$* OUT=$(BUILD)/resim/extract/$*.work \
	    $(MAGIC) char/resim_extract.tcl $(BUILD)/resim/extract/imsac__$*.log
	tclsh char/resim_extracted.tcl imsac__$* $(BUILD)/resim/extract/$*.work $@

# One bench run per corner and library logic cell: the corner's header, then the
# bench (a missing bench or a corner name that does not parse is reported
# by resim_deck.tcl, not by make).
define RESIM_RUN
$(BUILD)/resim/$(1)/$(2).log: $(BUILD)/resim/extract/imsac__$(2).spice $(wildcard cells/$(2)/resim.sp) \
        char/resim_deck.tcl char/corner_name.tcl
	mkdir -p $(BUILD)/resim/$(1)
	tclsh char/resim_deck.tcl $(1) $$< cells/$(2)/resim.sp $(BUILD)/resim/$(1)/$(2).sp
	@echo "ngspice -b $(BUILD)/resim/$(1)/$(2).sp (in its folder, where BSIM4 writes bsim4v5.out)"
	@(cd $(BUILD)/resim/$(1) && timeout 900 ngspice -b $(2).sp) >$$@.run 2>&1 \
	    || { echo "FAIL resim $(1) imsac__$(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(eval $(call RESIM_RUN,$(k),$(c)))))

resim: $(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(BUILD)/resim/$(k)/$(c).log))
	tclsh char/resim.tcl $(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),\
	    $(k) $(COMMITTED_LIB)/imsac__$(k).lib imsac__$(c) cells/$(c)/resim.sp $(BUILD)/resim/$(k)/$(c).log))

# The boundary of each library cell as KLayout reads it from the GDS, on
# prBoundary (235/4, the kit's layer that Magic writes), not from the
# template that the Liberty writer reads.
LIB_AREA_BOUNDARIES := $(foreach c,$(LIBRARY),$(BUILD)/lib-area/imsac__$(c).txt)
$(BUILD)/lib-area/imsac__%.txt: $(BUILD)/gds/imsac__%.gds flow/check/boundary.py
	mkdir -p $(BUILD)/lib-area
	$(PYTHON_EXE) flow/check/boundary.py lib-area 235/4 $< imsac__$* >$@.run 2>&1 || { cat $@.run; exit 1; }
	mv $@.run $@

lib-area: $(LIB_AREA_BOUNDARIES) flow/check/liberty_area.tcl
	tclsh flow/check/liberty_area.tcl "$(foreach c,$(LIBRARY),imsac__$(c))" $(BUILD)/lib-area \
	    $(foreach k,$(CORNERS),$(k)=$(COMMITTED_LIB)/imsac__$(k).lib)

lib-sta:
	mkdir -p $(BUILD)/lib-sta
	@LIBS="$(COMMITTED_LIBS)" CELLS="$(LIBRARY)" timeout 300 sta -no_init -no_splash -exit char/sta_read.tcl \
	    >$(BUILD)/lib-sta/sta.log 2>&1; status=$$?; cat $(BUILD)/lib-sta/sta.log; \
	if [ $$status -ne 0 ] || grep -qi 'warning\|error' $(BUILD)/lib-sta/sta.log \
	    || ! grep -q '^imsac: done' $(BUILD)/lib-sta/sta.log; then \
	    echo "FAIL lib-sta: OpenSTA did not read $(COMMITTED_LIBS) cleanly (log $(BUILD)/lib-sta/sta.log)"; exit 1; fi; \
	echo "PASS lib-sta: OpenSTA read $(COMMITTED_LIBS)"

worst-arc:
	tclsh char/worst_arc.tcl $(COMMITTED_LIBS)

# kit-header   each committed Liberty file's library attributes against the
#              kit's sky130_fd_sc_hd tt Liberty: written, or left out with a
#              reason (char/write_liberty.tcl)
.PHONY: kit-header
kit-header:
	tclsh char/kit_header.tcl $(COMMITTED_LIBS)
