# The Miller acceptance case (the specification, Acceptance): a buffer of
# two inverters, the netlist miller.spice.in. Read by
# flow/sensitivity/session.tcl -definition.
set cell {
    name    imsac__miller
    ports   {A VGND VNB VPB VPWR Y}
    inputs  {A}
    outputs {Y A}
}
