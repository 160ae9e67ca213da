# The comparison's bench for one cell: its base's hand-written D_cell bench
# (cells/<base>/dcell.sp, instances written in the base's port order) with
# @CELL@ replaced by a wrapper subcircuit that takes the base's port order
# and connects each of them, by name, to the port of the same name in the
# cell's extracted subcircuit line (the kit's cells put their ports in
# other orders). The port names must be the same set, or it fails.
# char/resim_deck.tcl then prepends the corner's header.
#
# usage: tclsh flow/compare/deck.tcl CELL NETLIST OUT

set here [file dirname [info script]]
source [file join $here kit.tcl]
package require fileutil

namespace eval compare_deck {}
proc compare_deck::fail {message} {
    puts "FAIL compare deck $message"
    exit 1
}

proc compare_deck::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/compare/deck.tcl CELL NETLIST OUT"
        exit 2
    }
    lassign $argv cell netlist out
    if {[catch {compare_kit::base $cell} base]} { fail "$cell: $base" }
    set ports [dict get [cells::read $base] ports]
    set bench [compare_kit::bench $cell]
    foreach file [list $netlist $bench] {
        if {![file exists $file]} { fail "$cell: $file is missing" }
    }
    set text [fileutil::cat $netlist]
    if {![regexp -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $text -> held]} {
        fail "$cell: $netlist holds no subcircuit line of $cell"
    }
    set held [string toupper [string trim $held]]
    if {[lsort $held] ne [lsort $ports]} {
        fail "$cell: the extracted ports {$held} are not the ports {$ports} of $base"
    }
    set wrapper compare_$cell
    set f [open $out w]
    puts $f "* [file tail $bench] for $cell, written by flow/compare/deck.tcl"
    puts $f "* $wrapper: the ports of $base in their order, connected by name to"
    puts $f "* the subcircuit line of $netlist"
    puts $f ".subckt $wrapper $ports"
    puts $f "Xcell $held $cell"
    puts $f ".ends $wrapper"
    puts -nonewline $f [string map [list @CELL@ $wrapper] [fileutil::cat $bench]]
    close $f
    puts "compare deck $cell: $base's ports {$ports}, $cell's {$held}, bench [file tail $bench]"
}

compare_deck::main $argv
