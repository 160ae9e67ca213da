# Gate block-drt: OpenROAD's detailed router ends with 0 violations.
# The count is the last "Number of violations = N." of the router's log
# (one a search-and-repair iteration), read after the router says it has
# completed; the violation report it wrote (-output_drc) must list as many.
# usage: tclsh drt_check.tcl LOG REPORT
source [file join [file dirname [info script]] .. check verdict.tcl]

lassign $argv log report
verdict::start "block-drt"
if {![file exists $log]} {
    verdict::miss $log "router log missing"
    verdict::finish
}
set text [verdict::slurp $log]
set counts {}
foreach {line count} [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text] {
    lappend counts $count
}
set complete [string first {[INFO DRT-0198] Complete detail routing.} $text]
if {$complete < 0} {
    verdict::miss $log "the log has no 'Complete detail routing': the router did not finish"
} elseif {[llength $counts] == 0} {
    verdict::miss $log "the log has no 'Number of violations' line"
} elseif {![file exists $report]} {
    verdict::miss $report "violation report missing"
} else {
    set final [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} [verdict::slurp $report]]
    if {$listed != $final} {
        verdict::miss $report "the report lists $listed violations, the log counts $final"
    } elseif {$final > 0} {
        verdict::miss imsac_block "$final detailed-routing violations (limit 0)"
    } else {
        verdict::hold imsac_block "0 detailed-routing violations (last of\
            [llength $counts] counts in the log)"
    }
}
verdict::finish
