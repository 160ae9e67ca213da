# imsac__fa_tg_1_v2: the strips and device order of imsac__fa_tg_1_v1, other
# wiring of the selects in the gap, 20 sites.
#
# v1's strips (cells/fa_tg_1_v1/layout.tcl): the SUM and pbar inverters,
# the cbar inverter, the six transmission gates in split columns, the abar
# inverter, the bbar and COUT inverters.
# Other wiring than v1's: B runs on one line, 1.56, and bbar on two, 1.055
# (TG1's nfet) and 2.03 (TG2's pfet), joined by bbar's li1 line at the bbar
# inverter; p's node meets p's 1.055 line, which now runs from the pbar
# inverter through every transmission gate to p (in v1 p's node meets the
# 2.03 line). The lines next to p's node are bbar's and B's, not B's twice.

proc layout_fa_tg_1_v2 {folder} {
    set strips {
        {SUM< sumb VGND p pbar>}
        {cbar< CIN VGND}
        {CIN< p/pbar sumb* pbar/p cbar* p/pbar coutb* pbar/p abar* B/bbar p*0.44 bbar/B A>}
        {VGND A abar>}
        {bbar< B VGND coutb COUT>}
    }
    set lines {p {1.055 2.03} pbar 1.56 B 1.56 bbar {1.055 2.03}}
    set split {1.135 1.985}
    set pads [list 1.985 1.135 1.135 $split $split $split $split $split $split 1.135 1.985 1.135]
    set jogs {{CIN 1.135} {A 1.135}}
    set pins {CIN 3 A 10 B 11}
    set options {
        joins {cbar pfet abar pfet sumb nfet coutb nfet}
        drops {sumb 1.055 coutb 1.055}
        tabs {B {1.665 0.29}}
        node_lines {p 1.055}
    }
    strip::cell $folder $strips 0.29 {0.58 0.56 0.56 0.58} $lines $pads $jogs $pins $options
}
