# No cell equal to a kit cell (issue 2, item 8): `make xor`.
# The planted "kit" libraries are made here, at test time, from the cells'
# own GDS by tests/cases/xor/plant.py; none is committed. The copies are
# moved off the origin so that only the alignment by box can find them.

set xor_in build/xor/tests
set xor_hs {$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds}
set xor_inv build/gds/imsac__inv_1.gds
set xor_tap build/gds/imsac__tap.gds
# Prepare: the cells' GDS and the folder of planted inputs.
set xor_prepare "make -s gds && mkdir -p $xor_in"
set xor_plant "\$PYTHON_EXE tests/cases/xor/plant.py"
# The gate, with the hs library replaced by a planted one, its report apart.
proc xor_gate {kit report args} {
    return "make xor XOR_KIT_HS=$kit XOR_REPORT=$::xor_in/$report.txt $args"
}

# The gate on the real cells against the kit's hd and hs libraries.
case xor.gate {make xor}

# An exact copy of a cell, added to the real hs library under a kit-like name.
case xor.copy.inv_1 -expect fail \
    -match {FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_inv_1 in copy_inv_1.gds \(by boundary, orientation none\)} \
    "$xor_prepare && $xor_plant $xor_in/copy_inv_1.gds --base $xor_hs\
        sky130_fd_sc_hs__plant_inv_1=$xor_inv,shift=2.005:-1.115 &&\
     [xor_gate $xor_in/copy_inv_1.gds copy_inv_1]"
case xor.copy.tap -expect fail \
    -match {FAIL xor imsac__tap: equal to kit cell sky130_fd_sc_hs__plant_tap_1 in copy_tap.gds} \
    "$xor_prepare && $xor_plant $xor_in/copy_tap.gds --base $xor_hs\
        sky130_fd_sc_hs__plant_tap_1=$xor_tap,shift=-7.2:3.33 &&\
     [xor_gate $xor_in/copy_tap.gds copy_tap]"

# The same copy mirrored: about the x axis, the y axis, and both.
foreach mirror {X Y XY} {
    case xor.copy.mirror_$mirror -expect fail \
        -match "FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_inv_1 in mirror_$mirror.gds \\(by boundary, orientation $mirror\\)" \
        "$xor_prepare && $xor_plant $xor_in/mirror_$mirror.gds --base $xor_hs\
            sky130_fd_sc_hs__plant_inv_1=$xor_inv,mirror=$mirror,shift=1.5:0.4 &&\
         [xor_gate $xor_in/mirror_$mirror.gds mirror_$mirror]"
}

# A copy without any boundary layer is still found, by its drawn layers.
case xor.copy.no_boundary -expect fail \
    -match {FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_inv_1 in no_boundary.gds \(by drawn layers, orientation none\)} \
    "$xor_prepare && $xor_plant $xor_in/no_boundary.gds\
        sky130_fd_sc_hs__plant_inv_1=$xor_inv,strip,shift=0.3:0.6 &&\
     [xor_gate $xor_in/no_boundary.gds no_boundary]"

# A copy that differs only on a layer the gate does not compare (nwell) is
# still a copy.
case xor.copy.nwell_changed -expect fail \
    -match {FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_inv_1 in nwell_changed.gds} \
    "$xor_prepare && $xor_plant $xor_in/nwell_changed.gds\
        sky130_fd_sc_hs__plant_inv_1=$xor_inv,add=64/20:50 &&\
     [xor_gate $xor_in/nwell_changed.gds nwell_changed]"

# A copy written with a finer database unit (0.5 nm) is still found.
case xor.copy.dbu -expect fail \
    -match {FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_inv_1 in dbu.gds} \
    "$xor_prepare && $xor_plant $xor_in/dbu.gds --dbu 0.0005\
        sky130_fd_sc_hs__plant_inv_1=$xor_inv,shift=0.005:0.005 &&\
     [xor_gate $xor_in/dbu.gds dbu]"

# One compared layer changed by one 5 nm square (the smallest step of the
# grid; no tolerance): not equal, and the report names that copy as the
# smallest XOR, 25 nm2.
foreach {layer spec} {diff 65/20 poly 66/20 li1 67/20 met1 68/20} {
    case xor.changed.$layer \
        "$xor_prepare && $xor_plant $xor_in/changed_$layer.gds --base $xor_hs\
            sky130_fd_sc_hs__plant_inv_1=$xor_inv,add=$spec:5,shift=1:1 &&\
         [xor_gate $xor_in/changed_$layer.gds changed_$layer] &&\
         grep -F 'smallest XOR area: 0.000025 um2 (sky130_fd_sc_hs__plant_inv_1 in changed_$layer.gds, by boundary, orientation none' $xor_in/changed_$layer.txt &&\
         grep -E '$layer 0\\.000025' $xor_in/changed_$layer.txt"
}

