# DRC: every cell between two taps and in an abutment array (rows.tcl),
# Magic full style on a flat copy, and the kit's KLayout deck.
ROW_KINDS := between_taps array
ROWS      := $(foreach c,$(CELLS),$(foreach k,$(ROW_KINDS),imsac__$(c)__$(k)))
KLAYOUT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

.PHONY: drc drc-magic drc-klayout rows
drc: drc-magic drc-klayout
rows: $(foreach c,$(CELLS),$(BUILD)/rows/$(c).done)

# A cell's rows read its GDS and the tap's only.
$(BUILD)/rows/%.done: $(BUILD)/gds/imsac__%.gds $(BUILD)/gds/imsac__tap.gds flow/magic/rows.tcl \
        flow/magic/drc_report.tcl flow/magic/read_gds.tcl
	CELL=$* GDS_DIR=$(BUILD)/gds OUT=$(BUILD)/rows $(MAGIC) flow/magic/rows.tcl $(BUILD)/rows/$*.log
	touch $@

# Rows placed by a fixture (tests/fixtures/<case>/placement.txt, one row
# cell case__<case>): written by flow/drc/row_gds.py as the block's merge
# writes GDS, from the GDS of the cells it names, and judged by both gates
# beside the cells' rows.
ROW_GDS := $(PYTHON_EXE) flow/drc/row_gds.py
ROW_FRAME := $(shell tclsh tech/template.tcl site_width) $(shell tclsh tech/template.tcl row_height)
PLACED_CASES := $(patsubst tests/fixtures/%/placement.txt,%,$(wildcard tests/fixtures/*/placement.txt))
case_row = case__$(subst -,_,$(1))
CASE_ROWS := $(foreach p,$(PLACED_CASES),$(call case_row,$(p)))
placed_cells = $(sort $(shell sed 's/\#.*//' $(1) | awk 'NF {print $$1}'))

define CASE_ROW
$(BUILD)/rows/$(call case_row,$(1)).gds: tests/fixtures/$(1)/placement.txt flow/drc/row_gds.py \
        $(foreach c,$(call placed_cells,tests/fixtures/$(1)/placement.txt),$(BUILD)/gds/$(c).gds)
	mkdir -p $(BUILD)/rows
	$(ROW_GDS) $(call case_row,$(1)) $$< $$@ $(ROW_FRAME) $$(filter %.gds,$$^)
endef
$(foreach p,$(PLACED_CASES),$(eval $(call CASE_ROW,$(p))))

# Both tools on a row GDS that KLayout wrote.
$(BUILD)/rows/%.magic_drc.txt: $(BUILD)/rows/%.gds flow/magic/gds_drc.tcl flow/magic/drc_report.tcl \
        flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=$* OUT=$(BUILD)/rows $(MAGIC) flow/magic/gds_drc.tcl $(BUILD)/rows/$*.magic.log

$(BUILD)/rows/%.lyrdb: $(BUILD)/rows/%.gds
	timeout 900 klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $<) -rd top_cell=$* \
	    -rd report=$(abspath $@) -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	    >$(BUILD)/rows/$*.klayout.log 2>&1

drc-magic: rows $(foreach r,$(CASE_ROWS),$(BUILD)/rows/$(r).magic_drc.txt)
	tclsh flow/check/magic_drc.tcl $(foreach r,$(ROWS) $(CASE_ROWS),$(BUILD)/rows/$(r).magic_drc.txt)

# The KLayout deck on one row (imsac__<cell>__<kind>), after its cell's rows.
define KLAYOUT_ROW
$(BUILD)/rows/imsac__$(1)__$(2).lyrdb: $(BUILD)/rows/$(1).done
	timeout 900 klayout -b -r $(KLAYOUT_DRC) -rd input=$$(abspath $(BUILD)/rows/imsac__$(1)__$(2).gds) \
	    -rd top_cell=imsac__$(1)__$(2) -rd report=$$(abspath $$@) -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	    >$(BUILD)/rows/imsac__$(1)__$(2).klayout.log 2>&1
endef
$(foreach c,$(CELLS),$(foreach k,$(ROW_KINDS),$(eval $(call KLAYOUT_ROW,$(c),$(k)))))

drc-klayout: $(foreach r,$(ROWS) $(CASE_ROWS),$(BUILD)/rows/$(r).lyrdb)
	tclsh flow/check/klayout_drc.tcl $(foreach r,$(ROWS) $(CASE_ROWS),$(r) $(BUILD)/rows/$(r).lyrdb $(BUILD)/rows/$(r).klayout.log)
