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
