# Procedures that every cell's layout script uses: devices from Magic's
# gencell generators, then paint, labels and ports on the template's frame.
# Sourced inside Magic; all lengths in um.

source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. cells.tcl]
source [file join [file dirname [info script]] strip.tcl]

namespace eval imsac {
    variable cell ""
    variable width 0
    variable port_order {}
}

proc imsac::um {value} {
    return "${value}um"
}

# Start a new cell from its definition (cells/<folder>/cell.tcl); ports are
# numbered in the order of its subcircuit line.
proc imsac::begin {folder} {
    variable cell
    variable width
    variable port_order
    set definition [cells::read $folder]
    set cell [dict get $definition name]
    set width [expr {[dict get $definition sites] * [template::get site_width]}]
    set port_order [dict get $definition ports]
    snap internal
    load $cell -silent
    select top cell
    erase *
    return $cell
}

proc imsac::paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A device from the kit's generator, its gate centred on (x, y).
# Source and drain contacts reach li1 only; this procedure wires nothing.
# The device is flattened into the cell, under the cell's areaid.standardc,
# so that Magic reads a narrow nfet back from GDS as the standard-cell
# device (its 0.36 um minimum) rather than holding it to 0.42 um.
proc imsac::device {name model x y w args} {
    variable cell
    set l [template::get device_length]
    set generated [magic::gencell_makecell sky130::$model w $w l $l nf 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        wmin [template::get nfet_min_width] {*}$args]
    load $cell
    box [um $x] [um $y] [um $x] [um $y]
    getcell $generated child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    flatten -doinplace $name
    return $generated
}

# Contact from li1 to met1 (mcon) centred on (x, y).
proc imsac::mcon {x y} {
    set half 0.085
    paint_rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact from poly to li1 (licon on poly) centred on (x, y), with its poly pad.
# The NPC that Magic writes round it must keep half of npc.2 from every edge
# of the cell's boundary: no neighbour's NPC, in any orientation, can then
# stand closer than the rule, and Magic, which bridges NPC only within a
# cell, never sees the gap between two cells.
proc imsac::poly_contact {x y} {
    variable width
    set reach [expr {[template::get licon_width] / 2.0 + [template::get npc_licon_enclosure] + [template::get npc_spacing] / 2.0}]
    set margins [list left $x right [expr {$width - $x}] bottom $y top [expr {[template::get row_height] - $y}]]
    foreach {edge margin} $margins {
        if {$margin < $reach - 1e-9} {
            error [format "poly_contact: the contact at (%g, %g) is %g um from the cell's %s edge, less than\
                %g um (its NPC would stand closer than half of npc.2 to the edge)" $x $y $margin $edge $reach]
        }
    }
    paint_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Label a shape as a port; index from the cell's port order.
proc imsac::pin {name layer x1 y1 x2 y2 class use} {
    variable port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "pin $name is not in the port order $port_order"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make [expr {$index + 1}]
    port class $class
    port use $use
    select clear
}

# VGND and VPWR rails on met1 over li1, joined by mcon on every li1 x track.
proc imsac::rails {} {
    variable width
    set height [template::get row_height]
    set met1_half [expr {[template::get rail_met1_width] / 2.0}]
    set li1_half [expr {[template::get rail_li1_width] / 2.0}]
    foreach {net y} [list VGND 0 VPWR $height] {
        paint_rect li 0 [expr {$y - $li1_half}] $width [expr {$y + $li1_half}]
        paint_rect metal1 0 [expr {$y - $met1_half}] $width [expr {$y + $met1_half}]
        for {set x [template::get li1_x_offset]} {$x < $width} {set x [expr {$x + [template::get li1_x_pitch]}]} {
            mcon $x $y
        }
        set use [expr {$net eq "VGND" ? "ground" : "power"}]
        pin $net metal1 0 [expr {$y - $met1_half}] $width [expr {$y + $met1_half}] inout $use
    }
}

# nwell over the upper part, reaching past both side edges; pwell under the
# lower part. VPB and VNB label the wells.
proc imsac::wells {} {
    variable width
    set overhang [template::get nwell_side_overhang]
    set bottom [template::get nwell_bottom]
    paint_rect nwell -$overhang $bottom [expr {$width + $overhang}] [template::get nwell_top]
    paint_rect pwell 0 0 $width [template::get pwell_top]
    set x [template::get li1_x_offset]
    set height [template::get row_height]
    pin VPB nwell [expr {$x - 0.085}] [expr {$height - 0.085}] [expr {$x + 0.085}] [expr {$height + 0.085}] inout power
    pin VNB pwell [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085 inout ground
}

# Implants of a logic cell: nsdm under the split, psdm over it.
proc imsac::logic_implants {} {
    variable width
    set low [template::get implant_low]
    set split [template::get implant_split]
    set high [template::get implant_high]
    property MASKHINTS_NSDM 0 [grid_units $low] [grid_units $width] [grid_units $split]
    property MASKHINTS_PSDM 0 [grid_units $split] [grid_units $width] [grid_units $high]
}

proc imsac::grid_units {value} {
    return [expr {round($value / [template::get grid])}]
}

# Boundary, LEF view properties and the standard-cell area marker.
proc imsac::finish {} {
    variable width
    variable cell
    set class [dict get [cells::read [string range $cell 7 end]] class]
    set height [template::get row_height]
    property FIXED_BBOX 0 0 [grid_units $width] [grid_units $height]
    property MASKHINTS_STDCELL 0 0 [grid_units $width] [grid_units $height]
    property LEFclass $class
    property LEFsite [template::get site_name]
    property LEFsymmetry "X Y"
    select top cell
}

# Implants of a tap: psdm round the substrate tap, nsdm round the well tap,
# and bands at the rails that continue the neighbours' implants.
proc imsac::tap_implants {} {
    variable width
    set w [grid_units $width]
    set nsdm {}
    set psdm {}
    foreach {low high} [list [template::get implant_low] [template::get tap_nsdm_band_top] \
                             [template::get tap_nsdm_bottom] [template::get tap_nsdm_top]] {
        lappend nsdm 0 [grid_units $low] $w [grid_units $high]
    }
    foreach {low high} [list [template::get tap_psdm_bottom] [template::get tap_psdm_top] \
                             [template::get tap_psdm_band_bottom] [template::get implant_high]] {
        lappend psdm 0 [grid_units $low] $w [grid_units $high]
    }
    property MASKHINTS_NSDM {*}$nsdm
    property MASKHINTS_PSDM {*}$psdm
}
