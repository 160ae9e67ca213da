# D_cell on two unequal arcs, the slow output (Z) first; twoarcs.spice.in.
set cell {
    name    imsac__twoarcs
    ports   {A VGND VNB VPB VPWR Z Y}
    inputs  {A}
    outputs {Z A Y !A}
}
