# Gate: netgen LVS. netgen's exit code is always 0 and it says "Circuits
# match uniquely" even when W or L differ beyond its tolerance, so a report
# holds only when its last "Final result" line says the circuits match
# uniquely, and it has no "Property errors were found." and no "Mismatch".
# usage: tclsh lvs.tcl ITEM REPORT ...   (pairs)
source [file join [file dirname [info script]] verdict.tcl]

verdict::start "lvs"
foreach {item report} $argv {
    if {![file exists $report]} {
        verdict::miss $item "report missing"
        continue
    }
    set text [verdict::slurp $report]
    set finals [regexp -all -inline -line {^Final result:.*$} $text]
    if {[llength $finals] == 0} {
        verdict::miss $item "report has no Final result line"
        continue
    }
    set final [lindex $finals end]
    set reasons {}
    if {![string match "*Circuits match uniquely.*" $final]} {
        lappend reasons "final result: [string range $final 14 end]"
    }
    if {[string first "Property errors were found." $text] >= 0} {
        lappend reasons "Property errors were found."
    }
    if {[string first "Mismatch" $text] >= 0} {
        lappend reasons "Mismatch"
    }
    if {[llength $reasons] > 0} {
        verdict::miss $item [join $reasons "; "]
    } else {
        verdict::hold $item "circuits match uniquely, no property errors, no mismatch"
    }
}
verdict::finish
