# Magic DRC, full style, on a flat copy of a loaded cell, so that every rule
# sees the whole context. Writes <top>.magic_drc.txt in the current folder,
# in the form flow/check/magic_drc.tcl reads:
#   style S         the style Magic holds after it was told drc(full), read
#                   back with `drc list style` (Magic keeps its old style,
#                   drc(fast) at start, when told one it does not know)
#   errors N        `drc list count total`: the error tiles of the flat cell,
#                   the flagged areas merged into Magic's tiles (the figure
#                   `drc count` prints); the count judged, as it counts areas
#                   and not rule checks
#   boxes N         the boxes `drc listall why` gives over the whole cell:
#                   the areas its checker flags, as found, some overlapping,
#                   not merged (a li1 spacing fault between taps: 2 tiles,
#                   8 boxes)
#   rule {WHY} N    the boxes of each rule
# Both counts are written as Magic gave them (an empty count stays empty);
# the gate fails unless both are 0.
proc drc_report {top} {
    flatten ${top}__flat
    load ${top}__flat
    select top cell
    drc style drc(full)
    set style [drc list style]
    drc on
    drc check
    drc catchup
    set tiles [drc list count total]
    set found [drc listall why]
    set boxes 0
    foreach {why rule_boxes} $found {
        incr boxes [llength $rule_boxes]
    }
    set report [open $top.magic_drc.txt w]
    puts $report "cell $top"
    puts $report "style $style"
    puts $report "errors $tiles"
    puts $report "boxes $boxes"
    foreach {why rule_boxes} $found {
        puts $report "rule [list $why] [llength $rule_boxes]"
    }
    puts $report "end"
    close $report
}
