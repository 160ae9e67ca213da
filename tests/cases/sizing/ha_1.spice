* Test input for the sizing netlist writer, written for the test in the
* form of Magic's extraction of imsac__ha_1 (made-up device order and
* diffusion figures; not an extraction).
.subckt imsac__ha_1 A B VGND VNB VPB VPWR COUT SUM
X0 VGND B n2 VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 xn A p1 VPB sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84 as=0.09135 ps=0.92 w=0.63 l=0.15
X2 COUT nab VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84 as=0.16695 ps=1.16 w=0.63 l=0.15
X3 n1 A nab VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 SUM xn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1113 ps=0.95 w=0.42 l=0.15
X5 VPWR A nab VPB sky130_fd_pr__pfet_01v8 ad=0.09135 pd=0.92 as=0.1827 ps=1.84 w=0.63 l=0.15
X6 n2 nab xn VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.09135 pd=0.92 as=0.09135 ps=0.92 w=0.63 l=0.15
X8 VGND nab COUT VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 n2 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X10 VPWR nab xn VPB sky130_fd_pr__pfet_01v8 ad=0.09135 pd=0.92 as=0.1827 ps=1.84 w=0.63 l=0.15
X11 nab B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84 as=0.09135 ps=0.92 w=0.63 l=0.15
X12 SUM xn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84 as=0.16695 ps=1.16 w=0.63 l=0.15
X13 VGND B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
C0 A B 0.05f
C1 nab xn 0.12f
.ends
