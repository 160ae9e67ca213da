# Extract a netlist from GDS.
# env: GDS (files, space-separated), TOP (cell), OUT (folder), MODE:
#   lvs - devices only, hierarchical, for netgen;
#   pex - flat, with parasitic capacitance to substrate and coupling kept.
# Optional env CELL_PORTS (cell folders): the ports of each of these cells
# are set from its definition, in the order of its subcircuit line, and its
# other labels are made plain labels again. From the GDS Magic wrote (each
# text followed by its label's shape, 67/5 for a label, 67/16 for a port),
# Magic reads only the ports as ports; from KLayout's rewrite of it, as in
# the block's merged GDS (all texts of a layer written apart from its
# shapes), it read every label as a port, the internal nets' names too.
source [file join [file dirname [info script]] read_gds.tcl]
source [file join [file dirname [info script]] .. cells.tcl]

# The names of the current cell's ports, by index.
proc port_names {} {
    set names {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        lappend names [port $i name]
        if {$i == [port last]} break
    }
    return $names
}

# Set the ports of cell FOLDER from its definition.
proc set_ports {folder} {
    set cell [cells::read $folder]
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    require_cell $name
    load $name
    select top cell
    # `port NAME remove` unmakes one label of that name at a time.
    set others [lmap port [port_names] {expr {$port in $ports ? [continue] : $port}}]
    while {[llength $others] > 0} {
        foreach port $others {
            port $port remove
        }
        set left [lmap port [port_names] {expr {$port in $ports ? [continue] : $port}}]
        if {$left eq $others} {
            error "extract.tcl: $name: labels {$left} stay ports"
        }
        set others $left
    }
    set index 0
    foreach port $ports {
        port $port index [incr index]
        # Magic only warns about a port it cannot find; check it took.
        if {[port $port index] != $index} {
            error "extract.tcl: $name has no port $port in its GDS"
        }
    }
}
set out [file normalize $env(OUT)]
set files {}
foreach gds $env(GDS) {
    lappend files [file normalize $gds]
}
file mkdir $out
cd $out
read_gds $files
if {[info exists env(CELL_PORTS)]} {
    foreach folder $env(CELL_PORTS) {
        set_ports $folder
    }
}
require_cell $env(TOP)
load $env(TOP)
select top cell
# ext2spice joins nets that carry labels of one name: a cut between two
# contacts labelled alike would vanish. Disconnected nets of one label name
# get unique names (abar, abar_uq0) instead, the top cell's ports too: a
# port in two pieces joined only by its label becomes two ports (CIN and
# CIN_uq0), which the cell's subcircuit line does not hold. (`notopports`
# would leave the top cell's port labels alone, and ext2spice join them.)
extract unique all
switch $env(MODE) {
    lvs {
        extract all
        ext2spice lvs
        ext2spice -o $env(TOP).spice
    }
    pex {
        extract do capacitance
        extract do coupling
        extract all
        ext2spice hierarchy off
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice format ngspice
        ext2spice -o $env(TOP).pex.spice
    }
    default {
        error "extract.tcl: MODE must be lvs or pex"
    }
}
puts "imsac: done"
quit -noprompt
