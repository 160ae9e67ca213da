# imsac__fa_tg_1_v2: the strips and device order of imsac__fa_tg_1_v1, other
# wiring of the selects in the gap, 20 sites.
#
# v1's strips (cells/fa_tg_1/strips.tcl draws both): the SUM and pbar inverters, the cbar inverter, the six
# transmission gates in split columns, the abar inverter, the bbar and COUT
# inverters.
# Other wiring than v1's: B runs on one line, 1.56, and bbar on two, 1.055
# (TG1's nfet) and 2.03 (TG2's pfet), joined by bbar's li1 line at the bbar
# inverter; p's node meets p's 1.055 line, which now runs from the pbar
# inverter through every transmission gate to p (in v1 p's node meets the
# 2.03 line). The lines next to p's node are bbar's and B's, not B's twice.

source [file join [file dirname [info script]] .. fa_tg_1 strips.tcl]

proc layout_fa_tg_1_v2 {folder} {
    fa_tg_1_strips $folder {p {1.055 2.03} pbar 1.56 B 1.56 bbar {1.055 2.03}} {p 1.055}
}
