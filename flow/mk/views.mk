# The views as a block designer reads them from lib/ alone, outside the
# project's flow. views-openroad: OpenROAD on the technology LEF and the
# cells' LEF with a small structural netlist, floorplan to routing.
# views-yosys: Yosys's Verilog and slang readers on the models and the
# blackbox modules. VIEWS_TLEF and VIEWS_OUT may name a damaged copy and
# its own folder.
VIEWS_TLEF ?= lib/imsac__nom.tlef
VIEWS_LEF  ?= lib/imsac.lef
VIEWS_OUT  ?= $(BUILD)/views

.PHONY: views-openroad views-yosys
views-openroad:
	rm -rf $(VIEWS_OUT)/openroad
	mkdir -p $(VIEWS_OUT)/openroad
	status=0; TLEF=$(VIEWS_TLEF) LEF=$(VIEWS_LEF) NETLIST=tests/cases/views/inv_1.v OUT=$(VIEWS_OUT)/openroad \
	    timeout 900 openroad -no_init -no_splash -threads 2 -exit flow/views/openroad.tcl \
	    >$(VIEWS_OUT)/openroad/openroad.log 2>&1 || status=$$?; \
	tclsh flow/views/openroad_check.tcl $$status $(VIEWS_OUT)/openroad/openroad.log \
	    $(VIEWS_OUT)/openroad/readback.txt $(VIEWS_LEF)

views-yosys:
	tclsh flow/views/yosys_check.tcl lib/imsac.v lib/imsac__blackbox.v $(VIEWS_OUT)/yosys
