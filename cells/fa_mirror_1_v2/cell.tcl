# imsac__fa_mirror_1_v2: layout variant 2 of imsac__fa_mirror_1 (its ports,
# logic and schematic); cells/fa_mirror_1_v2/layout.tcl says how it differs.
set cell {
    variant_of fa_mirror_1
    sites      16
}
