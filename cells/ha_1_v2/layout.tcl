# imsac__ha_1_v2: the half adder as three strips of gate columns, the two
# output inverters on the left, the OAI21 in the middle, the NAND2 on the
# right, 10 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips; the
# pfet side's nodes are given, since no stage is self-dual):
# - strip 1, gates xn nab: nfets SUM -xn- VGND -nab- COUT, pfets SUM -xn-
#   VPWR -nab- COUT (the output inverters, inv_1's widths, marked !);
#   COUT's line runs in the first diffusion break;
# - strip 2, gates A B nab: nfets n2 -A- VGND -B- n2 -nab- xn, pfets xn -A-
#   p1 -B- VPWR -nab- xn (the OAI21, v1's strip read from right to left);
# - strip 3, gates B A: nfets VGND -B- n1 -A- nab, pfets nab -B- VPWR -A-
#   nab (the NAND2, read from right to left), nab's line at the right edge.
# Other wiring than v1's: nab's met1 line runs from the cell's right edge
# back to the COUT inverter, xn's from the OAI21's right end to the SUM
# inverter at the left edge. The met1 lines across the gap: xn 1.055,
# A 1.38, B 1.705, nab 2.03 (xn's and nab's end contacts stand 0.34 from a
# nab gate and from an A gate, so those lines are not next to each other).
# The inverters' pads stand licon.14 above the taller nfets and licon.9
# below the taller pfets.

proc layout_ha_1_v2 {folder} {
    set strips {
        {{SUM< xn! VGND nab! COUT>} {SUM VPWR COUT}}
        {{n2 A! VGND B! n2 nab! xn>} {xn p1 VPWR xn}}
        {{VGND B! n1 A! nab>} {nab VPWR nab}}
    }
    set lines {xn 1.055 A 1.38 B 1.705 nab 2.03}
    set pads {1.15 1.72 1.15 1.72 1.15 1.15 1.72}
    set jogs {}
    set pins {B 6 A 7}
    # First contact at 0.30 and both breaks at their least (0.52: diff.3
    # between the diffusion ends) put the pins on li1 tracks: SUM's on
    # x = 0.24, COUT's on 1.20, B's and A's stubs on 3.60 and 4.08.
    strip::cell $folder $strips 0.30 {0.52 0.52} $lines $pads $jogs $pins
}
