* imsac__inv_1: schematic written for the library, not extracted from layout.
* Ports in the order of cells/inv_1/cell.tcl.
.subckt imsac__inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
