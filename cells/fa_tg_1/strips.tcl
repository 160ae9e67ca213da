# imsac__fa_tg_1's row of strips, which its variants (cells/fa_tg_1_v1,
# cells/fa_tg_1_v2) share: they differ in the wiring of the selects only.
# Sourced by their layout.tcl; cells/fa_tg_1_v1/layout.tcl says why each
# strip stands where it does.

# The strips, pads, jogs, pins and joins that both variants share; lines
# and node_lines are the wiring of the selects, which differs.
proc fa_tg_1_strips {folder lines node_lines} {
    set strips {
        {SUM< sumb! VGND+0.065 p pbar>}
        {cbar< CIN VGND}
        {CIN< p/pbar sumb* pbar/p cbar* p/pbar coutb* pbar/p abar* B/bbar p*0.46 bbar/B A>}
        {VGND A abar>}
        {bbar< B VGND+0.065 coutb! COUT>}
    }
    set split {1.135 1.985}
    set pads [list 1.15 1.15 1.135 $split $split $split $split $split $split 1.135 1.5 1.15]
    set jogs {{CIN 1.135} {A 1.135}}
    set pins {CIN 3 A 10 B 11}
    set options [dict create \
        joins {cbar pfet abar pfet sumb nfet coutb nfet} \
        drops {sumb 1.055 coutb 1.055} \
        tabs {CIN {1.665 0.145} B {1.665 0.365}} \
        node_lines $node_lines]
    strip::cell $folder $strips 0.30 {0.60 0.52 0.52 0.60} $lines $pads $jogs $pins $options
}
