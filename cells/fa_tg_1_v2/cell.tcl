# imsac__fa_tg_1_v2: layout variant 2 of imsac__fa_tg_1 (its ports, logic
# and schematic); cells/fa_tg_1_v2/layout.tcl says how it differs.
set cell {
    variant_of fa_tg_1
    sites      20
}
