# netgen LVS of the block: Magic's extraction of the merged GDS against the
# routed netlist (OpenROAD's Verilog with supplies, taps left out), whose
# cells are read from the library CDL (every cell's hand-written schematic).
# Run as
#   netgen -batch source lvs_netgen.tcl
# env: LAYOUT (extracted SPICE), VERILOG, CDL (the library CDL),
#      TOP, SETUP (the kit's netgen set-up), REPORT.
set layout [readnet spice $env(LAYOUT)]
set schematic [readnet spice $env(CDL)]
readnet verilog $env(VERILOG) $schematic
lvs [list $layout $env(TOP)] [list $schematic $env(TOP)] $env(SETUP) $env(REPORT) -json
