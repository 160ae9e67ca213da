# LVS: Magic extraction against the hand-written CDL, with the kit's netgen
# set-up: each logic cell alone, by position in a wrapper, and between taps
# (the only place the tap's ties can be compared: it has no devices). A
# variant's layout (imsac__<base>_v<n>) is compared with its base's
# subcircuit, named on the schematic side; the set-up that schematics.tcl
# writes equates the two, and the gate requires that pair in each report.
.SECONDEXPANSION:
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
LVS_KINDS    := cell positional between_taps
# The schematic folder of a cell: itself, or a variant's base.

.PHONY: lvs
lvs: $(foreach c,$(LOGIC),$(foreach k,$(LVS_KINDS),$(BUILD)/lvs/$(c)/$(k).report))
	tclsh flow/check/lvs.tcl $(foreach c,$(LOGIC),$(foreach k,$(LVS_KINDS),\
	    -circuit imsac__$(c) imsac__$(call schematic_of,$(c)) imsac__$(c)/$(k) $(BUILD)/lvs/$(c)/$(k).report))

# One cell's LVS verdict: the gate's judgement (flow/check/lvs.tcl) of that
# cell's three reports, written to signed only when all three hold; a
# step that must not run on a layout that fails LVS (characterization)
# names it as a prerequisite.
# An older verdict goes first: make keeps an unchanged target on a failed recipe.
$(BUILD)/lvs/%/signed: $(foreach k,$(LVS_KINDS),$(BUILD)/lvs/%/$(k).report) flow/check/lvs.tcl flow/check/verdict.tcl
	rm -f $@
	tclsh flow/check/lvs.tcl $(foreach k,$(LVS_KINDS),\
	    -circuit imsac__$* imsac__$(call schematic_of,$*) imsac__$*/$(k) $(BUILD)/lvs/$*/$(k).report) >$@.run 2>&1 \
	    || { cat $@.run; rm -f $@.run; exit 1; }
	cat $@.run
	mv $@.run $@

$(BUILD)/lvs/%/layout.spice: $(BUILD)/gds/imsac__%.gds flow/magic/extract.tcl flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=imsac__$* OUT=$(BUILD)/lvs/$*/extract MODE=lvs \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/lvs/$*/extract.log
	cp $(BUILD)/lvs/$*/extract/imsac__$*.spice $@

# The row's GDS is KLayout's (flow/drc/row_gds.py), from which Magic would
# read every label as a port: each cell's ports are set from its definition,
# as for the block.
$(BUILD)/lvs/%/between_taps.layout.spice: $(BUILD)/rows/imsac__%__between_taps.gds flow/magic/extract.tcl \
        flow/magic/read_gds.tcl flow/cells.tcl cells/%/cell.tcl cells/tap/cell.tcl
	GDS=$(abspath $<) TOP=imsac__$*__between_taps CELL_PORTS="$(sort $* tap)" \
	    OUT=$(BUILD)/lvs/$*/extract_row MODE=lvs \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/lvs/$*/extract_row.log
	cp $(BUILD)/lvs/$*/extract_row/imsac__$*__between_taps.spice $@

$(BUILD)/lvs/%/schematics.done: $(BUILD)/lvs/%/layout.spice \
        cells/$$(call schematic_of,$$*)/imsac__$$(call schematic_of,$$*).cdl cells/tap/imsac__tap.cdl \
        flow/lvs/schematics.tcl flow/cells.tcl
	tclsh flow/lvs/schematics.tcl $* $< $(BUILD)/lvs/$* $(NETGEN_SETUP)
	touch $@

# netgen on (layout file, layout cell) and (schematic file, schematic cell),
# with the cell's own set-up; the report in $(5).
NETGEN_LVS = timeout 600 netgen -batch lvs "$(1) $(2)" "$(3) $(4)" $(dir $(5))setup.tcl $(5) >$(5:.report=.log) 2>&1

$(BUILD)/lvs/%/cell.report: $(BUILD)/lvs/%/schematics.done
	$(call NETGEN_LVS,$(BUILD)/lvs/$*/layout.spice,imsac__$*,cells/$(call schematic_of,$*)/imsac__$(call schematic_of,$*).cdl,imsac__$(call schematic_of,$*),$@)

$(BUILD)/lvs/%/positional.report: $(BUILD)/lvs/%/schematics.done
	$(call NETGEN_LVS,$(BUILD)/lvs/$*/positional.layout.spice,imsac__$*__positional,$(BUILD)/lvs/$*/positional.schematic.spice,imsac__$*__positional,$@)

$(BUILD)/lvs/%/between_taps.report: $(BUILD)/lvs/%/between_taps.layout.spice $(BUILD)/lvs/%/schematics.done
	$(call NETGEN_LVS,$<,imsac__$*__between_taps,$(BUILD)/lvs/$*/between_taps.schematic.spice,imsac__$*__between_taps,$@)

# The W and L tolerance netgen holds after the kit's set-up, read back from
# netgen for the template's transistor models, against netgen_wl_tolerance.
.PHONY: lvs-tolerance
lvs-tolerance:
	tclsh flow/lvs/tolerance.tcl $(NETGEN_SETUP) $(BUILD)/lvs/tolerance

# Devices: the template's models, length and minimum widths.
.PHONY: devices
devices: $(foreach c,$(LOGIC),$(BUILD)/lvs/$(c)/layout.spice)
	tclsh flow/check/devices.tcl $^
