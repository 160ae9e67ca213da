# imsac__fa_mirror_1: pins in the order of the subcircuit line (the kit's fa
# order), and the logic. Read by the layouts, the characterizer and the
# view writers. The library cell's layout is one of its variants
# (cells/fa_mirror_1_v*), named in `layout`.
set cell {
    sites   16
    class   CORE
    ports   {A B CIN VGND VNB VPB VPWR COUT SUM}
    inputs  {A B CIN}
    outputs {COUT {(A&B) | (A&CIN) | (B&CIN)} SUM {A^B^CIN}}
    layout  fa_mirror_1_v1
}
