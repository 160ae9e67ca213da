# weights::screen on a list of {net S(n)}: its subset against the expected
# one, as sets.
# usage: tclsh screen.tcl COUNT EXPECTED NET S ?NET S ...?   (S in ps)
source [file join [file dirname [info script]] .. .. .. flow sensitivity weights.tcl]
lassign $argv count expected
set scores [lmap {net s} [lrange $argv 2 end] {list $net $s}]
set screened [weights::screen $scores $count]
if {[lsort $screened] ne [lsort $expected]} {
    puts "FAIL screen: {$screened} screened from {[lrange $argv 2 end]}, not {$expected}"
    exit 1
}
puts "PASS screen: {$screened}"
