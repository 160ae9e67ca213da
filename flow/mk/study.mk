# ---- the study table (issue 6, item 7) -------------------------------------
# study   each variant's sites, area, area-optimal site count and D_cell at each
#         corner, from the variants' extraction characterized at the study's
#         input transition and loads (the template's study_* keys)
# bound   the area-optimal site count of each adder with variants
# The variants characterized at the study's index points only, one target
# per ngspice run, cell and corner as the library's (flow/mk/char.mk),
# under $(BUILD)/study/char.
STUDY_LIBS := $(foreach k,$(CORNERS),$(BUILD)/study/lib/imsac__$(k).lib)
STUDY_BASES = $(sort $(foreach v,$(VARIANTS),$(shell tclsh flow/cells.tcl schematic $(v))))
STUDY_INDEX := -transitions "$(shell tclsh tech/template.tcl study_input_transition)" \
    -loads "$(shell tclsh tech/template.tcl study_output_loads)"

.PHONY: study bound

$(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(eval $(call CHAR_CELL,$(BUILD)/study/char,$(k),$(v),$(STUDY_INDEX)))))

define STUDY_LIB
$(BUILD)/study/lib/imsac__$(1).lib: $(foreach v,$(VARIANTS),$(BUILD)/study/char/$(1)/$(v)/cell.data) \
        $(foreach v,$(VARIANTS),$(call char_defs,$(v))) $(CHAR_LIB_SOURCES)
	tclsh char/merge.tcl $(STUDY_INDEX) $(1) $(BUILD)/study/char/$(1) $$@ $(VARIANTS)
endef
$(foreach k,$(CORNERS),$(eval $(call STUDY_LIB,$(k))))

study: $(STUDY_LIBS) flow/study/table.tcl flow/study/bound.tcl
	tclsh flow/study/table.tcl $(BUILD)/study/table.md \
	    $(foreach k,$(CORNERS),$(k)=$(BUILD)/study/lib/imsac__$(k).lib) -- $(VARIANTS)

bound:
	@for c in $(STUDY_BASES); do tclsh flow/study/bound.tcl $$c || exit 1; done

# study-check  each D_cell of the table against the hand-written D_cell bench
#              that the variant's base names (cells/<dcell>/dcell.sp), run
#              on the re-simulation's own extraction at each corner
define STUDY_CHECK_RUN
$(BUILD)/study/check/$(1)/$(2).log: $(BUILD)/resim/extract/imsac__$(2).spice cells/$(shell tclsh flow/cells.tcl dcell $(2))/dcell.sp \
        char/resim_deck.tcl char/corner_name.tcl
	mkdir -p $(BUILD)/study/check/$(1)
	sed 's/@CELL@/imsac__$(2)/' cells/$(shell tclsh flow/cells.tcl dcell $(2))/dcell.sp > $(BUILD)/study/check/$(1)/$(2).bench.sp
	tclsh char/resim_deck.tcl $(1) $$< $(BUILD)/study/check/$(1)/$(2).bench.sp $(BUILD)/study/check/$(1)/$(2).sp
	@echo "ngspice -b $(BUILD)/study/check/$(1)/$(2).sp"
	@(cd $(BUILD)/study/check/$(1) && timeout 900 ngspice -b $(2).sp) >$$@.run 2>&1 \
	    || { echo "FAIL study-check $(1) imsac__$(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(eval $(call STUDY_CHECK_RUN,$(k),$(v)))))

.PHONY: study-check
study-check: study flow/study/check.tcl flow/check/ngspice_log.tcl $(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(BUILD)/study/check/$(k)/$(v).log))
	tclsh flow/study/check.tcl $(BUILD)/study/table.md \
	    $(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(k) $(v) $(BUILD)/study/check/$(k)/$(v).log))

# study-compare  the study table with the comparison columns (issue 7, item
#                6): each variant's figures over its kit counterparts', from
#                the comparison table (make compare)
.PHONY: study-compare
study-compare: compare $(STUDY_LIBS) flow/study/table.tcl flow/study/bound.tcl
	tclsh flow/study/table.tcl -compare $(BUILD)/compare/table.md $(BUILD)/study/table_compare.md \
	    $(foreach k,$(CORNERS),$(k)=$(BUILD)/study/lib/imsac__$(k).lib) -- $(VARIANTS)
