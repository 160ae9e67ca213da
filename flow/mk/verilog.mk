# ---- Verilog view: modules with specify delays from the Liberty files ------
# LIBERTY_DIR holds imsac__<corner>.lib for every corner (by default the
# characterization's output). `make verilog` writes $(BUILD)/verilog/imsac.v
# and checks it against the Liberty files; `library-verilog` copies it to
# lib/imsac.v; `regen-verilog` fails unless lib/imsac.v equals it.
LIBERTY_DIR ?= $(BUILD)/lib
VERILOG_SOURCES := flow/verilog/write.tcl flow/verilog/ports.tcl flow/liberty.tcl \
    flow/verilog/function.tcl flow/cells.tcl tech/template.tcl \
    $(wildcard cells/*/cell.tcl)

.PHONY: verilog library-verilog regen-verilog verilog-always

# Written every time (it takes a second), so that a change of LIBERTY_DIR
# is never hidden by an older file.
verilog: $(BUILD)/verilog/imsac.v
	tclsh flow/verilog/check.tcl $< $(LIBERTY_DIR) $(BUILD)/verilog/check

$(BUILD)/verilog/imsac.v: $(foreach c,$(CORNERS),$(LIBERTY_DIR)/imsac__$(c).lib) $(VERILOG_SOURCES) verilog-always
	tclsh flow/verilog/write.tcl $(LIBERTY_DIR) $@

library-verilog: verilog
	mkdir -p lib
	cp $(BUILD)/verilog/imsac.v lib/imsac.v

regen-verilog: verilog
	@if [ ! -f lib/imsac.v ]; then \
	    echo "FAIL regen-verilog: lib/imsac.v is missing"; exit 1; \
	elif cmp -s lib/imsac.v $(BUILD)/verilog/imsac.v; then \
	    echo "PASS regen-verilog: lib/imsac.v equals the regenerated $(BUILD)/verilog/imsac.v"; \
	else \
	    diff lib/imsac.v $(BUILD)/verilog/imsac.v | head -20; \
	    echo "FAIL regen-verilog: lib/imsac.v differs from the regenerated $(BUILD)/verilog/imsac.v"; exit 1; \
	fi

# ---- blackbox Verilog: the cells' ports only, from the cell definitions ------
# `library-blackbox` copies it to lib/; `regen-blackbox` fails unless the
# committed lib/imsac__blackbox.v equals the regenerated one.
BLACKBOX_LIB := lib/imsac__blackbox.v
.PHONY: blackbox library-blackbox regen-blackbox
blackbox: $(BUILD)/verilog/imsac__blackbox.v

$(BUILD)/verilog/imsac__blackbox.v: flow/verilog/blackbox.tcl flow/verilog/ports.tcl flow/cells.tcl $(wildcard cells/*/cell.tcl)
	tclsh flow/verilog/blackbox.tcl $@

library-blackbox: $(BUILD)/verilog/imsac__blackbox.v
	mkdir -p lib
	cp $< $(BLACKBOX_LIB)

regen-blackbox: $(BUILD)/verilog/imsac__blackbox.v
	tclsh flow/check/same_file.tcl regen-blackbox $(BLACKBOX_LIB) $<
