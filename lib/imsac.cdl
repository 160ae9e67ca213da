* imsac: the hand-written schematic of every library cell, cells/<name>/imsac__<name>.cdl,
* one after another, written by flow/cdl/write.tcl; none is extracted from layout.
* *.PININFO gives each pin's direction: I input (supplies and wells too), O output.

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
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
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

* imsac__fa_tg_1: the 24-transistor transmission-gate full adder,
* schematic written for the library, not extracted from layout. Every
* variant's layout (cells/fa_tg_1_v*) is compared with this one netlist.
* Ports in the order of cells/fa_tg_1/cell.tcl, the kit's fa order.
*
* abar, bbar, cbar = !A, !B, !CIN        input inverters
* p    = B ? abar : A  = A^B             multiplexer of transmission gates
* pbar = !p                              inverter
* sumb = p ? CIN : cbar = !(A^B^CIN)     multiplexer of transmission gates
* coutb = p ? cbar : abar = !COUT        multiplexer of transmission gates
* SUM = !sumb, COUT = !coutb             output inverters
* Six transmission gates (TG1..TG6: an nfet and a pfet each) and six
* inverters. Every transmission gate passes both levels, so every node
* swings rail to rail. A and CIN reach transmission-gate diffusion as well
* as an inverter's gate: the cell's input pins A and CIN drive the
* multiplexers directly, as in the textbook form of this adder.
*
* Widths (L 0.15 um throughout), those of imsac__fa_mirror_1, since the cell
* is drawn in the same row of gate columns (flow/magic/strip.tcl): every
* nfet 0.42 um and every pfet 0.63 um, transmission gates and inner
* inverters alike; the SUM and COUT inverters take imsac__inv_1's widths
* (nfet 0.64, pfet 0.96 um), so that each output drives as inv_1 does (a
* _1 cell).
.subckt imsac__fa_tg_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* input inverters
XNIA abar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPIA abar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNIB bbar B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPIB bbar B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNIC cbar CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPIC cbar CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* p = B ? abar : A: TG1 passes A while B is low, TG2 abar while B is high
XNT1 A bbar p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 A B p VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNT2 abar B p VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 abar bbar p VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* pbar = !p
XNIP pbar p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPIP pbar p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* sumb = p ? CIN : cbar: TG3 passes CIN while p is high, TG4 cbar while low
XNT3 CIN p sumb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT3 CIN pbar sumb VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNT4 cbar pbar sumb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT4 cbar p sumb VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* coutb = p ? cbar : abar: TG5 passes cbar while p is high, TG6 abar while low
XNT5 cbar p coutb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT5 cbar pbar coutb VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNT6 abar pbar coutb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT6 abar p coutb VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverters
XNOC COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPOC COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XNOS SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPOS SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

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
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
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
