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

drc-magic: rows
	tclsh flow/check/magic_drc.tcl $(foreach r,$(ROWS),$(BUILD)/rows/$(r).magic_drc.txt)

# The KLayout deck on one row (imsac__<cell>__<kind>), after its cell's rows.
define KLAYOUT_ROW
$(BUILD)/rows/imsac__$(1)__$(2).lyrdb: $(BUILD)/rows/$(1).done
	timeout 900 klayout -b -r $(KLAYOUT_DRC) -rd input=$$(abspath $(BUILD)/rows/imsac__$(1)__$(2).gds) \
	    -rd top_cell=imsac__$(1)__$(2) -rd report=$$(abspath $$@) -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	    >$(BUILD)/rows/imsac__$(1)__$(2).klayout.log 2>&1
endef
$(foreach c,$(CELLS),$(foreach k,$(ROW_KINDS),$(eval $(call KLAYOUT_ROW,$(c),$(k)))))

drc-klayout: $(foreach r,$(ROWS),$(BUILD)/rows/$(r).lyrdb)
	tclsh flow/check/klayout_drc.tcl $(foreach r,$(ROWS),$(r) $(BUILD)/rows/$(r).lyrdb $(BUILD)/rows/$(r).klayout.log)
