# Re-simulation deck: the corner's header (the kit's models, temperature,
# supply, the extracted netlist) followed by a cell's hand-written bench.
# usage: tclsh char/resim_deck.tcl CORNER PEX_NETLIST BENCH OUT

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh char/resim_deck.tcl CORNER PEX_NETLIST BENCH OUT"
    exit 2
}
lassign $argv corner netlist bench out
foreach file [list $netlist $bench] {
    if {![file exists $file]} {
        puts stderr "FAIL resim $corner: $file is missing"
        exit 1
    }
}
set conditions [template::get corner_$corner]
set f [open $bench]
set body [read $f]
close $f
set f [open $out w]
puts $f "* [file tail $bench] at $corner (header written by char/resim_deck.tcl)"
puts $f ".lib [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice] [dict get $conditions section]"
puts $f ".temp [dict get $conditions temperature]"
puts $f ".param supply=[dict get $conditions supply]"
puts $f ".include [file normalize $netlist]"
puts $f ".option num_threads=1"
puts -nonewline $f $body
close $f
