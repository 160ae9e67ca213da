# Extract a netlist from GDS.
# env: GDS (files, space-separated), TOP (cell), OUT (folder), MODE:
#   lvs - devices only, hierarchical, for netgen;
#   pex - flat, with parasitic capacitance to substrate and coupling kept.
source [file join [file dirname [info script]] read_gds.tcl]
set out [file normalize $env(OUT)]
set files {}
foreach gds $env(GDS) {
    lappend files [file normalize $gds]
}
file mkdir $out
cd $out
read_gds $files
require_cell $env(TOP)
load $env(TOP)
select top cell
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
