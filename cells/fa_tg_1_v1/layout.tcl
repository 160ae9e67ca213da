# imsac__fa_tg_1_v1: the transmission-gate adder with its six transmission
# gates in one strip of split columns between the inverters, 20 sites.
#
# Strips, left to right (flow/magic/strip.tcl reads them):
# - the SUM and pbar inverters: SUM -sumb- VGND -p- pbar;
# - the cbar inverter, cbar -CIN- VGND, its VGND column next to the
#   transmission gates so that CIN's li1 jog crosses it to CIN's node;
# - the transmission gates, each a split column with its nfet's and its
#   pfet's gate on separate poly: CIN -TG3- sumb -TG4- cbar -TG5- coutb
#   -TG6- abar -TG2- p -TG1- A, the one path through all six, so that
#   every node stands on one column on both sides and rises in li1 from
#   its nfet to its pfet contact;
# - the abar inverter, VGND -A- abar, its VGND column next to A's node for
#   A's li1 jog;
# - the bbar and COUT inverters: bbar -B- VGND -coutb- COUT.
# The met1 lines across the gap: p 1.055 and 2.03, pbar 1.56 (TG3..TG6), B
# 1.055 and 2.03, bbar 1.56 (TG2, TG1). A split column's nfet stub reaches
# the lower line and its pfet stub the higher, so the select p runs on two
# lines, joined by the pbar inverter's gate stub; p's node meets the 2.03
# line, B's two lines are joined by the bbar inverter's gate stub. p's
# column is widened to 0.44 so that its mcon stands m1.2 from TG1's B mcon
# on the 2.03 line. cbar and abar reach their inverters over the pfet
# strip, sumb and coutb reach their output inverters' gates over the nfet
# strip, in met1. The start at 0.29 and every break at its least put
# SUM's, CIN's, A's and COUT's li1 on li1 tracks; B's column stands between
# two, so B's pin is an li1 tab from its stub to the track at x = 8.88,
# above the next column's low stub.

proc layout_fa_tg_1_v1 {folder} {
    set strips {
        {SUM< sumb VGND p pbar>}
        {cbar< CIN VGND}
        {CIN< p/pbar sumb* pbar/p cbar* p/pbar coutb* pbar/p abar* B/bbar p*0.44 bbar/B A>}
        {VGND A abar>}
        {bbar< B VGND coutb COUT>}
    }
    set lines {p {1.055 2.03} pbar 1.56 B {1.055 2.03} bbar 1.56}
    set split {1.135 1.985}
    set pads [list 1.985 1.135 1.135 $split $split $split $split $split $split 1.135 1.985 1.135]
    set jogs {{CIN 1.135} {A 1.135}}
    set pins {CIN 3 A 10 B 11}
    set options {
        joins {cbar pfet abar pfet sumb nfet coutb nfet}
        drops {sumb 1.055 coutb 1.055}
        tabs {B {1.665 0.29}}
        node_lines {p 2.03}
    }
    strip::cell $folder $strips 0.29 {0.58 0.56 0.56 0.58} $lines $pads $jogs $pins $options
}
