# LEF view: Magic's `lef write` on each library cell's GDS (variants are
# not library cells), joined into one library LEF; `library-lef` copies it
# to lib/. Gates: regen-lef (the committed LEF
# equals the regenerated one byte for byte) and lef-pins (every pin rect lies
# on the layout's shape of its net, read from the GDS with KLayout).
# Technology LEF: written from the template (`tlef`), copied to lib/ by
# `library-tlef`. Gates: regen-tlef (committed equals regenerated), tlef-hs
# and tlef-kit (each value against the sky130hs platform's technology LEF
# and make_tracks.tcl, and against the kit's nominal technology LEF).
LEF_LIB := lib/imsac.lef
TLEF_LIB := lib/imsac__nom.tlef
TLEF_LAYERS := $(shell tclsh tech/template.tcl tlef_layers)

.PHONY: lef library-lef regen-lef lef-pins tlef library-tlef regen-tlef tlef-hs tlef-kit
lef: $(BUILD)/lef/imsac.lef

$(BUILD)/lef/cells.done: $(foreach c,$(LIBRARY),$(BUILD)/gds/imsac__$(c).gds) flow/lef/lef.tcl flow/magic/read_gds.tcl \
        flow/cells.tcl tech/template.tcl $(foreach c,$(LIBRARY),cells/$(c)/cell.tcl)
	rm -f $(BUILD)/lef/cells/*.lef
	GDS_DIR=$(BUILD)/gds OUT=$(BUILD)/lef/cells CELLS="$(LIBRARY)" \
	    $(MAGIC) flow/lef/lef.tcl $(BUILD)/lef/lef.log
	touch $@

$(BUILD)/lef/imsac.lef: $(BUILD)/lef/cells.done flow/lef/merge.tcl
	tclsh flow/lef/merge.tcl $@ $(foreach c,$(LIBRARY),$(BUILD)/lef/cells/imsac__$(c).lef)

library-lef: $(BUILD)/lef/imsac.lef
	mkdir -p lib
	cp $< $(LEF_LIB)

regen-lef: $(BUILD)/lef/imsac.lef
	tclsh flow/check/same_file.tcl regen-lef $(LEF_LIB) $<

lef-pins: gds
	$(PYTHON_EXE) flow/lef/pins.py $(LEF_LIB) $(BUILD)/gds "$(LIBRARY)"

# ---- technology LEF ----------------------------------------------------------
tlef: $(BUILD)/lef/imsac__nom.tlef

$(BUILD)/lef/imsac__nom.tlef: flow/lef/tlef.tcl tech/template.tcl
	tclsh flow/lef/tlef.tcl $@

library-tlef: $(BUILD)/lef/imsac__nom.tlef
	mkdir -p lib
	cp $< $(TLEF_LIB)

regen-tlef: $(BUILD)/lef/imsac__nom.tlef
	tclsh flow/check/same_file.tcl regen-tlef $(TLEF_LIB) $<

tlef-hs:
	tclsh flow/lef/tlef_compare.tcl hs $(TLEF_LIB) site $(TLEF_LAYERS)

tlef-kit:
	tclsh flow/lef/tlef_compare.tcl kit $(TLEF_LIB) $(TLEF_LAYERS)
