# imsac__fa_tg_1: pins in the order of the subcircuit line (the kit's fa
# order), and the logic. Read by the layouts, the characterizer and the
# view writers. The library cell's layout is one of its variants
# (cells/fa_tg_1_v*), named in `layout`. Its D_cell bench is the mirror
# adder's (cells/fa_mirror_1/dcell.sp): the same ports and logic.
set cell {
    sites   20
    class   CORE
    ports   {A B CIN VGND VNB VPB VPWR COUT SUM}
    inputs  {A B CIN}
    outputs {COUT {(A&B) | (A&CIN) | (B&CIN)} SUM {A^B^CIN}}
    layout  fa_tg_1_v1
    dcell   fa_mirror_1
}
