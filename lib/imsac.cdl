* imsac: the hand-written schematic of every cell, cells/<name>/imsac__<name>.cdl,
* one after another, written by flow/cdl/write.tcl; none is extracted from layout.
* *.PININFO gives each pin's direction: I input (supplies and wells too), O output.

* imsac__inv_1: schematic written for the library, not extracted from layout.
* Ports in the order of cells/inv_1/cell.tcl.
.subckt imsac__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* imsac__tap: no devices; the tap ties VNB to VGND and VPB to VPWR in the
* layout, which netgen can only check with the tap placed in a row.
.subckt imsac__tap VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ends
