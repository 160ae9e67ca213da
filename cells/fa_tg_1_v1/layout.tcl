# imsac__fa_tg_1_v1: the transmission-gate adder with its six transmission
# gates in one strip of split columns between the inverters, 20 sites.
#
# Strips, left to right (flow/magic/strip.tcl reads them):
# - the SUM and pbar inverters: SUM -sumb- VGND -p- pbar, the SUM inverter
#   at inv_1's widths (marked !), its VGND column widened by 0.065 so that
#   its taller diffusion keeps poly.4 from the pbar inverter's gate;
# - the cbar inverter, cbar -CIN- VGND, its VGND column next to the
#   transmission gates so that CIN's li1 jog crosses it to CIN's node;
# - the transmission gates, each a split column with its nfet's and its
#   pfet's gate on separate poly: CIN -TG3- sumb -TG4- cbar -TG5- coutb
#   -TG6- abar -TG2- p -TG1- A, the one path through all six, so that
#   every node stands on one column on both sides and rises in li1 from
#   its nfet to its pfet contact;
# - the abar inverter, VGND -A- abar, its VGND column next to A's node for
#   A's li1 jog;
# - the bbar and COUT inverters: bbar -B- VGND -coutb- COUT, the COUT
#   inverter as the SUM inverter.
# The met1 lines across the gap: p 1.055 and 2.03, pbar 1.56 (TG3..TG6), B
# 1.055 and 2.03, bbar 1.56 (TG2, TG1). A split column's nfet stub reaches
# the lower line and its pfet stub the higher, so the select p runs on two
# lines, joined by the pbar inverter's gate stub; p's node meets the 2.03
# line, B's two lines are joined by the bbar inverter's gate stub. p's
# column is widened to 0.46 (the two gates beside it 0.88 apart) so that
# its mcon stands m1.2 from TG1's B mcon on the 2.03 line. cbar and abar reach their inverters over the pfet
# strip, sumb and coutb reach their output inverters' gates over the nfet
# strip, in met1. The start at 0.30 and every break at its least (0.52,
# or 0.60 where two end nodes' li1 lines face each other) put SUM's, A's
# and COUT's pins on li1 tracks; CIN's and B's columns stand between two,
# so their pins are li1 tabs from their stubs to the tracks at x = 2.16
# and 8.88, at y = 1.665, above the next columns' low stubs.

source [file join [file dirname [info script]] .. fa_tg_1 strips.tcl]

proc layout_fa_tg_1_v1 {folder} {
    fa_tg_1_strips $folder {p {1.055 2.03} pbar 1.56 B {1.055 2.03} bbar 1.56} {p 2.03}
}
