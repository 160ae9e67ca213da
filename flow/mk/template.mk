# ---- every cell keeps the template (flow/check/template.py) ---------------
# Frame, areaid, rails, nwell, implant bands and pins on the li1 track grid,
# read from each cell's GDS. Tests point TEMPLATE_GDS at files they make.
TEMPLATE_GDS ?= $(foreach c,$(CELLS),$(BUILD)/gds/imsac__$(c).gds)

.PHONY: template-check
template-check: $(foreach c,$(CELLS),$(BUILD)/gds/imsac__$(c).gds) flow/check/template.py
	@test -n "$(PYTHON_EXE)" || { echo "FAIL template: PYTHON_EXE is not set"; exit 1; }
	@TEMPLATE_GDS="$(TEMPLATE_GDS)" $(PYTHON_EXE) flow/check/template.py
