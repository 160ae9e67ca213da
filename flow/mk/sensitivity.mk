# ---- the sensitivity flow (issue 8; the specification, Requirements, item 5) --
# sensitivity        one ngspice session per variant of each adder
#                    (flow/sensitivity/session.tcl), then each variant's W
#                    table and each adder's rank study
#                    (flow/sensitivity/report.tcl)
# sensitivity-check  each variant's D_base and top pair's S against the D_cell
#                    bench on the re-simulation's own extraction, and the W
#                    scores from that extraction (flow/sensitivity/check.tcl)
SENS := $(BUILD)/sensitivity
SENS_SOURCES := flow/sensitivity/session.tcl flow/sensitivity/weights.tcl char/deck.tcl char/logic.tcl \
    flow/check/ngspice_log.tcl tech/template.tcl
SENS_CORNER := $(shell tclsh tech/template.tcl sensitivity_corner)
# Each adder with variants, and its variants.
SENS_BASES := $(sort $(foreach v,$(VARIANTS),$(call schematic_of,$(v))))
variants_of = $(foreach v,$(VARIANTS),$(if $(filter $(1),$(call schematic_of,$(v))),$(v)))
SENS_REPORTS := $(foreach b,$(SENS_BASES),$(SENS)/imsac__$(b).md)

.PHONY: sensitivity sensitivity-check

define SENS_SESSION
$(SENS)/$(1)/scores.txt: $(BUILD)/pex/imsac__$(1).pex.spice $(call char_defs,$(1)) $(SENS_SOURCES)
	tclsh flow/sensitivity/session.tcl $(1) $$< $(SENS)/$(1)
endef
$(foreach v,$(VARIANTS),$(eval $(call SENS_SESSION,$(v))))

define SENS_REPORT
$(SENS)/imsac__$(1).md: $(foreach v,$(call variants_of,$(1)),$(SENS)/$(v)/scores.txt) \
        flow/sensitivity/report.tcl flow/sensitivity/weights.tcl tech/template.tcl
	tclsh flow/sensitivity/report.tcl $$@ $(SENS) $(call variants_of,$(1))
endef
$(foreach b,$(SENS_BASES),$(eval $(call SENS_REPORT,$(b))))

sensitivity: $(SENS_REPORTS)

# The D_cell bench (make compare's deck writers) on the re-simulation's
# extraction with the variant's top pair cut.
define SENS_CHECK_RUN
$(SENS)/check/$(1).log: $(SENS)/$(1)/scores.txt $(BUILD)/resim/extract/imsac__$(1).spice \
        $(call compare_lookup,imsac__$(1),$(COMPARE_BENCHES)) flow/sensitivity/check.tcl \
        flow/compare/deck.tcl char/resim_deck.tcl char/corner_name.tcl
	mkdir -p $(SENS)/check
	tclsh flow/sensitivity/check.tcl cut $$< $(BUILD)/resim/extract/imsac__$(1).spice $(SENS)/check/$(1).cut.spice
	tclsh flow/compare/deck.tcl imsac__$(1) $(SENS)/check/$(1).cut.spice $(SENS)/check/$(1).bench.sp
	tclsh char/resim_deck.tcl $(SENS_CORNER) $(SENS)/check/$(1).cut.spice $(SENS)/check/$(1).bench.sp $(SENS)/check/$(1).sp
	@echo "ngspice -b $(SENS)/check/$(1).sp"
	@(cd $(SENS)/check && timeout 900 ngspice -b $(1).sp) >$$@.run 2>&1 \
	    || { echo "FAIL sensitivity-check $(1): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach v,$(VARIANTS),$(eval $(call SENS_CHECK_RUN,$(v))))

SENS_CHECK_ROWS = $(foreach v,$(VARIANTS),$(v) $(BUILD)/compare/$(SENS_CORNER)/imsac__$(v).log \
    $(SENS)/check/$(v).log $(BUILD)/resim/extract/imsac__$(v).spice)

sensitivity-check: $(SENS_REPORTS) $(foreach v,$(VARIANTS),$(SENS)/check/$(v).log \
        $(BUILD)/compare/$(SENS_CORNER)/imsac__$(v).log) flow/sensitivity/check.tcl
	tclsh flow/sensitivity/check.tcl judge $(SENS) $(SENS_CHECK_ROWS)
