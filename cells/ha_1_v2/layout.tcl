# imsac__ha_1_v2: the half adder as three strips of gate columns, the COUT
# inverter on the left, NAND2 and NOR2 of A and B in the middle, the SUM
# NOR2 on the right, 11 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips; the
# pfet side's nodes are given, since no stage is self-dual):
# - strip 1, gates B nab: nfets nor -B- VGND -nab- COUT, pfets nab -B- VPWR
#   -nab- COUT, COUT's li1 line in the first diffusion break;
# - strip 2, gates A B A: nfets nab -A- n1 -B- VGND -A- nor, pfets nab -A-
#   VPWR -B- p1 -A- nor, as in imsac__ha_1_v1;
# - strip 3, gates nor COUT: as in imsac__ha_1_v1.
# Other wiring than v1's: COUT runs on a met1 line from the left edge to its
# gate at the right, A's two gates are joined by an li1 jog at the top of
# the gap over the B gate between them, and nor reaches its gate on a met1
# line. The met1 lines across the gap: nab 1.055, B 1.38, nor 1.705,
# COUT 2.03 (nab's and COUT's end contacts stand 0.34 from each other's
# gates, so their lines are not next to each other).

proc layout_ha_1_v2 {folder} {
    set strips {
        {{nor B VGND nab COUT>} {nab VPWR COUT}}
        {{nab< A n1 B VGND A nor>} {nab VPWR p1 nor}}
        {{SUM nor VGND COUT SUM>} {VPWR p2 SUM}}
    }
    set lines {nab 1.055 B 1.38 nor 1.705 COUT 2.03}
    set pads {1.135 1.985 1.985 1.135 1.985 1.135 1.985}
    set jogs {{A 2.065}}
    set pins {A 3 B 4}
    # First contact at 0.28 (its diffusion 0.135 from the edge) and the
    # breaks 0.205 and 0.135 over their least (0.58 and 0.56) put the pins
    # on li1 tracks: COUT's line on x = 1.20, A's and B's stubs on 2.16 and
    # 2.64, SUM's line on 5.04.
    strip::cell $folder $strips 0.28 {0.785 0.695} $lines $pads $jogs $pins
}
