# imsac__ha_1_v1: the half adder as three strips of gate columns, the NAND2
# on the left, the OAI21 in the middle, the two output inverters on the
# right, 10 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips; the
# pfet side's nodes are given, since no stage is self-dual):
# - strip 1, gates A B: nfets nab -A- n1 -B- VGND, pfets nab -A- VPWR -B-
#   nab (the NAND2);
# - strip 2, gates nab B A: nfets xn -nab- n2 -B- VGND -A- n2, pfets xn
#   -nab- VPWR -B- p1 -A- xn (the OAI21);
# - strip 3, gates nab xn: nfets COUT -nab- VGND -xn- SUM, pfets COUT -nab-
#   VPWR -xn- SUM (the COUT and SUM inverters, inv_1's widths, marked !).
# Three strips are the fewest: no two-strip order of these columns puts
# each of nab, xn, COUT and SUM on one column on both sides, with COUT and
# SUM at strip ends. nab's and xn's pfet contacts at their strips' other
# ends, and n2's two nfet contacts, are joined over the strips in met1.
# The met1 lines across the gap: nab 1.055, B 1.38, A 1.705, xn 2.03
# (nab's and xn's end contacts stand 0.34 from an A gate and from a nab
# gate, so those lines are not next to each other). The inverters' pads
# stand licon.14 above the taller nfets and licon.9 below the taller
# pfets.

proc layout_ha_1_v1 {folder} {
    set strips {
        {{nab< A! n1 B! VGND} {nab VPWR nab}}
        {{xn< nab! n2 B! VGND A! n2} {xn VPWR p1 xn}}
        {{COUT< nab! VGND xn! SUM>} {COUT VPWR SUM}}
    }
    set lines {nab 1.055 B 1.38 A 1.705 xn 2.03}
    set pads {1.15 1.72 1.15 1.72 1.15 1.15 1.72}
    set jogs {}
    set pins {A 1 B 2}
    # First contact at 0.455 and both breaks at their least (0.52: diff.3
    # between the diffusion ends) put the pins on li1 tracks: A's stub on
    # x = 0.72, COUT's on 3.60 and SUM's on 4.56; B's pin is an li1 tab from
    # its stub to 1.20 at y = 1.665.
    strip::cell $folder $strips 0.455 {0.52 0.52} $lines $pads $jogs $pins {tabs {B {1.665 0.115}}}
}
