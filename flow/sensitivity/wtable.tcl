# One session's W table (weights::wtable), for a cell outside the rank
# study (the acceptance cases of tests/cases/sensitivity/).
# usage: tclsh flow/sensitivity/wtable.tcl SCORES OUT
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow sensitivity weights.tcl]
package require fileutil

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh flow/sensitivity/wtable.tcl SCORES OUT"
    exit 2
}
lassign $argv path out
if {[catch {weights::read_scores $path} scores]} {
    puts "FAIL sensitivity wtable: $scores"
    exit 1
}
if {[catch {weights::table $scores} table]} {
    puts "FAIL sensitivity wtable: $path: $table"
    exit 1
}
set text [weights::wtable $scores $table]
fileutil::writeFile $out $text
puts -nonewline $text
