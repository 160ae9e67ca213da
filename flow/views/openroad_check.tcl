# Gate views-openroad: OpenROAD, given the library's two LEF views alone
# (flow/views/openroad.tcl), floorplans on the library's site, makes the
# template's tracks, holds every pin shape of the cells' LEF, and routes
# with 0 violations. Refused in its log: any ERROR, and the warnings that
# say the views are incomplete -- ODB-0176 (a shape on an undefined layer is
# dropped: no nwell/pwell), ODB-0186 (a cell names an unknown site) and
# ODB-0229 (a second library of the same name is not read: OpenROAD names a
# LEF's library after its file name less the extension).
# usage: tclsh flow/views/openroad_check.tcl STATUS LOG READBACK CELL_LEF
#   STATUS is OpenROAD's exit status.
set here [file dirname [info script]]
source [file join $here .. check verdict.tcl]
source [file join $here .. .. tech template.tcl]
source [file join $here .. lef tracks.tcl]

lassign $argv status log readback lef
verdict::start views-openroad
set refused {ODB-0176 ODB-0186 ODB-0229}

if {![file exists $log]} {
    verdict::miss $log "OpenROAD log missing"
    verdict::finish
}
set text [verdict::slurp $log]
foreach line [regexp -all -inline -line {^.*\[ERROR [A-Z]+-[0-9]+\].*$} $text] {
    verdict::miss $log "OpenROAD stopped: [string trim $line]"
}
foreach code $refused {
    foreach line [regexp -all -inline -line "^.*\\\[WARNING $code\\\].*\$" $text] {
        verdict::miss $log "refused: [string trim $line]"
    }
}
if {$status != 0} {
    verdict::miss $log "OpenROAD exited with status $status"
}

# Pin shapes: each layer of each pin of lib's cell LEF, as many shapes in
# OpenROAD.
proc lef_shapes {path} {
    set shapes {}
    set macro ""
    set pin ""
    set layer ""
    foreach line [split [verdict::slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^MACRO (\S+)$} $line -> macro]} {
            set pin ""
        } elseif {$macro ne "" && [regexp {^PIN (\S+)$} $line -> pin]} {
            set layer ""
        } elseif {$pin ne "" && $line eq "END $pin"} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^LAYER (\S+) ;$} $line -> layer]} {
        } elseif {$pin ne "" && $layer ne "" && [string match "RECT *" $line]} {
            dict incr shapes [list $macro $pin $layer]
        }
    }
    return $shapes
}

if {![file exists $readback]} {
    verdict::miss $readback "OpenROAD's read-back missing"
    verdict::finish
}
set held_shapes {}
set grids {}
foreach line [split [verdict::slurp $readback] \n] {
    if {$line eq ""} {
        continue
    }
    if {[regexp {^pin (\S+) (\S+) (\S+) (\d+)$} $line -> master pin layer count]} {
        dict set held_shapes [list $master $pin $layer] $count
    } elseif {[lindex $line 0] eq "tracks" && [llength $line] == 3} {
        dict set grids [lindex $line 1] [lindex $line 2]
    } else {
        verdict::miss $readback "unparsed line: $line"
    }
}
if {![file exists $lef]} {
    verdict::miss $lef "cell LEF missing"
} else {
    set shapes [lef_shapes $lef]
    if {[dict size $shapes] == 0} {
        verdict::miss $lef "no pin shapes read from the cell LEF"
    }
    dict for {key count} $shapes {
        lassign $key macro pin layer
        set held [expr {[dict exists $held_shapes $key] ? [dict get $held_shapes $key] : 0}]
        if {$held != $count} {
            verdict::miss $macro/$pin "$count shapes on $layer in $lef, $held held by OpenROAD"
        } else {
            verdict::hold $macro/$pin "$count shapes on $layer, as in $lef"
        }
    }
    dict for {key count} $held_shapes {
        if {![dict exists $shapes $key]} {
            verdict::miss [join [lrange $key 0 1] /] "$count shapes on [lindex $key 2] held by OpenROAD, none in $lef"
        }
    }
}

# Tracks: the grids make_tracks made, against the template.
if {[dict size $grids] == 0} {
    verdict::miss tracks "no track grid read back (the floorplan was not made)"
} else {
    set wrong [tracks::differences $grids]
    foreach message $wrong {
        verdict::miss tracks $message
    }
    if {[llength $wrong] == 0} {
        verdict::hold tracks "[join [tracks::layers] {, }]: offset and pitch in x and y as the template's"
    }
}

# Routing: finished, with 0 violations in the log and the report.
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
set report [file join [file dirname $readback] drt.rpt]
if {[string first "views: routed" $text] < 0
        || [string first {[INFO DRT-0198] Complete detail routing.} $text] < 0} {
    verdict::miss route "the script did not finish routing"
} elseif {[llength $counts] == 0} {
    verdict::miss route "the log has no 'Number of violations' line"
} elseif {![file exists $report]} {
    verdict::miss route "violation report $report missing"
} else {
    set final [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} [verdict::slurp $report]]
    if {$final != 0 || $listed != 0} {
        verdict::miss route "$final detailed-routing violations in the log, $listed in the report (limit 0)"
    } else {
        verdict::hold route "0 detailed-routing violations"
    }
}
verdict::finish