# The smallest XOR area over kit cells, on unequal copies in both orders:
# a 5 nm and a 50 nm square on li1 (25 and 2500 nm2).
foreach {order first second} {small_first small large small_last large small} {
    set copies {}
    foreach which [list $first $second] {
        set size [dict get {small 5 large 50} $which]
        lappend copies sky130_fd_sc_hs__plant_$which=$xor_inv,add=67/20:$size
    }
    case xor.least.$order \
        "$xor_prepare && $xor_plant $xor_in/least_$order.gds $copies &&\
         [xor_gate $xor_in/least_$order.gds least_$order] &&\
         grep -F 'least_$order.gds: 2 kit cells of the same boundary size' $xor_in/least_$order.txt &&\
         grep -F 'smallest XOR area: 0.000025 um2 (sky130_fd_sc_hs__plant_small in' $xor_in/least_$order.txt"
}

# An equal copy beside an unequal one, in both orders: the gate fails.
foreach {order first second} {equal_first equal changed equal_last changed equal} {
    set copies {}
    foreach which [list $first $second] {
        set change [dict get {equal {} changed ,add=67/20:5} $which]
        lappend copies sky130_fd_sc_hs__plant_$which=$xor_inv$change
    }
    case xor.any_equal.$order -expect fail \
        -match "FAIL xor imsac__inv_1: equal to kit cell sky130_fd_sc_hs__plant_equal in any_$order.gds" \
        "$xor_prepare && $xor_plant $xor_in/any_$order.gds $copies &&\
         [xor_gate $xor_in/any_$order.gds any_$order]"
}

# Kit libraries missing, garbled, or holding no cell.
case xor.kit.missing -expect fail -match {FAIL xor: kit GDS \S*nokit.gds is missing} \
    "$xor_prepare && [xor_gate $xor_in/nokit.gds kit_missing]"
case xor.kit.missing_hd -expect fail -match {FAIL xor: kit GDS \S*nokit_hd.gds is missing} \
    "$xor_prepare && make xor XOR_KIT_HD=$xor_in/nokit_hd.gds XOR_REPORT=$xor_in/kit_missing_hd.txt"
case xor.kit.garbled -expect fail -match {FAIL xor: kit GDS \S*garbled.gds is unreadable} \
    "$xor_prepare && head -c 100000 $xor_hs > $xor_in/garbled.gds &&\
     [xor_gate $xor_in/garbled.gds kit_garbled]"
case xor.kit.empty -expect fail -match {FAIL xor: kit GDS \S*empty.gds holds no cell} \
    "$xor_prepare && $xor_plant $xor_in/empty.gds && [xor_gate $xor_in/empty.gds kit_empty]"

# Cell GDS missing, garbled, holding no cell of its name, or without boundary.
case xor.cell.missing -expect fail -match {FAIL xor: cell GDS \S*imsac__inv_1.gds is missing} \
    "$xor_prepare && mkdir -p $xor_in/missing &&\
     make xor XOR_CELL_GDS='$xor_tap $xor_in/missing/imsac__inv_1.gds' XOR_REPORT=$xor_in/cell_missing.txt"
case xor.cell.garbled -expect fail -match {FAIL xor: cell GDS \S*imsac__inv_1.gds is unreadable} \
    "$xor_prepare && mkdir -p $xor_in/garbled && head -c 2000 $xor_inv > $xor_in/garbled/imsac__inv_1.gds &&\
     make xor XOR_CELL_GDS='$xor_tap $xor_in/garbled/imsac__inv_1.gds' XOR_REPORT=$xor_in/cell_garbled.txt"
case xor.cell.misnamed -expect fail -match {FAIL xor: cell GDS \S*imsac__buf_1.gds holds no cell named imsac__buf_1} \
    "$xor_prepare && cp $xor_inv $xor_in/imsac__buf_1.gds &&\
     make xor XOR_CELL_GDS='$xor_in/imsac__buf_1.gds' XOR_REPORT=$xor_in/cell_misnamed.txt"
case xor.cell.no_boundary -expect fail -match {FAIL xor: cell imsac__inv_1 has no boundary} \
    "$xor_prepare && mkdir -p $xor_in/unbounded &&\
     $xor_plant $xor_in/unbounded/imsac__inv_1.gds imsac__inv_1=$xor_inv,strip &&\
     make xor XOR_CELL_GDS='$xor_in/unbounded/imsac__inv_1.gds' XOR_REPORT=$xor_in/cell_no_boundary.txt"

# The gate cannot run without KLayout's Python.
case xor.no_python -expect fail -match {FAIL xor: PYTHON_EXE is not set} \
    "make xor PYTHON_EXE= XOR_REPORT=$xor_in/no_python.txt"
