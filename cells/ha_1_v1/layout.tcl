# imsac__ha_1_v1: the half adder as three strips of gate columns, NAND2 and
# NOR2 of A and B on the left, the COUT inverter in the middle, the SUM NOR2
# on the right, 11 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips; the
# pfet side's nodes are given, since no stage is self-dual):
# - strip 1, gates A B A: nfets nab -A- n1 -B- VGND -A- nor (the NAND2's
#   series pair and one NOR2 nfet), pfets nab -A- VPWR -B- p1 -A- nor (one
#   NAND2 pfet and the NOR2's series pair);
# - strip 2, gates nab B: nfets COUT -nab- VGND -B- nor, pfets COUT -nab-
#   VPWR -B- nab;
# - strip 3, gates nor COUT: nfets SUM -nor- VGND -COUT- SUM, pfets VPWR
#   -nor- p2 -COUT- SUM.
# Three strips are the fewest: no two-strip order of these columns puts
# each of nab, nor, COUT and SUM on one column on both sides, with COUT and
# SUM at strip ends. nab's and nor's contacts on the other strip are joined
# over the strips in met1. The met1 lines across the gap: B 1.055, nab
# 1.38, nor 1.705. A's two gates and COUT's end contact and gate are joined
# by li1 jogs at the top of the gap, each over gates whose stubs stay low.
# A's and B's pads sit where their stubs keep bare li1 (neither contact nor
# mcon) on an li1 track crossing, which the pin needs.

proc layout_ha_1_v1 {folder} {
    set strips {
        {{nab< A n1 B VGND A nor>} {nab VPWR p1 nor}}
        {{COUT< nab VGND B nor} {COUT VPWR nab}}
        {{SUM nor VGND COUT SUM>} {VPWR p2 SUM}}
    }
    set lines {B 1.055 nab 1.38 nor 1.705}
    set pads {1.135 1.59 1.135 1.135 1.59 1.135 1.985}
    set jogs {{A 2.065} {COUT 2.065}}
    set pins {A 1 B 2}
    # First contact at 0.46, the first break at its least (0.58: li.3
    # between nor's and COUT's end lines) and the second 0.16 over its least
    # (0.56) put the pins on li1 tracks: A's and B's stubs on x = 0.72 and
    # 1.20, COUT's line on 2.16 and SUM's on 5.04.
    strip::cell $folder $strips 0.46 {0.58 0.72} $lines $pads $jogs $pins
}
