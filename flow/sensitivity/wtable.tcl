# One session's W table (weights::wtable), for a cell outside the rank
# study (the acceptance cases of tests/cases/sensitivity/).
# usage: tclsh flow/sensitivity/wtable.tcl SCORES OUT
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow sensitivity weights.tcl]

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
set f [open $out w]
puts -nonewline $f [weights::wtable $scores $table]
close $f
puts -nonewline [weights::wtable $scores $table]
