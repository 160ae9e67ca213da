# Drive check (issue 14, item 3): the drive resistance of every timing arc
# of every output of every cell in each Liberty file, against the reference
# cell's (the template's drive_reference_cell, inv_1) of the same edge at the
# same corner.
#
# R of a cell_rise or cell_fall table is its slope over the two largest
# loads of the characterization index (char_output_loads) at its middle
# input transition (char_input_transitions): (d(c2) - d(c1)) / (c2 - c1),
# ns/pF = kOhm. A cell named with drive suffix _N is to have
# R / R_ref = N ^ drive_ratio_exponent (_1: 1, _2: 0.5 with exponent -1),
# within drive_rel_tolerance of that on either side. Every arc, both
# edges, every corner is judged.
#
# Prints a table (cell, output, related pin and sense, edge, corner, R,
# R/R_ref), per output the largest and the least R/R_ref with where each
# lies, one "FAIL drive CELL OUTPUT: ..." line per output that misses
# (naming each edge, corner and arc that misses), and a last line
#   PASS drive: N outputs within ...   or   FAIL drive: K of N outputs miss (...)
# A file that cannot be read, a missing reference cell, a listed cell
# missing from a file, an output without a timing arc, a table without
# the index points or with a value that is not a number each print their
# own "FAIL drive CORNER ..." line and fail the check; nothing is skipped.
#
# usage: tclsh flow/check/drive.tcl ?-cells "CELL ..."? CORNER LIBERTY ?CORNER LIBERTY ...?
#   -cells  names (without the imsac__ prefix) that must be in every file

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow liberty.tcl]

namespace eval drive {
    variable failures 0
}

proc drive::fail {message} {
    variable failures
    incr failures
    puts "FAIL drive $message"
}

# The index points: the middle input transition, the two largest loads.
proc drive::points {} {
    set transitions [template::get char_input_transitions]
    set loads [lsort -real [template::get char_output_loads]]
    if {[llength $transitions] % 2 != 1 || [llength $loads] < 2} {
        error "the template's index has no middle transition or fewer than two loads"
    }
    return [list [lindex [lsort -real $transitions] [expr {[llength $transitions] / 2}]] \
        [lindex $loads end-1] [lindex $loads end]]
}

# The expected R / R_ref of a cell from its drive suffix.
proc drive::expected {cell} {
    if {![regexp {_([0-9]+)$} $cell -> n] || [scan $n %d] < 1} {
        error "$cell has no drive suffix _N"
    }
    return [expr {pow([scan $n %d], [template::get drive_ratio_exponent])}]
}

# R of one table group (kOhm).
proc drive::resistance {library group} {
    lassign [points] transition c1 c2
    set d {}
    foreach load [list $c1 $c2] {
        set value [liberty::entry $library $group \
            [list input_net_transition $transition total_output_net_capacitance $load]]
        if {![string is double -strict $value]} {
            error "value '$value' at ($transition ns, $load pF) is not a number"
        }
        lappend d $value
    }
    return [expr {([lindex $d 1] - [lindex $d 0]) / ($c2 - $c1)}]
}

# Every arc of one file: list of dicts cell output arc edge R.
proc drive::arcs {corner path} {
    set library [liberty::read $path]
    set arcs {}
    foreach cell [liberty::groups $library cell] {
        set name [lindex [dict get $cell args] 0]
        set outputs {}
        foreach pin [liberty::groups $cell pin] {
            if {[liberty::attribute $pin direction ""] eq "output"} {
                lappend outputs [lindex [dict get $pin args] 0]
            }
        }
        set tables [liberty::delay_tables $cell]
        foreach output $outputs {
            set edges {}
            foreach table $tables {
                if {[dict get $table pin] ne $output} continue
                set edge [string range [dict get $table name] 5 end]
                set arc "[dict get $table related]->$output [dict get $table sense]"
                if {[catch {resistance $library [dict get $table group]} r]} {
                    fail "$corner $name $output $arc cell_$edge: $r"
                    continue
                }
                if {!($r > 0)} {
                    fail "$corner $name $output $arc cell_$edge: R $r kOhm is not positive"
                    continue
                }
                dict set edges $edge 1
                lappend arcs [dict create cell $name output $output arc $arc edge $edge r $r]
            }
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} {
                    fail "$corner $name $output: no cell_$edge table read"
                }
            }
        }
    }
    return $arcs
}

