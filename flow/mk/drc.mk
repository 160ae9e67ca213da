# DRC: rows of cells, each written by flow/drc/row_gds.py as the block's
# merge writes GDS (each cell's own GDS instantiated, no shape added between
# cells), judged by Magic's full style on a flat copy and by the kit's
# KLayout deck. The rows are every cell between two taps and in an array
# of every abutment a placer can make (flow/drc/placements.tcl), and each
# row a fixture places (tests/fixtures/<case>/placement.txt, the row cell
# case__<case>).
ROW_KINDS := between_taps array
CELL_ROWS := $(foreach c,$(CELLS),$(foreach k,$(ROW_KINDS),imsac__$(c)__$(k)))
PLACED_CASES := $(patsubst tests/fixtures/%/placement.txt,%,$(wildcard tests/fixtures/*/placement.txt))
case_row = case__$(subst -,_,$(1))
CASE_ROWS := $(foreach p,$(PLACED_CASES),$(call case_row,$(p)))
ROWS      := $(CELL_ROWS) $(CASE_ROWS)
KLAYOUT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
ROW_GDS   := $(PYTHON_EXE) flow/drc/row_gds.py
ROW_FRAME := $(shell tclsh tech/template.tcl site_width) $(shell tclsh tech/template.tcl row_height)
placed_cells = $(sort $(shell sed 's/\#.*//' $(1) | awk 'NF {print $$1}'))

.PHONY: drc drc-magic drc-klayout rows
drc: drc-magic drc-klayout
rows: $(foreach r,$(ROWS),$(BUILD)/rows/$(r).gds)

# A cell's rows read its GDS and the tap's only.
define CELL_ROW
$(BUILD)/rows/imsac__$(1)__$(2).place: cells/$(1)/cell.tcl cells/tap/cell.tcl flow/drc/placements.tcl flow/cells.tcl
	mkdir -p $(BUILD)/rows
	tclsh flow/drc/placements.tcl $(1) $(2) $$@
$(BUILD)/rows/imsac__$(1)__$(2).gds: $(BUILD)/rows/imsac__$(1)__$(2).place flow/drc/row_gds.py \
        $(sort $(BUILD)/gds/imsac__$(1).gds $(BUILD)/gds/imsac__tap.gds)
	$(ROW_GDS) imsac__$(1)__$(2) $$< $$@ $(ROW_FRAME) $$(filter %.gds,$$^)
endef
$(foreach c,$(CELLS),$(foreach k,$(ROW_KINDS),$(eval $(call CELL_ROW,$(c),$(k)))))

# A fixture's row reads the GDS of the cells it names.
define CASE_ROW
$(BUILD)/rows/$(call case_row,$(1)).gds: tests/fixtures/$(1)/placement.txt flow/drc/row_gds.py \
        $(foreach c,$(call placed_cells,tests/fixtures/$(1)/placement.txt),$(BUILD)/gds/$(c).gds)
	mkdir -p $(BUILD)/rows
	$(ROW_GDS) $(call case_row,$(1)) $$< $$@ $(ROW_FRAME) $$(filter %.gds,$$^)
endef
$(foreach p,$(PLACED_CASES),$(eval $(call CASE_ROW,$(p))))

# Both tools on each row's GDS.
$(BUILD)/rows/%.magic_drc.txt: $(BUILD)/rows/%.gds flow/magic/gds_drc.tcl flow/magic/drc_report.tcl \
        flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=$* OUT=$(BUILD)/rows $(MAGIC) flow/magic/gds_drc.tcl $(BUILD)/rows/$*.magic.log

$(BUILD)/rows/%.lyrdb: $(BUILD)/rows/%.gds
	timeout 900 klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $<) -rd top_cell=$* \
	    -rd report=$(abspath $@) -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	    >$(BUILD)/rows/$*.klayout.log 2>&1

drc-magic: $(foreach r,$(ROWS),$(BUILD)/rows/$(r).magic_drc.txt)
	tclsh flow/check/magic_drc.tcl $^

drc-klayout: $(foreach r,$(ROWS),$(BUILD)/rows/$(r).lyrdb)
	tclsh flow/check/klayout_drc.tcl $(foreach r,$(ROWS),$(r) $(BUILD)/rows/$(r).lyrdb $(BUILD)/rows/$(r).klayout.log)
