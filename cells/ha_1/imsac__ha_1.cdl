* imsac__ha_1: the 14-transistor static CMOS half adder (NAND2, inverter,
* NOR2, NOR2), schematic written for the library, not extracted from
* layout. Every variant's layout (cells/ha_1_v*) is compared with this one
* netlist. Ports in the order of cells/ha_1/cell.tcl, the kit's ha order.
*
* nab  = !(A&B)          NAND2
* COUT = !nab = A&B      inverter
* nor  = !(A|B)          NOR2
* SUM  = !(COUT | nor)   NOR2: high when A|B and not A&B, i.e. A^B
* Unlike the mirror adder's stages these gates are not self-dual: each
* pull-up is its pull-down's dual (series nfets under parallel pfets, and
* the reverse), so its inner nodes differ from the pull-down's (n1 below,
* p1 and p2 above).
*
* Widths (L 0.15 um throughout), those of imsac__fa_mirror_1, since the cell
* is drawn in the same row of gate columns (flow/magic/strip.tcl):
* - every nfet 0.42 um: one diffusion height for every column, the kit
*   generator's smallest nfet without the standard-cell marker's exception;
* - every pfet 0.63 um, 1.5 times the nfet: the most the row holds above the
*   met1 lines that cross the cell between the two strips. The NOR2s' series
*   pfets are not widened to match their nfets: the row has one pfet height.
.subckt imsac__ha_1 A B VGND VNB VPB VPWR COUT SUM
* NAND2: nfets in series, pfets in parallel
XNA1 nab A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 nab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPA2 nab B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* inverter: COUT
XNI1 COUT nab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI1 COUT nab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* NOR2 of A and B: nfets in parallel, pfets in series
XNO1 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 nor A p1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPO2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* NOR2 of COUT and nor: SUM
XNS1 SUM COUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS2 SUM nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 SUM COUT p2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS2 p2 nor VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
