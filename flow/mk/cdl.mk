# Library CDL: every library cell's hand-written schematic in one file
# (flow/cdl/write.tcl); `library-cdl` copies it to lib/. Variants are not
# library cells: they share their base's schematic. Gate: regen-cdl
# (the committed CDL equals the regenerated one byte for byte). Block LVS
# reads the committed lib/imsac.cdl.
CDL_LIB := lib/imsac.cdl

.PHONY: cdl library-cdl regen-cdl
cdl: $(BUILD)/cdl/imsac.cdl

$(BUILD)/cdl/imsac.cdl: $(foreach c,$(LIBRARY),cells/$(c)/imsac__$(c).cdl cells/$(c)/cell.tcl) \
        flow/cdl/write.tcl flow/cells.tcl
	tclsh flow/cdl/write.tcl $@

library-cdl: $(BUILD)/cdl/imsac.cdl
	mkdir -p lib
	cp $< $(CDL_LIB)

regen-cdl: $(BUILD)/cdl/imsac.cdl
	tclsh flow/check/same_file.tcl regen-cdl $(CDL_LIB) $<
