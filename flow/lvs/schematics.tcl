# Write the schematic-side netlists that LVS compares besides the cell itself:
#   <dir>/positional.layout.spice, <dir>/positional.schematic.spice
#       the cell instantiated by position in a wrapper, on each side, so that
#       ports swapped in a subcircuit line fail (netgen matches pins by name);
#   <dir>/between_taps.schematic.spice
#       tap | cell | tap, with the taps tying VNB to VGND and VPB to VPWR.
# usage: tclsh schematics.tcl CELL EXTRACTED_NETLIST DIR
source [file join [file dirname [info script]] .. cells.tcl]

lassign $argv folder extracted dir
set cell [cells::read $folder]
set name [dict get $cell name]
set ports [dict get $cell ports]
set tap [cells::read tap]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
proc write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
proc cdl {folder} {
    return [slurp [file join $cells::root cells $folder imsac__$folder.cdl]]
}

set wrapper "\n.subckt ${name}__positional $ports\nX0 $ports $name\n.ends\n"
write [file join $dir positional.layout.spice] "[slurp $extracted]$wrapper"
write [file join $dir positional.schematic.spice] "[cdl $folder]$wrapper"

# In the row the wells are tied by the taps: VNB is VGND and VPB is VPWR.
set tie {VNB VGND VPB VPWR}
set row_ports {}
foreach port $ports {
    lappend row_ports [string map $tie $port]
}
set tap_ports {}
foreach port [dict get $tap ports] {
    lappend tap_ports [string map $tie $port]
}
set row "\n.subckt ${name}__between_taps\n"
append row "XT0 $tap_ports [dict get $tap name]\n"
append row "X1 $row_ports $name\n"
append row "XT2 $tap_ports [dict get $tap name]\n"
append row ".ends\n"
write [file join $dir between_taps.schematic.spice] "[cdl tap][cdl $folder]$row"
