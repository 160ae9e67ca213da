* D_cell on two unequal arcs (the specification, Acceptance), hand-written:
* Y = !A through one inverter, Z = A through two, so that Z's arcs are the
* slower. The ports list Y before Z; tests/sensitivity.test.tcl writes a
* copy that lists Z before Y.
.subckt imsac__twoarcs A VGND VNB VPB VPWR Y Z
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
X3 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 Z Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
C1 Y Z 0.2f
C2 A Y 0.1f
.ends
