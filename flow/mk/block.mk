# Routed block: a structural netlist of every cell, placed and routed by an
# OpenROAD script on the library's two LEF views in lib/ (technology and
# cells) and nothing else, merged with the cells' GDS, then
# signed off: detailed-routing violations, Magic and KLayout DRC, LVS,
# timing at every corner, and the constraints OpenSTA held against the
# template. `make block` runs every block gate.
BLOCK        := $(BUILD)/block
OPENROAD     := timeout 1800 openroad -no_init -no_splash -threads 2 -exit
LIB_DIR      ?= $(BUILD)/lib
BLOCK_TLEF   := lib/imsac__nom.tlef
BLOCK_CELL_LEF := lib/imsac.lef
BLOCK_LEF    := $(BLOCK_TLEF) $(BLOCK_CELL_LEF)
BLOCK_GDS_IN := $(foreach c,$(LIBRARY),$(BUILD)/gds/imsac__$(c).gds)
KLAYOUT_DECK := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
# RC corner of each corner, and the kit's OpenRCX rules of each RC corner.
rc_of         = $(shell echo 'source tech/template.tcl; puts [dict get [template::get corner_$(1)] rc]' | tclsh)
BLOCK_RCS    := $(sort $(foreach c,$(CORNERS),$(call rc_of,$(c))))
rules_of      = $(PDK_ROOT)/$(PDK)/libs.tech/openlane/$(shell tclsh tech/template.tcl rc_rules_$(1))

.PHONY: block block-drt block-cells block-drc-magic block-drc-klayout block-lvs \
        block-timing block-constraints
block: block-drt block-cells block-drc-magic block-drc-klayout block-lvs block-timing \
       block-constraints

$(BLOCK)/imsac_block.in.v: flow/block/netlist.tcl tech/template.tcl
	tclsh flow/block/netlist.tcl $@

$(BLOCK)/imsac_block.sdc: flow/block/sdc.tcl tech/template.tcl
	tclsh flow/block/sdc.tcl $@

# Place and route; writes the DEF, the routed netlists and drt.rpt.
$(BLOCK)/imsac_block.def: $(BLOCK_LEF) $(BLOCK)/imsac_block.in.v flow/block/pnr.tcl flow/lef/tracks.tcl \
        tech/template.tcl
	mkdir -p $(BLOCK)
	TECH_LEF=$(BLOCK_TLEF) LIB_LEF=$(BLOCK_CELL_LEF) NETLIST=$(BLOCK)/imsac_block.in.v OUT=$(BLOCK) \
	    $(OPENROAD) flow/block/pnr.tcl >$(BLOCK)/pnr.log 2>&1 || \
	    { tail -20 $(BLOCK)/pnr.log; echo "block: place and route failed (log $(BLOCK)/pnr.log)"; exit 1; }

$(BLOCK)/imsac_block.gds: $(BLOCK)/imsac_block.def $(BLOCK_GDS_IN) flow/block/merge_gds.py
	$(PYTHON_EXE) flow/block/merge_gds.py $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt imsac_block \
	    $< $@ $(abspath $(BLOCK_LEF)) -- $(BLOCK_GDS_IN)

block-drt: $(BLOCK)/imsac_block.def
	tclsh flow/block/drt_check.tcl $(BLOCK)/pnr.log $(BLOCK)/drt.rpt

block-cells: $(BLOCK)/imsac_block.def
	tclsh flow/block/cells_check.tcl $< "$(LIBRARY)"

# ---- DRC of the merged GDS ---------------------------------------------------
$(BLOCK)/drc/imsac_block.magic_drc.txt: $(BLOCK)/imsac_block.gds flow/magic/gds_drc.tcl flow/magic/drc_report.tcl flow/magic/read_gds.tcl
	GDS=$< TOP=imsac_block OUT=$(BLOCK)/drc $(MAGIC) flow/magic/gds_drc.tcl $(BLOCK)/drc/magic.log

block-drc-magic: $(BLOCK)/drc/imsac_block.magic_drc.txt
	tclsh flow/check/magic_drc.tcl $<

