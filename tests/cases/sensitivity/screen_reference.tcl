# A session's scores against a reference (screen_order_reference.txt):
# D_base within study_check_abs_time, each net's S(n) within
# sensitivity_check_abs_ps, the same nets, and the same screened subset.
# usage: tclsh screen_reference.tcl SCORES REFERENCE
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow sensitivity weights.tcl]
lassign $argv path reference
set scores [weights::read_scores $path]
set expected [dict create]
set f [open $reference]
foreach line [split [read $f] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set expected [lindex $line 0] [lrange $line 1 end]
}
close $f
set failed 0
proc miss {message} {
    puts "FAIL screen-reference: $message"
    set ::failed 1
}
set d [expr {[dict get $scores base] * 1e3}]
if {abs($d - [dict get $expected D_base]) > [template::get study_check_abs_time] * 1e3} {
    miss [format "D_base %.4f ps, reference %s ps" $d [dict get $expected D_base]]
}
set nets [dict get $scores nets]
foreach n [lsort -unique [concat [dict keys $nets] [dict keys [dict remove $expected D_base screened]]]] {
    if {![dict exists $nets $n] || ![dict exists $expected $n]} {
        miss "net $n is in [expr {[dict exists $nets $n] ? "the session" : "the reference"}] only"
    } elseif {abs([dict get $nets $n] - [dict get $expected $n]) > [template::get sensitivity_check_abs_ps]} {
        miss [format "S(%s) %.4f ps, reference %s ps" $n [dict get $nets $n] [dict get $expected $n]]
    }
}
if {[lsort [dict get $scores screened]] ne [lsort [dict get $expected screened]]} {
    miss "screened {[dict get $scores screened]}, reference {[dict get $expected screened]}"
}
if {$failed} { exit 1 }
puts "PASS screen-reference: D_base, [dict size $nets] nets' S(n) and the screened subset as the reference"
