# imsac: every flow step is one target. Outputs go under $(BUILD), which is
# never committed; `make library` refreshes the committed views in lib/.
# Every recipe line runs in bash through flow/timed_shell, which prints its
# wall and CPU time (the cost table of a test run is read from those lines).
SHELL = flow/timed_shell target=$@
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
.SUFFIXES:

BUILD   ?= build
CELLS   := $(shell tclsh flow/cells.tcl names)
LOGIC   := $(shell tclsh flow/cells.tcl logic)
CORNERS := $(shell tclsh tech/template.tcl corners)
MAGIC   := flow/run_magic
LIBRARY := $(shell tclsh flow/cells.tcl library)
LIBRARY_LOGIC := $(shell tclsh flow/cells.tcl library_logic)
VARIANTS := $(shell tclsh flow/cells.tcl variants)
# Each cell's schematic and layout folders, read once
# (CELL=FOLDER lists; make runs a parse for every target it is asked for).
CELL_SCHEMATICS := $(shell tclsh flow/cells.tcl map schematic)
CELL_LAYOUTS    := $(shell tclsh flow/cells.tcl map layout)
cell_lookup = $(patsubst $(1)=%,%,$(filter $(1)=%,$(2)))
schematic_of = $(call cell_lookup,$(1),$(CELL_SCHEMATICS))
LAYOUT_LIB := flow/magic/cell.tcl flow/magic/strip.tcl flow/cells.tcl tech/template.tcl

.PHONY: all gds pex library

all: gds

# The README's build command: every cell from source, extraction,
# characterization, and the views copied into lib/.
library: library-lib library-lef library-tlef library-verilog library-blackbox library-cdl

# ---- layout: one GDS a cell, from its Tcl layout procedure ----------------
gds: $(foreach c,$(CELLS),$(BUILD)/gds/imsac__$(c).gds)

# A library cell drawn as one of its variants reads that variant's
# layout.tcl; variants that share their strips read the base's strips.tcl.
.SECONDEXPANSION:
$(BUILD)/gds/imsac__%.gds: cells/$$(call cell_lookup,$$*,$$(CELL_LAYOUTS))/layout.tcl cells/%/cell.tcl \
        $$(wildcard cells/$$(call schematic_of,$$*)/strips.tcl) \
        $(LAYOUT_LIB) flow/magic/gds.tcl
	CELL=$* OUT=$(BUILD)/gds $(MAGIC) flow/magic/gds.tcl $(BUILD)/gds/imsac__$*.log

# ---- extraction with parasitic capacitance, coupling kept -----------------
pex: $(foreach c,$(LOGIC),$(BUILD)/pex/imsac__$(c).pex.spice)

$(BUILD)/pex/imsac__%.pex.spice: $(BUILD)/gds/imsac__%.gds flow/magic/extract.tcl flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=imsac__$* OUT=$(BUILD)/pex/$*.work MODE=pex \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/pex/imsac__$*.log
	cp $(BUILD)/pex/$*.work/imsac__$*.pex.spice $@

# Each further step keeps its rules in flow/mk/<step>.mk.
include $(sort $(wildcard flow/mk/*.mk))

# ---- tests: every gate on this tree, then the damaged copies ---------------
.PHONY: test
test:
	tclsh tests/run.tcl

# ---- every file the gates read, in one make ---------------------------------
# The first case of `make test` builds them all, so that every extraction
# and simulation runs side by side on every job slot, once; each gate's case
# then finds its inputs made and judges them. (sim is a phony step that
# simulates each time it is asked.)
.PHONY: signoff-inputs
signoff-inputs: gds pex \
        $(foreach r,$(ROWS),$(BUILD)/rows/$(r).lyrdb $(BUILD)/rows/$(r).magic_drc.txt) \
        $(foreach c,$(LOGIC),$(BUILD)/lvs/$(c)/signed) \
        $(CHAR_LIBS) $(LIB_AREA_BOUNDARIES) $(STUDY_LIBS) $(SENS_REPORTS) $(foreach v,$(VARIANTS),$(SENS)/check/$(v).log) \
        $(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(BUILD)/resim/$(k)/$(c).log)) $(DRIVE_LOGS) \
        $(foreach k,$(CORNERS),$(foreach c,$(COMPARE_CELLS),$(BUILD)/compare/$(k)/$(c).log $(BUILD)/compare/check/$(k)/$(c).log)) \
        $(foreach c,$(COMPARE_CELLS),$(BUILD)/compare/check/boundary/$(c).txt) \
        $(BLOCK)/timing/used.txt $(BLOCK)/lvs/lvs.report $(BLOCK)/drc/imsac_block.magic_drc.txt $(BLOCK)/drc/imsac_block.lyrdb
