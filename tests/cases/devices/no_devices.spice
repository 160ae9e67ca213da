* Planted extraction for the device gate: one line per case below.
.subckt planted A VGND VNB VPB VPWR Y
.ends
