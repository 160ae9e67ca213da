# imsac__inv_1: pins in the order of the subcircuit line, and the logic.
# Read by the layout, the characterizer and the view writers.
set cell {
    sites   3
    class   CORE
    ports   {A VGND VNB VPB VPWR Y}
    inputs  {A}
    outputs {Y {!A}}
}
