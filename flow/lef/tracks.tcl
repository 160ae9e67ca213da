# The routing track grid. OpenROAD's make_tracks without options takes each
# routing layer's PITCH and OFFSET from the technology LEF; these procedures
# read back the grids it made (in OpenROAD) and compare them with the
# template (in any Tcl). Needs tech/template.tcl sourced.
namespace eval tracks {}

# The routing layers of the technology LEF, bottom first.
proc tracks::layers {} {
    set layers {}
    foreach layer [template::get tlef_layers] {
        if {![catch {template::get ${layer}_direction}]} {
            lappend layers $layer
        }
    }
    return $layers
}

# {x_offset x_pitch y_offset y_pitch} of a layer in the template.
proc tracks::expected {layer} {
    if {$layer eq "li1"} {
        return [list [template::get li1_x_offset] [template::get li1_x_pitch] \
            [template::get li1_y_offset] [template::get li1_y_pitch]]
    }
    set offset [template::get ${layer}_offset]
    set pitch [template::get ${layer}_pitch]
    return [list $offset $pitch $offset $pitch]
}

# In OpenROAD: per routing layer, the track grid's patterns in um from the
# die's lower left, as {x {{origin count step}...} y {...}}.
proc tracks::read_back {} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set dbu [$tech getDbUnitsPerMicron]
    set die [$block getDieArea]
    set grids {}
    foreach layer [$tech getLayers] {
        if {[$layer getType] ne "ROUTING"} {
            continue
        }
        set grid [$block findTrackGrid $layer]
        set patterns {x {} y {}}
        if {$grid ne "NULL"} {
            foreach axis {x y} corner [list [$die xMin] [$die yMin]] {
                set Axis [string toupper $axis]
                for {set i 0} {$i < [$grid getNumGridPatterns$Axis]} {incr i} {
                    lassign [$grid getGridPattern$Axis $i] origin count step
                    dict lappend patterns $axis [list [expr {double($origin - $corner) / $dbu}] \
                        $count [expr {double($step) / $dbu}]]
                }
            }
        }
        dict set grids [$layer getName] $patterns
    }
    return $grids
}

# Messages for each routing layer whose grid is not one pattern a direction
# at the template's offset and pitch (equal to 1/10 of the grid step).
proc tracks::differences {grids} {
    set tolerance [expr {[template::get grid] / 10.0}]
    set wrong {}
    foreach layer [layers] {
        if {![dict exists $grids $layer]} {
            lappend wrong "$layer: no track grid"
            continue
        }
        lassign [expected $layer] x_offset x_pitch y_offset y_pitch
        foreach axis {x y} offset [list $x_offset $y_offset] pitch [list $x_pitch $y_pitch] {
            set patterns [dict get $grids $layer $axis]
            if {[llength $patterns] != 1} {
                lappend wrong "$layer $axis: [llength $patterns] track patterns, not 1"
                continue
            }
            lassign [lindex $patterns 0] origin count step
            if {abs($origin - $offset) > $tolerance || abs($step - $pitch) > $tolerance || $count < 1} {
                lappend wrong "$layer $axis: tracks from $origin every $step ($count), the template has\
                    offset $offset pitch $pitch"
            }
        }
    }
    return $wrong
}
