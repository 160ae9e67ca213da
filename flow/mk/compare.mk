# ---- comparison with the kit's cells (issue 7, item 5) ----------------------
# compare        the table (flow/compare/table.tcl): each imsac cell and every
#                variant beside its sky130_fd_sc_hd and sky130hs counterparts
#                (flow/compare/kit.tcl), all extracted by char/resim_extract.tcl
#                (Magic, coupling kept) and run on the base's D_cell bench
#                (cells/<base>/dcell.sp) at each corner
# compare-check  each figure of that table against the check's own bench,
#                written from the cell's logic (flow/compare/check_bench.tcl),
#                and each area against the cell's GDS boundary (KLayout)
COMPARE_KIT   := $(shell tclsh flow/compare/kit.tcl kit_cells)
COMPARE_IMSAC := $(foreach c,$(shell tclsh flow/compare/kit.tcl imsac_cells),imsac__$(c))
COMPARE_CELLS := $(COMPARE_IMSAC) $(COMPARE_KIT)
compare_netlist = $(if $(filter imsac__%,$(1)),$(BUILD)/resim/extract/$(1).spice,$(BUILD)/compare/extract/$(1).spice)
# Each cell's GDS, bench and base, read from kit.tcl once: CELL=VALUE lists.
COMPARE_KIT_GDS := $(shell tclsh flow/compare/kit.tcl map gds $(COMPARE_KIT))
COMPARE_BENCHES := $(shell tclsh flow/compare/kit.tcl map bench $(COMPARE_CELLS))
COMPARE_BASES   := $(shell tclsh flow/compare/kit.tcl map base $(COMPARE_CELLS))
compare_lookup = $(patsubst $(1)=%,%,$(filter $(1)=%,$(2)))
compare_gds = $(if $(filter imsac__%,$(1)),$(BUILD)/gds/$(1).gds,$(call compare_lookup,$(1),$(COMPARE_KIT_GDS)))

.PHONY: compare compare-check

# The kit's cells, extracted from the library's GDS where it lies.
define COMPARE_EXTRACT
$(BUILD)/compare/extract/$(1).spice: char/resim_extract.tcl char/resim_extracted.tcl flow/magic/read_gds.tcl flow/compare/kit.tcl
	rm -rf $(BUILD)/compare/extract/$(1).work
	GDS=$(call compare_gds,$(1)) TOP=$(1) OUT=$(BUILD)/compare/extract/$(1).work \
	    $(MAGIC) char/resim_extract.tcl $(BUILD)/compare/extract/$(1).log
	tclsh char/resim_extracted.tcl $(1) $(BUILD)/compare/extract/$(1).work $$@
endef
$(foreach c,$(COMPARE_KIT),$(eval $(call COMPARE_EXTRACT,$(c))))

define COMPARE_RUN
$(BUILD)/compare/$(1)/$(2).log: $(call compare_netlist,$(2)) $(call compare_lookup,$(2),$(COMPARE_BENCHES)) \
        flow/compare/deck.tcl flow/compare/kit.tcl char/resim_deck.tcl char/corner_name.tcl
	mkdir -p $(BUILD)/compare/$(1)
	tclsh flow/compare/deck.tcl $(2) $$< $(BUILD)/compare/$(1)/$(2).bench.sp
	tclsh char/resim_deck.tcl $(1) $$< $(BUILD)/compare/$(1)/$(2).bench.sp $(BUILD)/compare/$(1)/$(2).sp
	@echo "ngspice -b $(BUILD)/compare/$(1)/$(2).sp"
	@(cd $(BUILD)/compare/$(1) && timeout 900 ngspice -b $(2).sp) >$$@.run 2>&1 \
	    || { echo "FAIL compare $(1) $(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(COMPARE_CELLS),$(eval $(call COMPARE_RUN,$(k),$(c)))))

compare: $(foreach k,$(CORNERS),$(foreach c,$(COMPARE_CELLS),$(BUILD)/compare/$(k)/$(c).log)) \
        flow/compare/table.tcl flow/compare/kit.tcl
	tclsh flow/compare/table.tcl $(BUILD) $(BUILD)/compare/table.md

# The check's own bench of each cell at each corner, and each cell's boundary.
define COMPARE_CHECK_RUN
$(BUILD)/compare/check/$(1)/$(2).log: $(call compare_netlist,$(2)) flow/compare/check_bench.tcl flow/compare/kit.tcl \
        cells/$(call compare_lookup,$(2),$(COMPARE_BASES))/cell.tcl char/corner_name.tcl
	mkdir -p $(BUILD)/compare/check/$(1)
	tclsh flow/compare/check_bench.tcl $(1) $(2) $$< $(BUILD)/compare/check/$(1)/$(2).sp
	@echo "ngspice -b $(BUILD)/compare/check/$(1)/$(2).sp"
	@(cd $(BUILD)/compare/check/$(1) && timeout 900 ngspice -b $(2).sp) >$$@.run 2>&1 \
	    || { echo "FAIL compare-check $(1) $(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(COMPARE_CELLS),$(eval $(call COMPARE_CHECK_RUN,$(k),$(c)))))

STDCELL_AREAID := $(shell tclsh tech/template.tcl stdcell_areaid)
define COMPARE_BOUNDARY
$(BUILD)/compare/check/boundary/$(1).txt: $(if $(filter imsac__%,$(1)),$(BUILD)/gds/$(1).gds) flow/check/boundary.py
	mkdir -p $(BUILD)/compare/check/boundary
	$(PYTHON_EXE) flow/check/boundary.py compare-check $(STDCELL_AREAID) $(call compare_gds,$(1)) $(1) >$$@.run 2>&1 \
	    || { cat $$@.run; exit 1; }
	mv $$@.run $$@
endef
$(foreach c,$(COMPARE_CELLS),$(eval $(call COMPARE_BOUNDARY,$(c))))

compare-check: compare flow/compare/check.tcl flow/check/ngspice_log.tcl \
        $(foreach k,$(CORNERS),$(foreach c,$(COMPARE_CELLS),$(BUILD)/compare/check/$(k)/$(c).log)) \
        $(foreach c,$(COMPARE_CELLS),$(BUILD)/compare/check/boundary/$(c).txt)
	tclsh flow/compare/check.tcl $(BUILD)/compare/table.md $(BUILD)
