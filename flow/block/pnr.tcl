# Place and route the block with OpenROAD (not the flow's Makefile: the
# library has no buffer or tie cell for synthesis and repair).
# env: TECH_LEF (the library's technology LEF), LIB_LEF (its cells' LEF),
# NETLIST, OUT (folder).
# Writes OUT/imsac_block.def, .odb, the routed netlist with and without
# supplies, and the detailed router's violation report OUT/drt.rpt.
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. lef tracks.tcl]

set out $env(OUT)
file mkdir $out
read_lef $env(TECH_LEF)
read_lef $env(LIB_LEF)
read_verilog $env(NETLIST)
link_design imsac_block

# Floorplan: rows of the library's site on a square die.
set die [template::get block_die_size]
set margin [template::get block_core_margin]
initialize_floorplan -site [template::get site_name] \
    -die_area [list 0 0 $die $die] \
    -core_area [list $margin $margin [expr {$die - $margin}] [expr {$die - $margin}]]

# Tracks: each routing layer's pitch and offset from the technology LEF
# (the template's, the sky130hs platform's grid), read back.
make_tracks
set wrong [tracks::differences [tracks::read_back]]
if {[llength $wrong] > 0} {
    error "pnr.tcl: the tracks made differ from the template: [join $wrong {; }]"
}

place_pins -hor_layers met3 -ver_layers met2

# Taps at the platform's distance; then the power grid.
tapcell -distance [template::get block_tap_distance] -tapcell_master imsac__tap

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width [template::get rail_met1_width] -followpins
add_pdn_stripe -grid grid -layer met4 -width [template::get block_strap_width] \
    -pitch [template::get block_strap_pitch] -offset [template::get block_strap_offset]
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Placement; the library's tap cell fills the gaps (no fill cell yet).
global_placement -density [template::get block_place_density]
detailed_placement
# Cells mirrored where that shortens wires, as the flow's detailed placement
# step does: the block then holds every abutment a placer makes.
optimize_mirroring
check_placement -verbose
filler_placement imsac__tap
check_placement -verbose
# The fillers' supply pins join the supply nets too.
global_connect

# Routing.
set bottom [template::get block_route_bottom]
set top [template::get block_route_top]
set_routing_layers -signal $bottom-$top
global_route -verbose
detailed_route -output_drc $out/drt.rpt -verbose 1

write_def $out/imsac_block.def
write_db $out/imsac_block.odb
write_verilog $out/imsac_block.v
# For LVS: supplies kept, taps left out (they hold no devices).
write_verilog -include_pwr_gnd -remove_cells {imsac__tap} $out/imsac_block.lvs.v
puts "imsac: block routed"
