# ---- drive of a cell (issue 14, item 3) -------------------------------------
# drive-check      each output's drive resistance in the committed Liberty
#                  files (every arc, both edges, every corner) against
#                  the template's reference cell's, by drive suffix
#                  (flow/check/drive.tcl)
# drive-sim-check  each arc's resistance in the committed Liberty against
#                  ngspice on the re-simulation's own extraction: a bench
#                  written from the cell's logic (flow/drive/bench.tcl), one
#                  run per corner and library logic cell, each in its own
#                  folder (flow/check/drive_sim.tcl judges the logs)
.PHONY: drive-check drive-sim-check

drive-check:
	tclsh flow/check/drive.tcl -cells "$(LIBRARY_LOGIC)" $(foreach k,$(CORNERS),$(k) $(COMMITTED_LIB)/imsac__$(k).lib)

DRIVE_SIM := $(BUILD)/drive
DRIVE_LOGS := $(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(DRIVE_SIM)/$(k)/$(c)/bench.log))

# One run of corner $(1), cell $(2): the bench body, the corner's header
# (char/resim_deck.tcl), ngspice in the run's folder.
define DRIVE_RUN
$(DRIVE_SIM)/$(1)/$(2)/bench.log: $(BUILD)/resim/extract/imsac__$(2).spice cells/$(2)/cell.tcl \
        flow/drive/bench.tcl flow/check/drive.tcl flow/verilog/function.tcl tech/template.tcl char/resim_deck.tcl char/corner_name.tcl
	rm -rf $(DRIVE_SIM)/$(1)/$(2)
	tclsh flow/drive/bench.tcl $(2) $$< $(DRIVE_SIM)/$(1)/$(2)/body.sp
	tclsh char/resim_deck.tcl $(1) $$< $(DRIVE_SIM)/$(1)/$(2)/body.sp $(DRIVE_SIM)/$(1)/$(2)/bench.sp
	@echo "ngspice -b $(DRIVE_SIM)/$(1)/$(2)/bench.sp (in its folder, where BSIM4 writes bsim4v5.out)"
	@(cd $(DRIVE_SIM)/$(1)/$(2) && timeout 900 ngspice -b bench.sp) >$$@.run 2>&1 \
	    || { echo "FAIL drive-sim $(1) imsac__$(2): ngspice failed (log $$@.run)"; exit 1; }
	mv $$@.run $$@
endef
$(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),$(eval $(call DRIVE_RUN,$(k),$(c)))))

drive-sim-check: $(DRIVE_LOGS) flow/check/drive_sim.tcl flow/check/drive.tcl
	tclsh flow/check/drive_sim.tcl $(foreach k,$(CORNERS),$(foreach c,$(LIBRARY_LOGIC),\
	    $(k) $(COMMITTED_LIB)/imsac__$(k).lib imsac__$(c) $(DRIVE_SIM)/$(k)/$(c)/bench.log))
