# D_cell on two unequal arcs, the fast output (Y) first; twoarcs.spice.in.
set cell {
    name    imsac__twoarcs
    ports   {A VGND VNB VPB VPWR Y Z}
    inputs  {A}
    outputs {Y !A Z A}
}
