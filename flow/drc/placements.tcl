# The rows every cell is signed off in, as placement files that
# flow/drc/row_gds.py reads ("CELL ORIENTATION X Y", X in sites, Y in rows,
# orientations as in LEF/DEF).
#   between_taps  tap | cell | tap
#   array         every abutment a placer can make: a row of three pairs
#                 between taps, N FN | FN N | N N (the cell's right edge
#                 against its right edge, left against left, right against
#                 left), and a row flipped in Y above it sharing VPWR and
#                 one below sharing VGND, each S FS | FS S | FS FS (the same
#                 three abutments), so that a cell meets the one over it in
#                 the other mirror (N under S) and in the same (N under FS).
#                 A tap beside each cell keeps its diffusion within the
#                 latch-up distance of a tap, as a placed block does.
# usage: tclsh placements.tcl CELL KIND OUT
source [file join [file dirname [info script]] .. cells.tcl]

lassign $argv name kind out
set cell imsac__$name
set sites [dict get [cells::read $name] sites]
set tap imsac__tap
set tap_sites [dict get [cells::read tap] sites]

# Each row: its y (rows), the taps' orientation, and its cells' orientations
# in groups, a tap before each group and after the last.
switch -- $kind {
    between_taps { set rows {{0 N {{N}}}} }
    array {
        set rows {{0 N {{N FN} {FN N} {N N}}} {1 FS {{S FS} {FS S} {FS FS}}} {-1 FS {{S FS} {FS S} {FS FS}}}}
    }
    default { error "placements: no row kind '$kind' (between_taps, array)" }
}

set lines [list "# $kind rows of $cell (flow/drc/placements.tcl)"]
foreach row $rows {
    lassign $row y tap_orientation groups
    set x 0
    foreach group $groups {
        lappend lines "$tap $tap_orientation $x $y"
        incr x $tap_sites
        foreach orientation $group {
            lappend lines "$cell $orientation $x $y"
            incr x $sites
        }
    }
    lappend lines "$tap $tap_orientation $x $y"
}
set f [open $out w]
puts $f [join $lines \n]
close $f
