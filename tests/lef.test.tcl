# LEF view: Magic's LEF of the cells' GDS, the committed copy, its pins.
case lef.build {make lef}
case lef.regen {make regen-lef}
case lef.pins {make lef-pins}

# The committed LEF damaged in a copy: each must be caught by its gate.
case lef.pins.pin_moved -copy -patch lef/pin_a_moved.patch -expect fail \
    -match {FAIL lef-pins imsac__inv_1/A: RECT 0.635 1.220 0.805 1.750 on li1 lies off} \
    {make lef-pins}
case lef.regen.pin_moved -copy -patch lef/pin_a_moved.patch -expect fail \
    -match {FAIL regen-lef lib/imsac.lef: differs from build/lef/imsac.lef at line 18} \
    {make regen-lef}
case lef.pins.garbled -copy -patch lef/rect_garbled.patch -expect fail \
    -match {FAIL lef-pins lib/imsac.lef: unparsed line 18} \
    {make lef-pins}
case lef.pins.cut_short -copy -patch lef/cut_short.patch -expect fail \
    -match {FAIL lef-pins lib/imsac.lef: no END LIBRARY line} \
    {make lef-pins}
case lef.pins.missing -copy -expect fail \
    -match {FAIL lef-pins lib/imsac.lef: LEF missing} \
    {rm lib/imsac.lef && make lef-pins}
case lef.regen.missing -copy -expect fail \
    -match {FAIL regen-lef lib/imsac.lef: committed LEF missing} \
    {rm lib/imsac.lef && make regen-lef}
# A cell's GDS missing: read_gds refuses it, so no LEF is written.
case lef.build.gds_missing -expect fail \
    -match {run_magic: flow/lef/lef.tcl stopped before its end.*read_gds: \S+/build/tests/lef_gds/imsac__inv_1\.gds missing} \
    {mkdir -p build/tests/lef_gds && cp build/gds/imsac__tap.gds build/tests/lef_gds/ &&
     GDS_DIR=build/tests/lef_gds OUT=build/tests/lef_cells CELLS="inv_1 tap" \
     flow/run_magic flow/lef/lef.tcl build/tests/lef_cells.log}
