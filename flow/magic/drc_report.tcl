# Magic DRC, full style, on a flat copy of a loaded cell, so that every rule
# sees the whole context. Writes <top>.magic_drc.txt in the current folder,
# in the form flow/check/magic_drc.tcl reads.
proc drc_report {top} {
    flatten ${top}__flat
    load ${top}__flat
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    set report [open $top.magic_drc.txt w]
    puts $report "cell $top"
    puts $report "style drc(full)"
    puts $report "errors [expr {$count eq {} ? 0 : $count}]"
    foreach {why boxes} [drc listall why] {
        puts $report "rule [list $why] [llength $boxes]"
    }
    puts $report "end"
    close $report
}
