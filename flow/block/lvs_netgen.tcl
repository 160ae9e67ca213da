# netgen LVS of the block: Magic's extraction of the merged GDS against the
# routed netlist (OpenROAD's Verilog with supplies, taps left out), whose
# cells are read from their hand-written CDL. Run as
#   netgen -batch source lvs_netgen.tcl
# env: LAYOUT (extracted SPICE), VERILOG, CDL (files, space-separated),
#      TOP, SETUP (the kit's netgen set-up), REPORT.
set layout [readnet spice $env(LAYOUT)]
set schematic [readnet spice [lindex $env(CDL) 0]]
foreach cdl [lrange $env(CDL) 1 end] {
    readnet spice $cdl $schematic
}
readnet verilog $env(VERILOG) $schematic
lvs [list $layout $env(TOP)] [list $schematic $env(TOP)] $env(SETUP) $env(REPORT) -json
