# A copy of a session's scores file whose screened line names the nets of
# least positive S(n) instead, as many as it named: what a screen that
# keeps the least would have written.
# usage: tclsh screen_least.tcl IN OUT
source [file join [file dirname [info script]] .. .. .. flow sensitivity weights.tcl]
lassign $argv in out
set scores [weights::read_scores $in]
set positive [dict filter [dict get $scores nets] script {n s} {expr {$s > 0}}]
set least [lrange [dict keys [lsort -stride 2 -index 1 -real $positive]] 0 [expr {[llength [dict get $scores screened]] - 1}]]
set f [open $in]
set text [read $f]
close $f
set f [open $out w]
puts -nonewline $f [regsub -line {^screened .*$} $text [list screened $least]]
close $f
