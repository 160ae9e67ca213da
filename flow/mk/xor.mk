# ---- no cell equal to a kit cell (issue 2, item 8) -------------------------
# KLayout XOR of diff, poly, li1 and met1 of each cell against every kit cell
# of the same size, in the kit's GDS read where they lie. Tests point
# XOR_KIT_HD, XOR_KIT_HS and XOR_CELL_GDS at files they make.
XOR_KIT_HD   ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
XOR_KIT_HS   ?= $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
XOR_CELL_GDS ?= $(foreach c,$(CELLS),$(BUILD)/gds/imsac__$(c).gds)
XOR_REPORT   ?= $(BUILD)/xor/report.txt

.PHONY: xor
xor: $(foreach c,$(CELLS),$(BUILD)/gds/imsac__$(c).gds) flow/xor/xor.py
	@test -n "$(PYTHON_EXE)" || { echo "FAIL xor: PYTHON_EXE is not set"; exit 1; }
	@XOR_KIT_GDS="$(XOR_KIT_HD) $(XOR_KIT_HS)" XOR_CELL_GDS="$(XOR_CELL_GDS)" \
	    XOR_REPORT="$(XOR_REPORT)" $(PYTHON_EXE) flow/xor/xor.py
