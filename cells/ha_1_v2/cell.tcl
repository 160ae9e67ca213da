# imsac__ha_1_v2: layout variant 2 of imsac__ha_1 (its ports, logic and
# schematic); cells/ha_1_v2/layout.tcl says how it differs.
set cell {
    variant_of ha_1
    sites      10
}