$(BLOCK)/drc/imsac_block.lyrdb: $(BLOCK)/imsac_block.gds
	mkdir -p $(BLOCK)/drc
	timeout 900 klayout -b -r $(KLAYOUT_DECK) -rd input=$(abspath $<) -rd top_cell=imsac_block \
	    -rd report=$(abspath $@) -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 \
	    >$(BLOCK)/drc/klayout.log 2>&1

block-drc-klayout: $(BLOCK)/drc/imsac_block.lyrdb
	tclsh flow/check/klayout_drc.tcl imsac_block $< $(BLOCK)/drc/klayout.log

# ---- LVS: Magic's extraction of the merged GDS against the routed netlist ----
# The library cells' ports are set from their definitions (extract.tcl).
$(BLOCK)/lvs/imsac_block.spice: $(BLOCK)/imsac_block.gds flow/magic/extract.tcl flow/magic/read_gds.tcl \
        flow/cells.tcl $(foreach c,$(LIBRARY),cells/$(c)/cell.tcl)
	GDS=$(abspath $<) TOP=imsac_block OUT=$(BLOCK)/lvs MODE=lvs CELL_PORTS="$(LIBRARY)" \
	    $(MAGIC) flow/magic/extract.tcl $(BLOCK)/lvs/extract.log

$(BLOCK)/lvs/lvs.report: $(BLOCK)/lvs/imsac_block.spice $(BLOCK)/imsac_block.def flow/block/lvs.sh \
        flow/block/lvs_netgen.tcl lib/imsac.cdl
	flow/block/lvs.sh $< $(BLOCK)/imsac_block.lvs.v lib/imsac.cdl $@

block-lvs: $(BLOCK)/lvs/lvs.report
	tclsh flow/check/lvs.tcl imsac_block $<

# ---- timing: parasitics per RC corner, OpenSTA at every corner ----------------
$(BLOCK)/timing/rc_%.spef: $(BLOCK)/imsac_block.def flow/block/rcx.tcl tech/template.tcl
	mkdir -p $(BLOCK)/timing
	TECH_LEF=$(BLOCK_TLEF) LIB_LEF=$(BLOCK_CELL_LEF) DEF=$< RULES=$(call rules_of,$*) \
	    SPEF=$@ $(OPENROAD) flow/block/rcx.tcl >$(BLOCK)/timing/rcx_$*.log 2>&1

# The recipe names each corner's Liberty file: a change to it re-times.
$(BLOCK)/timing/used.txt: $(BLOCK)/imsac_block.def $(BLOCK)/imsac_block.sdc flow/block/timing.tcl flow/mk/block.mk \
        $(foreach r,$(BLOCK_RCS),$(BLOCK)/timing/rc_$(r).spef) \
        $(foreach c,$(CORNERS),$(LIB_DIR)/imsac__$(c).lib)
	TECH_LEF=$(BLOCK_TLEF) LIB_LEF=$(BLOCK_CELL_LEF) DEF=$< SDC=$(BLOCK)/imsac_block.sdc \
	    OUT=$(BLOCK)/timing \
	    $(foreach c,$(CORNERS),LIB_$(c)=$(LIB_DIR)/imsac__$(c).lib SPEF_$(c)=$(BLOCK)/timing/rc_$(call rc_of,$(c)).spef) \
	    $(OPENROAD) flow/block/timing.tcl >$(BLOCK)/timing/timing.log 2>&1 || \
	    { tail -20 $(BLOCK)/timing/timing.log; echo "block: timing failed (log $(BLOCK)/timing/timing.log)"; exit 1; }

block-timing: $(BLOCK)/timing/used.txt
	tclsh flow/block/timing_check.tcl $<

block-constraints: $(BLOCK)/timing/used.txt
	tclsh flow/block/compare.tcl $(BLOCK)/timing/used.sdc $< \
	    $(foreach r,$(BLOCK_RCS),$(BLOCK)/timing/rc_$(r).spef $(BLOCK)/timing/rcx_$(r).log)
