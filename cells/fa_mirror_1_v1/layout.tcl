# imsac__fa_mirror_1_v1: the mirror adder with the carry stage on the left and
# the sum stage on the right, 17 sites.
#
# Gate columns, left to right (flow/magic/strip.tcl reads the strips):
# - carry strip: the Euler path nc2 -B- VGND -A- nc2 -CIN- cbar -A- nc1 -B-
#   VGND through all five carry nfets, then the COUT inverter; COUT's li1
#   line runs in the diffusion break;
# - sum strip: VGND -B- ns3 -CIN- VGND -CIN- ns2 -B- ns1 -A- sbar -cbar- ns3
#   -A- VGND through all seven sum nfets, then the SUM inverter.
# The two strips are the fewest a single row of gate columns allows (four
# nodes of odd degree: VGND, nc2, COUT, SUM). cbar and sbar sit inside their
# strips, in widened columns. The met1 lines across the gap: cbar 1.055,
# B 1.38, A 1.705, CIN 2.03; no gate next to cbar's contact has its line next
# to cbar's (their met1 would come closer than m1.2). sbar reaches the SUM
# inverter's gate by an li1 jog at the top of the gap.

proc layout_fa_mirror_1_v1 {folder} {
    set strips {
        {nc2 B VGND A nc2 CIN cbar* A nc1 B VGND+0.065 cbar! COUT>}
        {VGND B ns3 CIN VGND CIN ns2 B ns1 A sbar* cbar ns3 A VGND+0.065 sbar! SUM>}
    }
    set lines {cbar 1.055 B 1.38 A 1.705 CIN 2.03}
    # Pads alternate low and high along each strip, 0.85 apart; the two
    # gates under sbar's jog (cbar, A) and the SUM inverter keep theirs low
    # enough to stay clear of it.
    set pads {1.135 1.985 1.135 1.985 1.15 1.69  1.985 1.135 1.985 1.135 1.985 1.135 1.615 1.15}
    set jogs {{sbar 2.065}}
    set pins {B 10 A 11 CIN 3}
    # First contact at 0.55 and the break at its least (0.56: diff.3 between
    # the diffusion ends) put COUT's and SUM's li1 on the tracks x = 3.60
    # and 7.92.
    strip::cell $folder $strips 0.26 {0.56} $lines $pads $jogs $pins \
        {tabs {B {1.295 -0.095} CIN {1.295 -0.11}}}
}
