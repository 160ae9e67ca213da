# imsac__fa_mirror_1_v1: the mirror adder with the carry stage on the left and
# the sum stage on the right, 16 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips):
# - carry strip: the Euler path nc2 -B- VGND -A- nc2 -CIN- cbar -A- nc1 -B-
#   VGND through all five carry nfets, then the COUT inverter (inv_1's
#   widths, marked !); COUT's li1 line runs in the diffusion break;
# - sum strip: VGND -B- ns3 -CIN- VGND -CIN- ns2 -B- ns1 -A- sbar -cbar- ns3
#   -A- VGND through all seven sum nfets, then the SUM inverter (marked !).
# Each inverter's VGND column is widened by 0.065 so that the taller
# output devices' diffusion keeps poly.4 (0.075) from the next gate while
# reaching poly.7 (0.25) past its own.
# The two strips are the fewest a single row of gate columns allows (four
# nodes of odd degree: VGND, nc2, COUT, SUM). cbar and sbar sit inside their
# strips, in widened columns. The met1 lines across the gap: cbar 1.055,
# B 1.38, A 1.705, CIN 2.03; no gate next to cbar's contact has its line next
# to cbar's (their met1 would come closer than m1.2). sbar reaches the SUM
# inverter's gate by an li1 jog at the top of the gap.

proc layout_fa_mirror_1_v1 {folder} {
    set strips {
        {nc2 B! VGND A! nc2 CIN! cbar* A! nc1 B! VGND cbar! COUT>}
        {VGND B ns3 CIN VGND CIN ns2 B ns1 A sbar* cbar ns3 A VGND+0.065 sbar! SUM>}
    }
    set lines {cbar 1.055 B 1.38 A 1.705 CIN 2.03}
    # Pads alternate low and high along each strip; the two gates under
    # sbar's jog (cbar, A) keep theirs low enough to stay clear of it; the
    # inverters' pads and their neighbours' stand licon.14 (0.19) above the
    # taller nfet and licon.9 (0.235) below the taller pfet.
    set pads {1.15 1.72 1.15 1.72 1.15 1.72  1.985 1.135 1.985 1.135 1.985 1.135 1.615 1.15}
    set jogs {{sbar 2.065}}
    set pins {B 10 A 11 CIN 3}
    # First contact at 0.26 (diff.3's half from the edge) and the break
    # 0.105 over its least put COUT's and SUM's pins on the tracks x = 3.12
    # and 7.44, A's stub on 5.52; B's and CIN's pins are li1 tabs from
    # their stubs to 5.04 and 1.20, at y = 1.295, where the next gate's
    # stub is not.
    strip::cell $folder $strips 0.26 {0.625} $lines $pads $jogs $pins \
        {tabs {B {1.295 -0.095} CIN {1.295 -0.11}}}
}
