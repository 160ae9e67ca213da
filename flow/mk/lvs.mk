# LVS: Magic extraction against the hand-written CDL, with the kit's netgen
# set-up: each logic cell alone, by position in a wrapper, and between taps
# (the only place the tap's ties can be compared: it has no devices).
.SECONDEXPANSION:
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
LVS_KINDS    := cell positional between_taps

.PHONY: lvs
lvs: $(foreach c,$(LOGIC),$(foreach k,$(LVS_KINDS),$(BUILD)/lvs/$(c)/$(k).report))
	tclsh flow/check/lvs.tcl $(foreach c,$(LOGIC),$(foreach k,$(LVS_KINDS),imsac__$(c)/$(k) $(BUILD)/lvs/$(c)/$(k).report))

$(BUILD)/lvs/%/layout.spice: $(BUILD)/gds/imsac__%.gds flow/magic/extract.tcl flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=imsac__$* OUT=$(BUILD)/lvs/$*/extract MODE=lvs \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/lvs/$*/extract.log
	cp $(BUILD)/lvs/$*/extract/imsac__$*.spice $@

$(BUILD)/lvs/%/between_taps.layout.spice: $(BUILD)/rows/%.done flow/magic/extract.tcl flow/magic/read_gds.tcl
	GDS=$(abspath $(BUILD)/rows/imsac__$*__between_taps.gds) TOP=imsac__$*__between_taps \
	    OUT=$(BUILD)/lvs/$*/extract_row MODE=lvs \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/lvs/$*/extract_row.log
	cp $(BUILD)/lvs/$*/extract_row/imsac__$*__between_taps.spice $@

$(BUILD)/lvs/%/schematics.done: $(BUILD)/lvs/%/layout.spice cells/$$*/imsac__$$*.cdl cells/tap/imsac__tap.cdl flow/lvs/schematics.tcl
	tclsh flow/lvs/schematics.tcl $* $< $(BUILD)/lvs/$*
	touch $@

NETGEN_LVS = timeout 600 netgen -batch lvs "$(1) $(2)" "$(3) $(2)" $(NETGEN_SETUP) $(4) >$(4:.report=.log) 2>&1

$(BUILD)/lvs/%/cell.report: $(BUILD)/lvs/%/layout.spice cells/$$*/imsac__$$*.cdl
	$(call NETGEN_LVS,$<,imsac__$*,cells/$*/imsac__$*.cdl,$@)

$(BUILD)/lvs/%/positional.report: $(BUILD)/lvs/%/schematics.done
	$(call NETGEN_LVS,$(BUILD)/lvs/$*/positional.layout.spice,imsac__$*__positional,$(BUILD)/lvs/$*/positional.schematic.spice,$@)

$(BUILD)/lvs/%/between_taps.report: $(BUILD)/lvs/%/between_taps.layout.spice $(BUILD)/lvs/%/schematics.done
	$(call NETGEN_LVS,$<,imsac__$*__between_taps,$(BUILD)/lvs/$*/between_taps.schematic.spice,$@)

# The W and L tolerance netgen holds after the kit's set-up, read back from
# netgen for the template's transistor models, against netgen_wl_tolerance.
.PHONY: lvs-tolerance
lvs-tolerance:
	tclsh flow/lvs/tolerance.tcl $(NETGEN_SETUP) $(BUILD)/lvs/tolerance

# Devices: the template's models, length and minimum widths.
.PHONY: devices
devices: $(foreach c,$(LOGIC),$(BUILD)/lvs/$(c)/layout.spice)
	tclsh flow/check/devices.tcl $^
