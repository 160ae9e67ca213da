# What a block designer does with the library's views alone: OpenROAD
# reads the technology LEF and the cells' LEF (no platform file), links a
# small structural netlist, floorplans it on the library's site, makes the
# tracks (make_tracks without options: each routing layer's pitch and offset
# from the technology LEF), places it with taps (tapcell with the library's
# tap cell), and routes it. The die, tap distance, density and routing layers
# are the routed block's, from the template.
# env: TLEF, LEF, NETLIST (top module views_inv), OUT (folder).
# Writes OUT/readback.txt for flow/views/openroad_check.tcl:
#   tracks LAYER {x {{origin count step}...} y {...}}   (um from the die corner)
#   pin MASTER PIN LAYER SHAPES                         (as OpenROAD holds them)
# and prints "views: routed" when it has routed.
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. lef tracks.tcl]

set out $env(OUT)
file mkdir $out
read_lef $env(TLEF)
read_lef $env(LEF)

set readback [open [file join $out readback.txt] w]
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        foreach mterm [$master getMTerms] {
            set shapes {}
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    set layer [$box getTechLayer]
                    dict incr shapes [expr {$layer eq "NULL" ? "none" : [$layer getName]}]
                }
            }
            dict for {layer count} $shapes {
                puts $readback "pin [$master getName] [$mterm getName] $layer $count"
            }
        }
    }
}
flush $readback

read_verilog $env(NETLIST)
link_design views_inv
set die [template::get block_die_size]
set margin [template::get block_core_margin]
initialize_floorplan -site [template::get site_name] \
    -die_area [list 0 0 $die $die] \
    -core_area [list $margin $margin [expr {$die - $margin}] [expr {$die - $margin}]]
make_tracks
dict for {layer grid} [tracks::read_back] {
    puts $readback [list tracks $layer $grid]
}
close $readback

place_pins -hor_layers met3 -ver_layers met2
tapcell -distance [template::get block_tap_distance] -tapcell_master imsac__tap
global_placement -density [template::get block_place_density]
detailed_placement
check_placement -verbose
set_routing_layers -signal [template::get block_route_bottom]-[template::get block_route_top]
global_route -verbose
detailed_route -output_drc [file join $out drt.rpt] -verbose 1
puts "views: routed"
