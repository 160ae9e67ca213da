# ---- functional simulation after extraction ---------------------------------
# Logic cells: ngspice on $(BUILD)/pex/imsac__<c>.pex.spice at every corner
# (flow/sim/run.tcl), judged against the Verilog model SIM_VERILOG run in
# Icarus over every input vector (flow/sim/expect.tcl, flow/sim/check.tcl).
# Cells without logic: their extracted connectivity (flow/sim/physical.tcl).
# Each corner's reference run (flow/sim/reference.tcl, from the corner's
# name) is what the check holds each run's read-back to.
# Both verdicts are printed before the status is returned.
SIM_VERILOG ?= lib/imsac.v
PHYSICAL := $(filter-out $(LOGIC),$(CELLS))

.PHONY: sim sim-always

sim: $(BUILD)/sim/expected.txt $(foreach c,$(LOGIC),$(BUILD)/pex/imsac__$(c).pex.spice) \
        $(foreach c,$(PHYSICAL),$(BUILD)/sim/imsac__$(c).ext) $(foreach c,$(CORNERS),$(BUILD)/sim/reference/$(c).txt) \
        flow/sim/run.tcl flow/sim/probe.tcl flow/sim/check.tcl
	@status=0; \
	tclsh flow/sim/run.tcl $(BUILD)/pex $(BUILD)/sim || status=1; \
	tclsh flow/sim/check.tcl $(BUILD)/sim/expected.txt $(BUILD)/sim/reference \
	    $(foreach c,$(CORNERS),$(c)=$(BUILD)/sim/$(c).log) || status=1; \
	for c in $(PHYSICAL); do \
	    tclsh flow/sim/physical.tcl $$c $(BUILD)/sim/imsac__$$c.ext || status=1; \
	done; \
	exit $$status

# Written every time (a second), so that a change of SIM_VERILOG is never
# hidden by an older file.
$(BUILD)/sim/expected.txt: $(SIM_VERILOG) sim-always
	tclsh flow/sim/expect.tcl $(SIM_VERILOG) $@ $(BUILD)/sim/expect

$(BUILD)/sim/reference/%.txt: flow/sim/reference.tcl flow/sim/probe.tcl char/corner_name.tcl tech/template.tcl
	tclsh flow/sim/reference.tcl $* $@

$(BUILD)/sim/imsac__%.ext: $(BUILD)/gds/imsac__%.gds flow/magic/extract.tcl flow/magic/read_gds.tcl
	GDS=$(abspath $<) TOP=imsac__$* OUT=$(BUILD)/sim/$*.work MODE=pex \
	    $(MAGIC) flow/magic/extract.tcl $(BUILD)/sim/imsac__$*.log
	cp $(BUILD)/sim/$*.work/imsac__$*.ext $@
