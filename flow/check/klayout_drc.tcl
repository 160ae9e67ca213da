# Gate: the kit's KLayout deck reports zero items.
# usage: tclsh klayout_drc.tcl TOP LYRDB LOG ...   (triples)
# The deck checks nothing unless its front-end, back-end and off-grid groups
# are switched on, so the log must show each section ran; the report must be
# whole and name the expected top cell.
source [file join [file dirname [info script]] verdict.tcl]

verdict::start "drc-klayout"
foreach {top report log} $argv {
    if {![file exists $report] || ![file exists $log]} {
        verdict::miss $top "report or log missing"
        continue
    }
    set logtext [verdict::slurp $log]
    set ran 1
    foreach section {"FEOL section" "BEOL section" "OFFGRID-ANGLES section"} {
        if {[string first $section $logtext] < 0} {
            verdict::miss $top "the deck's log has no '$section': rules did not run"
            set ran 0
        }
    }
    if {!$ran} continue
    set text [string trim [verdict::slurp $report]]
    if {![string match "*</report-database>" $text]} {
        verdict::miss $top "report cut short"
        continue
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> reported] || $reported ne $top} {
        verdict::miss $top "report is not for top cell $top"
        continue
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        verdict::miss $top "report has no items section"
        continue
    }
    set count [regexp -all {<item>} $items]
    if {$count > 0} {
        set rules {}
        foreach {-> rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] {
            lappend rules $rule
        }
        set rules [lsort -unique $rules]
        verdict::miss $top "$count KLayout DRC items ([join $rules { }])"
    } else {
        verdict::hold $top "0 KLayout DRC items"
    }
}
verdict::finish
