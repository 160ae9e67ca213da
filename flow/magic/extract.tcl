# Extract a netlist from GDS.
# env: GDS (files, space-separated), TOP (cell), OUT (folder), MODE:
#   lvs - devices only, hierarchical, for netgen;
#   pex - flat, with parasitic capacitance to substrate and coupling kept.
set out [file normalize $env(OUT)]
file mkdir $out
cd $out
# Read only what the GDS holds: no kit views from the search path.
path search .
foreach gds $env(GDS) {
    gds read $gds
}
# A name the GDS does not hold would load as a new, empty cell.
if {$env(TOP) ni [cellname list allcells]} {
    error "extract.tcl: $env(TOP) is not in $env(GDS)"
}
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
