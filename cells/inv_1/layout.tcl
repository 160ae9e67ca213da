# imsac__inv_1: one nfet and one pfet on a shared gate, three sites wide.
# Input A on li1 over a poly contact at the left track; output Y joins both
# drains and reaches the right track.

proc layout_inv_1 {folder} {
    imsac::begin $folder
    imsac::wells
    imsac::rails

    # Gate column at x = 0.72; the nfet sits low, the pfet high in the nwell.
    # Its widths are the template's wide columns, which every _1 output
    # stage takes.
    imsac::device XN sky130_fd_pr__nfet_01v8 0.72 0.72 [template::get wide_nfet_width]
    imsac::device XP sky130_fd_pr__pfet_01v8 0.72 2.43 [template::get wide_pfet_width]
    imsac::paint_rect poly 0.645 1.0 0.795 2.0

    # Sources to the rails.
    imsac::paint_rect li 0.415 0.0 0.585 0.72
    imsac::paint_rect li 0.415 2.43 0.585 3.33

    # A: poly contact as near the left track as its NPC may stand to the
    # cell's edge (imsac::poly_contact), joined to the gate column at the
    # pad's height (a narrower join would leave a notch under poly.2 between
    # pad and column); the pin's li1 reaches the track.
    imsac::poly_contact 0.32 1.545
    imsac::paint_rect poly 0.32 1.38 0.72 1.71
    imsac::paint_rect li 0.155 1.22 0.325 1.75
    imsac::pin A li 0.155 1.22 0.325 1.75 input signal

    # Y: both drains, and a pad over the right track.
    imsac::paint_rect li 0.855 0.72 1.025 2.43
    imsac::paint_rect li 1.025 1.22 1.285 1.75
    imsac::pin Y li 1.115 1.22 1.285 1.75 output signal

    imsac::logic_implants
    imsac::finish
}
