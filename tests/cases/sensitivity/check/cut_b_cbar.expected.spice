* Synthetic extraction for the sensitivity-check cut step's test: made-up values (fF).
.subckt imsac__fa_mirror_1_v1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 cbar B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 sbar cbar ns3 VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
C0 B cbar 0.602865f
C1 cbar sbar 0.10773f
C2 cbar B 0.09f
C3 B nc1 0.00476f
C4 B VGND 0.08447f
C5 sbar cbar 0.02f $ second cbar-sbar capacitor
C6 B cbar 0.045f $ third B-cbar capacitor
C7 cbar VNB 0.3f
C8 A sbar 0.31267f
.ends
