# ---- the study table (issue 6, item 7) -------------------------------------
# study   each variant's sites, area, area-optimal site count and D_cell at each
#         corner, from the variants' extraction characterized at the study's
#         input transition and loads (the template's study_* keys), its top
#         three sensitive pairs and W score (make sensitivity), and the pick
# bound   the area-optimal site count of each adder with variants
# The variants characterized at the study's index points only, one target
# per ngspice run, cell and corner as the library's (flow/mk/char.mk),
# under $(BUILD)/study/char.
STUDY_LIBS := $(foreach k,$(CORNERS),$(BUILD)/study/lib/imsac__$(k).lib)
STUDY_BASES = $(sort $(foreach v,$(VARIANTS),$(call schematic_of,$(v))))
STUDY_INDEX := -transitions "$(shell tclsh tech/template.tcl study_input_transition)" \
    -loads "$(shell tclsh tech/template.tcl study_output_loads)" \
    -step $(shell tclsh tech/template.tcl study_time_step)

.PHONY: study bound

$(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(eval $(call CHAR_CELL,$(BUILD)/study/char,$(k),$(v),$(STUDY_INDEX)))))

define STUDY_LIB
$(BUILD)/study/lib/imsac__$(1).lib: $(foreach v,$(VARIANTS),$(BUILD)/study/char/$(1)/$(v)/cell.data) \
        $(foreach v,$(VARIANTS),$(call char_defs,$(v))) $(CHAR_LIB_SOURCES)
	tclsh char/merge.tcl $(STUDY_INDEX) $(1) $(BUILD)/study/char/$(1) $$@ $(VARIANTS)
endef
$(foreach k,$(CORNERS),$(eval $(call STUDY_LIB,$(k))))

study: $(STUDY_LIBS) $(SENS_REPORTS) flow/study/table.tcl flow/study/bound.tcl flow/sensitivity/weights.tcl
	tclsh flow/study/table.tcl -sensitivity $(SENS) $(BUILD)/study/table.md \
	    $(foreach k,$(CORNERS),$(k)=$(BUILD)/study/lib/imsac__$(k).lib) -- $(VARIANTS)

bound:
	@for c in $(STUDY_BASES); do tclsh flow/study/bound.tcl $$c || exit 1; done

# study-check  each D_cell of the table, the arc that sets it, and the
#              difference between the variants of each base, against the
#              hand-written D_cell bench that the variant's base names
#              (cells/<dcell>/dcell.sp), within study_check_abs_time. The
#              bench runs once per variant and corner: the check reads
#              make compare's run of it (flow/compare/deck.tcl around the
#              bench, on the re-simulation's own extraction), which covers
#              every variant (flow/compare/kit.tcl). The table is the
#              study's, tabulated again without the pick's verdict
#              (-table-only), so that a wrong pick, which make study
#              fails, does not keep study-check from judging the figures.
#   study-check is independent of the characterizer's code and of its
#   extraction (build/pex, flow/magic/extract.tcl); it shares with compare
#   the bench, the deck (flow/compare/deck.tcl, char/resim_deck.tcl), the
#   ngspice run and its log. compare-check is independent of that bench,
#   deck and run: it runs its own bench (flow/compare/check_bench.tcl).
#   All three share the re-simulation's extraction (char/resim_extract.tcl),
#   the kit's models and the corner's conditions (char/corner_name.tcl).
STUDY_CHECK_LOGS := $(foreach k,$(CORNERS),$(foreach v,$(filter $(COMPARE_IMSAC),$(foreach v,$(VARIANTS),imsac__$(v))),$(BUILD)/compare/$(k)/$(v).log))

.PHONY: study-check
study-check: $(STUDY_LIBS) flow/study/table.tcl flow/study/bound.tcl flow/study/check.tcl flow/check/ngspice_log.tcl \
        $(STUDY_CHECK_LOGS)
	tclsh flow/study/table.tcl -table-only $(BUILD)/study/check/table.md \
	    $(foreach k,$(CORNERS),$(k)=$(BUILD)/study/lib/imsac__$(k).lib) -- $(VARIANTS)
	tclsh flow/study/check.tcl $(BUILD)/study/check/table.md \
	    $(foreach k,$(CORNERS),$(foreach v,$(VARIANTS),$(k) $(v) $(BUILD)/compare/$(k)/imsac__$(v).log))

# study-compare  the study table with the comparison columns (issue 7, item
#                6): each variant's figures over its kit counterparts', from
#                the comparison table (make compare)
.PHONY: study-compare
study-compare: compare $(STUDY_LIBS) $(SENS_REPORTS) flow/study/table.tcl flow/study/bound.tcl flow/sensitivity/weights.tcl
	tclsh flow/study/table.tcl -compare $(BUILD)/compare/table.md -sensitivity $(SENS) $(BUILD)/study/table_compare.md \
	    $(foreach k,$(CORNERS),$(k)=$(BUILD)/study/lib/imsac__$(k).lib) -- $(VARIANTS)
