# Write the library's technology LEF from the template: the SITE of the
# rows, the wells nwell and pwell as MASTERSLICE layers (OpenROAD drops a
# cell's body pin shapes on an undefined layer), li1 to met5 and their cut
# layers under the kit's names, and the vias and via rules the router and
# the power grid generator need between each pair of routing layers.
# usage: tclsh flow/lef/tlef.tcl OUT
package require fileutil
source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval tlef {}

proc tlef::get {layer key} {
    return [template::get ${layer}_$key]
}

# Pitch and offset in x and y: li1 has its own in each; the metals one each.
proc tlef::tracks {layer} {
    if {$layer eq "li1"} {
        return [list [template::get li1_x_pitch] [template::get li1_y_pitch] \
            [template::get li1_x_offset] [template::get li1_y_offset]]
    }
    set pitch [get $layer pitch]
    set offset [get $layer offset]
    return [list $pitch $pitch $offset $offset]
}

proc tlef::routing {layer} {
    lassign [tracks $layer] x_pitch y_pitch x_offset y_offset
    set lines [list "LAYER $layer" "  TYPE ROUTING ;" "  DIRECTION [get $layer direction] ;" \
        "  PITCH $x_pitch $y_pitch ;" "  OFFSET $x_offset $y_offset ;" \
        "  WIDTH [get $layer width] ;" "  SPACINGTABLE" "    PARALLELRUNLENGTH 0"]
    set rows [list "    WIDTH 0 [get $layer spacing]"]
    if {![catch {get $layer wide_spacing} wide]} {
        lassign $wide from spacing
        lappend rows "    WIDTH $from $spacing"
    }
    lset rows end "[lindex $rows end] ;"
    lappend lines {*}$rows "  AREA [get $layer area] ;"
    if {![catch {get $layer enclosed_area} enclosed]} {
        lappend lines "  MINENCLOSEDAREA $enclosed ;"
    }
    lappend lines "  THICKNESS [get $layer thickness] ;" \
        "  RESISTANCE RPERSQ [get $layer rpersq] ;" \
        "  CAPACITANCE CPERSQDIST [get $layer cpersqdist] ;" \
        "  EDGECAPACITANCE [get $layer edge_capacitance] ;" "END $layer"
    return [join $lines \n]
}

proc tlef::cut {layer} {
    return [join [list "LAYER $layer" "  TYPE CUT ;" "  WIDTH [get $layer width] ;" \
        "  SPACING [get $layer spacing] ;" \
        "  ENCLOSURE BELOW [get $layer enclosure_below] ;" \
        "  ENCLOSURE ABOVE [get $layer enclosure_above] ;" \
        "  RESISTANCE [get $layer resistance] ;" "END $layer"] \n]
}

# A metal's enclosure of a cut as {x y}: the larger one along the layer's
# direction, or across it when rotated.
proc tlef::enclosure {layer pair rotated} {
    lassign [lsort -real $pair] small large
    set along [expr {[get $layer direction] eq "HORIZONTAL"}]
    if {$rotated} {
        set along [expr {!$along}]
    }
    return [expr {$along ? [list $large $small] : [list $small $large]}]
}

proc tlef::number {value} {
    return [format %.3f $value]
}

proc tlef::rect {half_x half_y} {
    return "RECT [number [expr {-$half_x}]] [number [expr {-$half_y}]]\
        [number $half_x] [number $half_y] ;"
}

# The short name of a routing layer in a via's name: li1 L1, metN MN.
proc tlef::short {layer} {
    if {$layer eq "li1"} {
        return L1
    }
    if {![regexp {^met(\d)$} $layer -> n]} {
        error "tlef: no via name for layer $layer"
    }
    return M$n
}

# Four vias and via rules a cut: both metals along their direction (PR),
# both across (R), the lower along and the upper across (M), the reverse (MR).
proc tlef::vias {lower cut upper} {
    set half [expr {[get $cut width] / 2.0}]
    set step [expr {[get $cut width] + [get $cut spacing]}]
    set base "[short $lower][short $upper]_PR"
    set blocks {}
    foreach {suffix lower_rotated upper_rotated} {"" 0 0 _R 1 1 _M 0 1 _MR 1 0} {
        set name $base$suffix
        lassign [enclosure $lower [get $cut enclosure_below] $lower_rotated] lx ly
        lassign [enclosure $upper [get $cut enclosure_above] $upper_rotated] ux uy
        lappend blocks [join [list "VIA $name DEFAULT" \
            "  LAYER $cut ;" "    [rect $half $half]" \
            "  LAYER $lower ;" "    [rect [expr {$half + $lx}] [expr {$half + $ly}]]" \
            "  LAYER $upper ;" "    [rect [expr {$half + $ux}] [expr {$half + $uy}]]" \
            "END $name"] \n]
        lappend blocks [join [list "VIARULE $name GENERATE" \
            "  LAYER $lower ;" "    ENCLOSURE $lx $ly ;" \
            "  LAYER $upper ;" "    ENCLOSURE $ux $uy ;" \
            "  LAYER $cut ;" "    [rect $half $half]" \
            "    SPACING [number $step] BY [number $step] ;" "END $name"] \n]
    }
    return $blocks
}

proc tlef::write {out} {
    set site [template::get site_name]
    set blocks {}
    set header [join {
        "# imsac technology LEF: the library's SITE, the wells, li1 to met5 and"
        "# their cut layers (the kit's names) with the vias between them."
        "# Written by flow/lef/tlef.tcl from tech/template.tcl, which names the"
        "# kit's design rule or file each value comes from."
        ""
        "VERSION 5.7 ;"
        "BUSBITCHARS \"\[\]\" ;"
        "DIVIDERCHAR \"/\" ;"
        ""
        "UNITS"
        "  TIME NANOSECONDS 1 ;"
        "  CAPACITANCE PICOFARADS 1 ;"
        "  RESISTANCE OHMS 1 ;"
    } \n]
    lappend blocks "$header\n  DATABASE MICRONS [template::get tlef_dbu_per_micron] ;\nEND UNITS"
    lappend blocks "MANUFACTURINGGRID [template::get grid] ;\nUSEMINSPACING OBS OFF ;"
    lappend blocks "PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\nEND PROPERTYDEFINITIONS"
    lappend blocks [join [list "SITE $site" "  SYMMETRY [template::get site_symmetry] ;" \
        "  CLASS CORE ;" \
        "  SIZE [template::get site_width] BY [template::get row_height] ;" "END $site"] \n]
    foreach well {nwell pwell} {
        lappend blocks [join [list "LAYER $well" "  TYPE MASTERSLICE ;" \
            "  PROPERTY LEF58_TYPE \"TYPE [string toupper $well] ;\" ;" "END $well"] \n]
    }
    set layers [template::get tlef_layers]
    foreach {layer} $layers {
        if {[catch {get $layer direction}]} {
            lappend blocks [cut $layer]
        } else {
            lappend blocks [routing $layer]
        }
    }
    for {set i 1} {$i < [llength $layers]} {incr i 2} {
        lappend blocks {*}[vias [lindex $layers [expr {$i - 1}]] [lindex $layers $i] \
            [lindex $layers [expr {$i + 1}]]]
    }
    lappend blocks "END LIBRARY"
    file mkdir [file dirname $out]
    fileutil::writeFile -translation lf $out "[join $blocks \n\n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/lef/tlef.tcl OUT"
        exit 2
    }
    if {[catch {tlef::write [lindex $argv 0]} message]} {
        puts stderr "FAIL tlef: $message"
        exit 1
    }
    puts "PASS tlef: wrote [lindex $argv 0]"
}
