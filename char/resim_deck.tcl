# Re-simulation deck: the corner's header followed by a cell's hand-written
# bench. The header takes the kit's model section, the temperature and the
# supply from the corner's name (char/corner_name.tcl), not from the
# template, and includes the re-simulation's own extracted netlist
# (char/resim_extract.tcl). Two measurements read back from ngspice the
# temperature and supply it ran at, after the whole deck was read:
# deck_temperature and deck_supply (char/resim.tcl checks them).
# usage: tclsh char/resim_deck.tcl CORNER NETLIST BENCH OUT

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char corner_name.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh char/resim_deck.tcl CORNER NETLIST BENCH OUT"
    exit 2
}
lassign $argv corner netlist bench out
if {[catch {corner_name::parse $corner} conditions]} {
    puts "FAIL resim $corner: $conditions"
    exit 1
}
foreach file [list $netlist $bench] {
    if {![file exists $file]} {
        puts "FAIL resim $corner: $file is missing"
        exit 1
    }
}
set f [open $bench]
set body [read $f]
close $f
set f [open $out w]
puts $f "* [file tail $bench] at $corner (header written by char/resim_deck.tcl from the corner's name)"
puts $f ".lib [corner_name::models] [dict get $conditions process]"
puts $f ".temp [dict get $conditions temperature]"
puts $f ".param supply=[dict get $conditions supply]"
puts $f ".include [file normalize $netlist]"
puts $f ".option num_threads=1"
puts $f "Bdeck_temperature deck_temperature 0 V=temper"
puts $f "Vdeck_supply deck_supply 0 {supply}"
puts $f ".meas tran deck_temperature max v(deck_temperature)"
puts $f ".meas tran deck_supply max v(deck_supply)"
puts -nonewline $f $body
close $f
