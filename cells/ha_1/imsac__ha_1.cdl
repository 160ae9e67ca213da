* imsac__ha_1: the 14-transistor static CMOS half adder (NAND2, OAI21 and
* two inverters), schematic written for the library, not extracted from
* layout. Every variant's layout (cells/ha_1_v*) is compared with this one
* netlist. Ports in the order of cells/ha_1/cell.tcl, the kit's ha order.
*
* nab  = !(A&B)          NAND2
* COUT = !nab = A&B      inverter
* xn   = !((A|B)&nab)    OAI21: low when A|B and not A&B, i.e. !(A^B)
* SUM  = !xn = A^B       inverter
* Each output is an inverter, so each drives a load through one pfet and
* one nfet. The gates are not self-dual: each pull-up is its pull-down's
* dual (series nfets under parallel pfets, and the reverse), so its inner
* nodes differ from the pull-down's (n1, n2 below, p1 above).
*
* Widths (L 0.15 um throughout), as reports/sizing.md picks them: the least
* D_cell x energy at tt_025C_1v80 and 17.1 fF over the NAND2 and the OAI21
* at 0.42, 0.52 and 0.64 um nfets (pfets 1.5 times), the cell's site count
* unchanged (a wider column takes row height, not width):
* - NAND2, nfets 0.64 um and pfets 0.96 um: it drives nab, the load of the
*   OAI21's and the COUT inverter's gates; D_cell x energy fell at each
*   step (10.566, 10.054, 9.726 ns fJ with the OAI21 at 0.64);
* - OAI21, nfets 0.64 um and pfets 0.96 um, its series pfets too: D_cell x
*   energy fell at each step (9.802, 9.759, 9.726 with the NAND2 at 0.64);
* - the COUT and SUM inverters take imsac__inv_1's widths (nfet 0.64, pfet
*   0.96 um), so that each output drives as inv_1 does (a _1 cell).
* Every device is thus at the template's wide column (flow/magic/strip.tcl).
* The sweep stopped at 0.64: both stages' picks lie at its widest point.
.subckt imsac__ha_1 A B VGND VNB VPB VPWR COUT SUM
* NAND2: nfets in series, pfets in parallel
XNA1 nab A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNA2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPA1 nab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPA2 nab B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
* inverter: COUT
XNC1 COUT nab VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPC1 COUT nab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
* OAI21: nab over (A | B) below, (A, B in series) beside nab above
XNX1 xn nab n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNX2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNX3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPX1 xn A p1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPX2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPX3 xn nab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
* inverter: SUM
XNS1 SUM xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPS1 SUM xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
