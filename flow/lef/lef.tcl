# Write the LEF view of each cell with Magic's `lef write`, from the cell's
# GDS (the layout as shipped), one file per cell; merge.tcl joins them.
# env: GDS_DIR (folder with imsac__<cell>.gds), OUT (output folder),
#      CELLS (folder names under cells/).
#
# The GDS does not carry Magic's LEF properties or the ports' direction and
# use, so they are set here again from the cell's definition and the
# template, as imsac::finish sets them on the layout.
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. cells.tcl]
source [file join [file dirname [info script]] .. magic read_gds.tcl]

set out [file normalize $env(OUT)]
set gds_dir [file normalize $env(GDS_DIR)]
file mkdir $out
cd $out
set files {}
foreach folder $env(CELLS) {
    lappend files [file join $gds_dir imsac__$folder.gds]
}
read_gds $files

# Direction and use of a port, from the cell's definition.
proc port_kind {cell port} {
    if {$port in [dict get $cell inputs]} {
        return {input signal}
    }
    if {[dict exists [dict get $cell outputs] $port]} {
        return {output signal}
    }
    switch [dict get $cell supplies $port] {
        power - nwell  { return {inout power} }
        ground - pwell { return {inout ground} }
    }
    error "lef.tcl: no direction for port $port of [dict get $cell name]"
}

# Magic writes one PIN for ports that the layout shorts together, named after
# the port with the lowest index. A tap ties VNB to VGND and VPB to VPWR, so
# the body ports are numbered after all others: the tap's pins are then VGND
# and VPWR, the rails that the router and the power grid connect to.
proc pin_order {cell} {
    set bodies {}
    set others {}
    set supplies [dict get $cell supplies]
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port] && [dict get $supplies $port] in {nwell pwell}} {
            lappend bodies $port
        } else {
            lappend others $port
        }
    }
    return [concat $others $bodies]
}

foreach folder $env(CELLS) {
    set cell [cells::read $folder]
    set name [dict get $cell name]
    load $name
    select top cell
    property LEFclass [dict get $cell class]
    property LEFsite [template::get site_name]
    property LEFsymmetry [template::get cell_symmetry]
    set index 0
    foreach port [pin_order $cell] {
        lassign [port_kind $cell $port] direction use
        port $port index [incr index]
        port $port class $direction
        port $port use $use
        # Magic only warns about a port it cannot find; check it took.
        if {[port $port index] != $index} {
            error "lef.tcl: $name has no port $port in its GDS"
        }
    }
    lef write [file join $out $name.lef]
}
puts "imsac: done"
quit -noprompt
