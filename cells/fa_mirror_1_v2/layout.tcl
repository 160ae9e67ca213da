# imsac__fa_mirror_1_v2: the mirror adder with the sum stage on the left,
# drawn mirrored, and the carry stage on the right, 16 sites.
#
# Same gate columns as imsac__fa_mirror_1_v1 in another order: the sum strip
# is v1's read from right to left (SUM inverter first, SUM's li1 line at the
# left edge) and the carry strip follows the diffusion break, ending with the
# COUT inverter at the right edge. cbar's met1 line now runs from the sum
# strip's cbar gate, left, across both stages to the carry node and the COUT
# inverter, and the break lies between two VGND contacts rather than next to
# an output. Lines, pads and jogs follow v1's rules (see its layout.tcl).

proc layout_fa_mirror_1_v2 {folder} {
    set strips {
        {SUM< sbar! VGND+0.065 A ns3 cbar sbar* A ns1 B ns2 CIN VGND CIN ns3 B VGND}
        {nc2 B! VGND A! nc2 CIN! cbar* A! nc1 B! VGND cbar! COUT>}
    }
    set lines {cbar 1.055 B 1.38 A 1.705 CIN 2.03}
    set pads {1.15 1.615 1.135 1.985 1.135 1.985 1.135 1.985  1.15 1.72 1.15 1.72 1.15 1.72}
    set jogs {{sbar 2.065}}
    set pins {A 4 B 5 CIN 11}
    # First contact at 0.30 and the break at its least (0.52: diff.3
    # between the diffusion ends) put SUM's and COUT's pins on the tracks
    # x = 0.24 and 7.44, A's and CIN's stubs on 2.16 and 5.52; B's pin is
    # an li1 tab from its stub to 2.64 at y = 1.295, where the next gate's
    # stub is not.
    strip::cell $folder $strips 0.30 {0.52} $lines $pads $jogs $pins {tabs {B {1.295 0.125}}}
}
