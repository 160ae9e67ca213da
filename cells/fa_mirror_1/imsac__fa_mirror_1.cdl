* imsac__fa_mirror_1: the 28-transistor mirror full adder, schematic written
* for the library, not extracted from layout. Every variant's layout
* (cells/fa_mirror_1_v*) is compared with this one netlist.
* Ports in the order of cells/fa_mirror_1/cell.tcl, the kit's fa order.
*
* cbar = !(A&B | CIN&(A|B))          carry stage, the inner carry-bar node
* sbar = !(A&B&CIN | cbar&(A|B|CIN)) sum stage, driven by cbar
* COUT = !cbar, SUM = !sbar          output inverters
* Both stages are self-dual, so each pull-up is its pull-down's mirror: the
* same series-parallel network on pfets, each node named p... for n....
*
* Widths (L 0.15 um throughout), as reports/sizing.md picks them: the least
* D_cell x energy at tt_025C_1v80 and 17.1 fF over carry and sum stages at
* 0.42, 0.52 and 0.64 um nfets (pfets 1.5 times), the cell's site count
* unchanged (a wider column takes row height, not width):
* - carry stage, every nfet 0.64 um and pfet 0.96 um: it drives cbar, the
*   load of the sum stage's cbar gates and of the COUT inverter, and a
*   wider carry stage lowered D_cell x energy at each step (16.511, 15.470,
*   14.773 ns fJ at 0.42, 0.52, 0.64 with the sum stage at 0.42);
* - sum stage, every nfet 0.42 um and pfet 0.63 um: it drives the SUM
*   inverter alone, and widening it raised D_cell x energy (14.773, 14.997,
*   15.225 with the carry stage at 0.64): its own gate load on A, B, CIN and
*   cbar outweighs the faster sbar;
* - the output inverters take imsac__inv_1's widths (nfet 0.64, pfet
*   0.96 um), so that COUT and SUM drive as inv_1 does (a _1 cell).
* 0.64/0.96 are the template's wide columns (flow/magic/strip.tcl).
.subckt imsac__fa_mirror_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry stage, pull-down: A-B stack, and CIN over (A | B)
XNC1 cbar A nc1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNC2 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNC3 cbar CIN nc2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNC4 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNC5 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* carry stage, pull-up
XPC1 cbar A pc1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPC2 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPC3 cbar CIN pc2 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPC4 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPC5 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
* sum stage, pull-down: A-B-CIN stack, and cbar over (A | B | CIN)
XNS1 sbar A ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS2 ns1 B ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS3 ns2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS4 sbar cbar ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS5 ns3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS6 ns3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS7 ns3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum stage, pull-up
XPS1 sbar A ps1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS2 ps1 B ps2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS3 ps2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS4 sbar cbar ps3 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS5 ps3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS6 ps3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPS7 ps3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverters
XNO1 COUT cbar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPO1 COUT cbar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XNO2 SUM sbar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPO2 SUM sbar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
