# Write what LVS compares besides the cell itself, and the netgen set-up:
#   <dir>/positional.layout.spice, <dir>/positional.schematic.spice
#       the cell instantiated by position in a wrapper, on each side, so that
#       ports swapped in a subcircuit line fail (netgen matches pins by name);
#   <dir>/between_taps.schematic.spice
#       tap | cell | tap, with the taps tying VNB to VGND and VPB to VPWR;
#   <dir>/setup.tcl
#       the kit's netgen set-up, then `equate classes` of the layout cell and
#       its schematic's subcircuit.
# The schematic side is the CDL of the cell's schematic folder: a variant
# (imsac__<base>_v<n>) is compared with its base's subcircuit imsac__<base>.
# Each wrapper has the layout cell's name on both sides; inside it, netgen
# pairs circuits by name, and would flatten a variant and its base as two
# unmatched cells. The equate keeps them one pair, compared as a circuit of
# its own as every other cell is (flow/check/lvs.tcl requires that pair).
# usage: tclsh schematics.tcl CELL EXTRACTED_NETLIST DIR KIT_SETUP
package require fileutil
source [file join [file dirname [info script]] .. cells.tcl]

lassign $argv folder extracted dir kit_setup
set cell [cells::read $folder]
set name [dict get $cell name]
set schematic [dict get $cell schematic]
set schematic_name [dict get [cells::read $schematic] name]
set ports [dict get $cell ports]
set tap [cells::read tap]

proc cdl {folder} {
    return [fileutil::cat [file join $cells::root cells $folder imsac__$folder.cdl]]
}
proc write {name text} {
    fileutil::writeFile -translation lf [file join $::dir $name] $text
}

proc wrapper {name inner} {
    return "\n.subckt ${name}__positional $::ports\nX0 $::ports $inner\n.ends\n"
}
write positional.layout.spice "[fileutil::cat $extracted][wrapper $name $name]"
write positional.schematic.spice "[cdl $schematic][wrapper $name $schematic_name]"

# In the row the wells are tied by the taps: VNB is VGND and VPB is VPWR.
set tie {VNB VGND VPB VPWR}
set row_ports [lmap port $ports {string map $tie $port}]
set tap_ports [lmap port [dict get $tap ports] {string map $tie $port}]
set row "\n.subckt ${name}__between_taps\n"
append row "XT0 $tap_ports [dict get $tap name]\n"
append row "X1 $row_ports $schematic_name\n"
append row "XT2 $tap_ports [dict get $tap name]\n"
append row ".ends\n"
write between_taps.schematic.spice "[cdl tap][cdl $schematic]$row"

if {![file exists $kit_setup]} {
    error "schematics.tcl: netgen set-up $kit_setup missing"
}
write setup.tcl "[fileutil::cat $kit_setup]\n# imsac: the layout cell and its schematic's subcircuit are one pair.\nequate classes \"-circuit1 $name\" \"-circuit2 $schematic_name\"\n"
