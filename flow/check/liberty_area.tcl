# Liberty area gate (make lib-area): each cell's `area` in each Liberty file
# against its boundary in its GDS, width x height, as KLayout reads the
# kit's prBoundary layer (flow/check/boundary.py). Synthesis and area
# reports read the Liberty's area, and the Liberty writer takes it from the
# template's sites and row height; the boundary is what Magic drew.
#
# usage: tclsh flow/check/liberty_area.tcl "CELL ..." BOUNDARY_DIR CORNER=LIBERTY ...
#   CELL: the library's cells; BOUNDARY_DIR/CELL.txt holds "boundary CELL W H".
# Every corner of the template is given one Liberty file, and each file
# holds each listed cell once, with one numeric area, and no other cell.
# A cell passes within area_abs (template) of its boundary. One line a
# cell and corner ("PASS|FAIL lib-area CORNER CELL: ..."), then one for
# the gate; the exit status is non-zero on any miss.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. liberty.tcl]
source [file join $here boundary.tcl]

# dict cell -> the values of its `area` attributes, from one Liberty file.
proc liberty_areas {path} {
    set areas [dict create]
    foreach item [dict get [liberty::read $path] items] {
        if {[dict get $item kind] ne "group" || [dict get $item name] ne "cell"} {
            continue
        }
        set cell [lindex [dict get $item args] 0]
        if {[dict exists $areas $cell]} {
            error "$path holds cell $cell twice"
        }
        set values {}
        foreach attribute [dict get $item items] {
            if {[dict get $attribute kind] eq "simple" && [dict get $attribute name] eq "area"} {
                lappend values [dict get $attribute value]
            }
        }
        dict set areas $cell $values
    }
    return $areas
}

proc judge {cells boundary_dir libraries} {
    set limit [template::get area_abs]
    set checks 0
    set failures 0
    set boundaries [dict create]
    foreach cell $cells {
        if {[catch {boundary::size [file join $boundary_dir $cell.txt] $cell} size]} {
            puts "FAIL lib-area $cell: $size"
            incr failures
            continue
        }
        dict set boundaries $cell $size
    }
    foreach corner [template::get corners] {
        if {![dict exists $libraries $corner]} {
            puts "FAIL lib-area $corner: no Liberty file given for this corner"
            incr failures
            continue
        }
        set path [dict get $libraries $corner]
        if {[catch {liberty_areas $path} areas]} {
            puts "FAIL lib-area $corner: $areas"
            incr failures
            continue
        }
        foreach cell [dict keys $areas] {
            if {$cell ni $cells} {
                puts "FAIL lib-area $corner $cell: $path holds a cell that is not the library's"
                incr failures
            }
        }
        foreach cell $cells {
            incr checks
            if {![dict exists $areas $cell]} {
                puts "FAIL lib-area $corner $cell: no cell $cell in $path"
                incr failures
                continue
            }
            set values [dict get $areas $cell]
            if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
                puts "FAIL lib-area $corner $cell: not one numeric area in $path: '[join $values {', '}]'"
                incr failures
                continue
            }
            if {![dict exists $boundaries $cell]} {
                continue
            }
            lassign [dict get $boundaries $cell] width height
            set area [lindex $values 0]
            set drawn [expr {$width * $height}]
            set figures [format "Liberty %s um2, boundary %s x %s = %.4f um2" $area $width $height $drawn]
            if {abs($area - $drawn) > $limit} {
                puts [format "FAIL lib-area %s %s: %s, difference %.6f > limit %s um2" \
                    $corner $cell $figures [expr {abs($area - $drawn)}] $limit]
                incr failures
            } else {
                puts "PASS lib-area $corner $cell: $figures"
            }
        }
    }
    if {$failures > 0} {
        puts "FAIL lib-area: $failures misses over $checks cell-corner areas"
        return 0
    }
    puts "PASS lib-area: every cell's Liberty area is its GDS boundary's at [join [template::get corners] {, }]"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage {usage: tclsh flow/check/liberty_area.tcl "CELL ..." BOUNDARY_DIR CORNER=LIBERTY ...}
    if {[llength $argv] < 3} {
        puts stderr $usage
        exit 2
    }
    set libraries [dict create]
    foreach argument [lrange $argv 2 end] {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            puts stderr $usage
            exit 2
        }
        if {$corner ni [template::get corners] || [dict exists $libraries $corner]} {
            puts "FAIL lib-area: $corner is not a corner of the template, or is given twice"
            exit 1
        }
        dict set libraries $corner $path
    }
    exit [expr {[judge [lindex $argv 0] [lindex $argv 1] $libraries] ? 0 : 1}]
}
