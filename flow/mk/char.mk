# ---- characterization and the Liberty gates (issue 2, items 6, 7, 10) -----
# char         one Liberty file per corner in $(BUILD)/lib, from one ngspice
#              run per corner (run side by side, one thread each)
# library-lib  copy them to lib/ (the committed views)
# regen-lib    each committed Liberty figure within tolerance of the regenerated one
# resim        each cell's hand-written bench (cells/<c>/resim.sp) at each
#              corner, on the gate's own extraction and with the corner's
#              conditions read from its name, against the committed Liberty
#              (its header checked against that name too)
# resim-extract  that extraction alone
# lib-sta      OpenSTA reads both committed Liberty files
# worst-arc    the worst arc delay of each committed Liberty file
# COMMITTED_LIB names the folder of the Liberty files the gates judge.
# CHAR_CELLS, when given, limits char to those cells (a test that judges
# one cell's figures characterizes that cell alone).
COMMITTED_LIB ?= lib
CHAR_CELLS    ?=
CHAR_LIBS     := $(foreach k,$(CORNERS),$(BUILD)/lib/imsac__$(k).lib)
CHAR_SOURCES  := char/characterize.tcl flow/check/ngspice_log.tcl char/logic.tcl char/write_liberty.tcl \
                 flow/cells.tcl tech/template.tcl $(foreach c,$(CELLS),cells/$(c)/cell.tcl)
COMMITTED_LIBS = $(foreach k,$(CORNERS),$(COMMITTED_LIB)/imsac__$(k).lib)

.PHONY: char library-lib regen-lib resim resim-extract lib-sta worst-arc

char: $(CHAR_LIBS)

$(CHAR_LIBS) &: $(foreach c,$(if $(CHAR_CELLS),$(filter $(LIBRARY_LOGIC),$(CHAR_CELLS)),$(LIBRARY_LOGIC)),$(BUILD)/pex/imsac__$(c).pex.spice) \
        $(CHAR_SOURCES)
	tclsh char/characterize.tcl $(if $(CHAR_CELLS),-cells "$(CHAR_CELLS)") $(BUILD)/pex $(BUILD)/char $(BUILD)/lib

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
