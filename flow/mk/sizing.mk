# ---- sizing of the adders' inner stages (issue 14, item 4; not part of CI) ----
# sizing  for each cell of flow/study/sizing.tcl and each point (carry and
#         sum nfet widths from the template's sizing_nfet_widths), the
#         re-simulation's extraction with those widths substituted
#         (flow/study/sizing.tcl netlist), run at each corner on the base's
#         D_cell bench as make compare runs it (flow/compare/deck.tcl, then
#         char/resim_deck.tcl), one ngspice run per point and corner in a
#         folder of its own; then the report, $(SIZING)/sizing.md (committed
#         as reports/sizing.md with the run it names).
SIZING        := $(BUILD)/sizing
SIZING_CELLS  := $(shell tclsh flow/study/sizing.tcl cells)
SIZING_POINTS := $(shell tclsh flow/study/sizing.tcl points)
SIZING_RUN    ?= make sizing at commit $(shell git rev-parse --short HEAD 2>/dev/null || echo "(no git)")$(if $(shell git status --porcelain 2>/dev/null),$(comma) tree with uncommitted changes)
comma := ,

.PHONY: sizing

define SIZING_NETLIST
$(SIZING)/$(1)/$(2)/imsac__$(1).spice: $(BUILD)/resim/extract/imsac__$(1).spice flow/study/sizing.tcl \
        cells/$(1)/imsac__$(1).cdl tech/template.tcl
	mkdir -p $(SIZING)/$(1)/$(2)
	tclsh flow/study/sizing.tcl netlist $(1) $(2) $$< $$@ >$$@.changes
endef
$(foreach c,$(SIZING_CELLS),$(foreach p,$(SIZING_POINTS),$(eval $(call SIZING_NETLIST,$(c),$(p)))))

define SIZING_RUN_POINT
$(SIZING)/$(1)/$(2)/$(3)/imsac__$(1).log: $(SIZING)/$(1)/$(2)/imsac__$(1).spice $(call compare_lookup,imsac__$(1),$(COMPARE_BENCHES)) \
        flow/compare/deck.tcl flow/compare/kit.tcl char/resim_deck.tcl char/corner_name.tcl
	mkdir -p $(SIZING)/$(1)/$(2)/$(3)
	tclsh flow/compare/deck.tcl imsac__$(1) $$< $(SIZING)/$(1)/$(2)/$(3)/bench.sp
	tclsh char/resim_deck.tcl $(3) $$< $(SIZING)/$(1)/$(2)/$(3)/bench.sp $(SIZING)/$(1)/$(2)/$(3)/imsac__$(1).sp
	@echo "ngspice -b $(SIZING)/$(1)/$(2)/$(3)/imsac__$(1).sp"
	@(cd $(SIZING)/$(1)/$(2)/$(3) && /usr/bin/time -f "%U %S" -o cpu.txt timeout 900 ngspice -b imsac__$(1).sp) >$$@.run 2>&1 \
	    || { echo "FAIL sizing $(3) imsac__$(1) $(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach c,$(SIZING_CELLS),$(foreach p,$(SIZING_POINTS),$(foreach k,$(CORNERS),$(eval $(call SIZING_RUN_POINT,$(c),$(p),$(k))))))

sizing: $(foreach c,$(SIZING_CELLS),$(foreach p,$(SIZING_POINTS),$(foreach k,$(CORNERS),$(SIZING)/$(c)/$(p)/$(k)/imsac__$(c).log))) \
        flow/study/sizing.tcl flow/study/sizing_report.tcl reports/compare.md
	tclsh flow/study/sizing_report.tcl -run "$(SIZING_RUN)" $(SIZING) reports/compare.md $(SIZING)/sizing.md $(SIZING_CELLS)
