# imsac__tap: one site that ties the substrate to VGND and the nwell to VPWR.
# No transistors, so no gencell: diffusion, contacts and li1 are painted.

proc layout_tap {folder} {
    imsac::begin $folder
    imsac::wells
    imsac::rails

    # Substrate tap (p+ in the pwell) to VGND.
    imsac::paint_rect psubdiff 0.155 0.38 0.325 1.13
    imsac::paint_rect psubdiffcont 0.155 0.50 0.325 0.67
    imsac::paint_rect psubdiffcont 0.155 0.84 0.325 1.01
    imsac::paint_rect li 0.155 0.0 0.325 1.13

    # Well tap (n+ in the nwell) to VPWR.
    imsac::paint_rect nsubdiff 0.155 2.20 0.325 2.95
    imsac::paint_rect nsubdiffcont 0.155 2.32 0.325 2.49
    imsac::paint_rect nsubdiffcont 0.155 2.66 0.325 2.83
    imsac::paint_rect li 0.155 2.20 0.325 3.33

    imsac::tap_implants
    imsac::finish
}
