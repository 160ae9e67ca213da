# imsac__tap: a physical cell; its ports are the supplies and the wells.
set cell {
    sites   1
    class   {CORE WELLTAP}
    ports   {VGND VNB VPB VPWR}
    inputs  {}
    outputs {}
}
