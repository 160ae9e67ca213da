# imsac__ha_1: pins in the order of the subcircuit line (the kit's ha
# order), and the logic. Read by the layouts, the characterizer and the
# view writers. The library cell's layout is one of its variants
# (cells/ha_1_v*), named in `layout`.
set cell {
    sites   10
    class   CORE
    ports   {A B VGND VNB VPB VPWR COUT SUM}
    inputs  {A B}
    outputs {COUT {A&B} SUM {A^B}}
    layout  ha_1_v1
}
