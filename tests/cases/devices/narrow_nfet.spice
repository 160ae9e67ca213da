* Planted extraction for the device gate: one line per case below.
.subckt planted A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.8 as=0.18 ps=1.8 w=0.355 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.27 pd=2.5 as=0.27 ps=2.5 w=0.96 l=0.15
.ends
