# Writes a session's scores file from the S(n) given on its command line,
# for the screen check (flow/sensitivity/check.tcl screen): the cell
# imsac__chk9, D_base 641.71 ps, one net line for each NET S given (S in ps), in the order given
# or reversed, and the screened line SCREENED.
# usage: tclsh screen_scores.tcl OUT forward|reverse SCREENED NET S ?NET S ...?
lassign $argv out order screened
set nets [lmap {net s} [lrange $argv 3 end] {list $net $s}]
if {$order eq "reverse"} {
    set nets [lreverse $nets]
}
set base 6.4171e-10
set lines [list "# imsac__chk9 at tt_025C_1v80, written by tests/cases/sensitivity/screen_scores.tcl" \
    [list every D $base arc {A fall->Y rise}] [list base D $base arc {A fall->Y rise}]]
foreach net $nets {
    lassign $net n s
    lappend lines [list net $n caps 1 C 1e-15 D [format %.10e [expr {$base - $s * 1e-12}]] \
        arc {A fall->Y rise} S [format %.10e [expr {$s * 1e-12}]]]
}
lappend lines [list screened $screened] [list runs [expr {[llength $nets] + 2}] seconds 1.0]
file mkdir [file dirname $out]
set f [open $out w]
puts $f [join $lines \n]
close $f