proc drive::main {argv} {
    variable failures
    set required {}
    if {[lindex $argv 0] eq "-cells"} {
        set required [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        puts stderr "usage: tclsh flow/check/drive.tcl ?-cells \"CELL ...\"? CORNER LIBERTY ?CORNER LIBERTY ...?"
        exit 2
    }
    set reference imsac__[template::get drive_reference_cell]
    set tolerance [template::get drive_rel_tolerance]
    lassign [points] transition c1 c2
    puts "drive: R = slope of cell_rise / cell_fall over loads $c1 and $c2 pF at input transition $transition ns (kOhm);\
          ratio to $reference of the same edge and corner, within $tolerance of N^[template::get drive_ratio_exponent] for drive suffix _N"
    # rows: cell output arc edge corner r ratio expected
    set rows {}
    foreach {corner path} $argv {
        if {[catch {arcs $corner $path} arcs]} {
            fail "$corner: cannot read $path: $arcs"
            continue
        }
        set cells [lsort -unique [lmap a $arcs {dict get $a cell}]]
        foreach name $required {
            if {"imsac__$name" ni $cells} {
                fail "$corner: no timing arc of cell imsac__$name in $path"
            }
        }
        set ref [dict create]
        foreach a $arcs {
            if {[dict get $a cell] eq $reference} {
                dict lappend ref [dict get $a edge] [dict get $a r]
            }
        }
        foreach edge {rise fall} {
            if {![dict exists $ref $edge] || [llength [dict get $ref $edge]] != 1} {
                fail "$corner: $path has no single cell_$edge arc of $reference, the reference of every ratio"
                dict unset ref $edge
            }
        }
        foreach a $arcs {
            set edge [dict get $a edge]
            if {![dict exists $ref $edge]} continue
            dict with a {
                if {[catch {expected $cell} expect]} {
                    fail "$corner $cell: $expect"
                    continue
                }
                lappend rows [list $cell $output $arc $edge $corner $r \
                    [expr {$r / [lindex [dict get $ref $edge] 0]}] $expect]
            }
        }
    }

    puts [format "%-22s %-6s %-28s %-4s %-14s %9s %8s" cell output arc edge corner "R kOhm" R/R_ref]
    foreach row $rows {
        lassign $row cell output arc edge corner r ratio
        puts [format "%-22s %-6s %-28s %-4s %-14s %9.4f %8.4f" $cell $output $arc $edge $corner $r $ratio]
    }

    # Per output: the largest and the least ratio, and the misses.
    set outputs [lsort -unique [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]]
    set missed {}
    foreach key $outputs {
        lassign $key cell output
        set largest {}
        set least {}
        set misses {}
        foreach row $rows {
            if {[lindex $row 0] ne $cell || [lindex $row 1] ne $output} continue
            lassign $row -> -> arc edge corner r ratio expect
            set where "$edge $corner $arc"
            if {$largest eq "" || $ratio > [lindex $largest 0]} { set largest [list $ratio $where] }
            if {$least eq "" || $ratio < [lindex $least 0]} { set least [list $ratio $where] }
            if {abs($ratio / $expect - 1.0) > $tolerance} {
                lappend misses [format "%s %s %s R/R_ref %.4f" $edge $corner $arc $ratio]
            }
        }
        puts [format "worst %s %s: largest R/R_ref %.4f (%s), least %.4f (%s)" $cell $output \
            [lindex $largest 0] [lindex $largest 1] [lindex $least 0] [lindex $least 1]]
        if {[llength $misses]} {
            fail "$cell $output: R/R_ref outside [format %.4g $expect] +- $tolerance at [join $misses {; }]"
            lappend missed "$cell $output"
        }
    }
    if {[llength $missed]} {
        puts "FAIL drive: [llength $missed] of [llength $outputs] outputs miss ([join $missed {, }])"
    } elseif {$failures} {
        puts "FAIL drive: problems above: $failures; no verdict on the outputs they reach"
    } elseif {[llength $outputs] == 0} {
        puts "FAIL drive: no output read"
        incr failures
    } else {
        puts "PASS drive: [llength $outputs] outputs within $tolerance of the ratio of their drive suffix at every arc, edge and corner"
    }
    exit [expr {$failures > 0}]
}

# Run as a script; sourced (flow/check/drive_sim.tcl, flow/drive/bench.tcl)
# it gives its points and resistance only.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::main $argv
}
