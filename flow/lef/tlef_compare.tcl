# Gates tlef-hs and tlef-kit: each value of the library's technology LEF
# against a reference read where it lies.
#   hs   the sky130hs platform's technology LEF, and its make_tracks.tcl for
#        each layer's track pitch and offset in x and y (the platform's LEF
#        states one pitch a layer, across the layer's direction, and no
#        offset);
#   kit  the kit's nominal technology LEF (sky130_fd_sc_hd__nom.tlef), the
#        source of the resistances and capacitances; its pitches are the hd
#        library's grid and are not compared.
# usage: tclsh flow/lef/tlef_compare.tcl hs|kit TLEF ITEM...
#   ITEM: site, a layer (every kind of value it has), or LAYER/KIND.
# Prints one line per value compared; exits 1 if any differs or none was.
set here [file dirname [info script]]
package require fileutil
source [file join $here .. check verdict.tcl]
source [file join $here lefparse.tcl]
source [file join $here .. .. tech template.tcl]

lassign $argv reference ours
set items [lrange $argv 2 end]
if {$reference ni {hs kit} || [llength $items] == 0} {
    puts stderr "usage: tclsh flow/lef/tlef_compare.tcl hs|kit TLEF ITEM..."
    exit 2
}
verdict::start tlef-$reference

# Kinds of value compared with each reference, by layer type.
set kinds [dict create \
    hs  {ROUTING {direction pitch offset width spacing area enclosed_area thickness resistance
                  capacitance edge_capacitance}
         CUT     {width spacing enclosure_below enclosure_above}} \
    kit {ROUTING {direction width spacing area enclosed_area thickness resistance capacitance
                  edge_capacitance}
         CUT     {width spacing enclosure_below enclosure_above resistance}}]
if {$reference eq "hs"} {
    set platform [file join $env(FLOW_HOME) platforms sky130hs]
    set reference_lef [file join $platform lef sky130_fd_sc_hs.tlef]
    set reference_name "the sky130hs technology LEF"
    set tracks_file [file join $platform make_tracks.tcl]
    set tracks_name "the sky130hs make_tracks.tcl"
    # The platform's single-height site.
    set reference_site unit
} else {
    set reference_lef [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd techlef \
        sky130_fd_sc_hd__nom.tlef]
    set reference_name "the kit's nominal technology LEF"
}

if {[catch {lefparse::load $ours 1} mine]} {
    verdict::miss $ours $mine
    verdict::finish
}
if {[catch {lefparse::load $reference_lef 0} theirs]} {
    verdict::miss $reference_lef $theirs
    verdict::finish
}

# make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D, each layer.
proc read_tracks {path} {
    if {![file exists $path]} {
        error "$path: file missing"
    }
    set text [fileutil::cat $path]
    set tracks {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[lindex $line 0] ne "make_tracks" || [llength $line] != 10} {
            error "$path: unparsed line '$line'"
        }
        set options [lrange $line 2 end]
        foreach option {-x_offset -x_pitch -y_offset -y_pitch} {
            if {![dict exists $options $option] || ![string is double -strict [dict get $options $option]]} {
                error "$path: line '$line' has no number for $option"
            }
        }
        dict set tracks [lindex $line 1] $options
    }
    return $tracks
}
if {$reference eq "hs" && [catch {read_tracks $tracks_file} tracks]} {
    verdict::miss $tracks_file $tracks
    verdict::finish
}

proc same_numbers {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {[llength $x] > 1 || [llength $y] > 1} {
            if {![same_numbers $x $y]} {
                return 0
            }
        } elseif {!($x == $y)} {
            return 0
        }
    }
    return 1
}

# A value as the file states it, or "none".
proc value {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return none
}

# One kind of value of one layer.
proc compare {layer kind} {
    global mine theirs reference reference_name tracks tracks_file tracks_name
    set item "$layer $kind"
    set values [dict get $mine layers $layer]
    set here [value $values $kind]
    if {$kind in {pitch offset}} {
        if {![dict exists $tracks $layer]} {
            verdict::miss $item "$tracks_name sets no tracks on $layer"
            return
        }
        if {[llength $here] != 2} {
            verdict::miss $item "'$here' here, not an x and a y value"
            return
        }
        set options [dict get $tracks $layer]
        set wanted [list [dict get $options -x_$kind] [dict get $options -y_$kind]]
        if {![same_numbers $here $wanted]} {
            verdict::miss $item "x y $here here, $wanted in $tracks_name"
            return
        }
        if {$kind eq "pitch"} {
            # The platform LEF's pitch is the one across the layer's direction.
            set stated [dict get [dict get $theirs layers $layer] pitch]
            set across [lindex $here [expr {[dict get $values direction] eq "HORIZONTAL"}]]
            if {[llength $stated] == 1 ? !($stated == $across) : ![same_numbers $stated $here]} {
                verdict::miss $item "$across across the layer here, $stated in $reference_name"
                return
            }
            verdict::hold $item "x y $here, as in $tracks_name; $across across the layer, as in $reference_name"
            return
        }
        verdict::hold $item "x y $here, as in $tracks_name"
        return
    }
    set other [dict get $theirs layers $layer]
    set there [value $other $kind]
    if {$here eq "none" || $there eq "none"} {
        if {$here eq $there} {
            verdict::hold $item "stated neither here nor in $reference_name"
        } else {
            verdict::miss $item "$here here, $there in $reference_name"
        }
    } elseif {$kind eq "direction" ? $here ne $there : ![same_numbers $here $there]} {
        verdict::miss $item "$here here, $there in $reference_name"
    } else {
        verdict::hold $item "$here, as in $reference_name"
    }
}

proc compare_site {} {
    global mine theirs reference_site reference_name
    set name [template::get site_name]
    if {![dict exists $mine sites $name]} {
        verdict::miss site "no SITE $name here"
        return
    }
    if {![dict exists $theirs sites $reference_site]} {
        verdict::miss site "$reference_name has no SITE $reference_site"
        return
    }
    set here [dict get $mine sites $name]
    set there [dict get $theirs sites $reference_site]
    foreach key {size symmetry class} {
        set a [value $here $key]
        set b [value $there $key]
        if {$key eq "size" ? ![same_numbers $a $b] : $a ne $b} {
            verdict::miss "site $key" "$name $a here, $reference_site $b in $reference_name"
        } else {
            verdict::hold "site $key" "$name $a, as $reference_site in $reference_name"
        }
    }
}

foreach item $items {
    if {$item eq "site"} {
        if {$reference ne "hs"} {
            verdict::miss site "the site is compared with the sky130hs platform only"
        } else {
            compare_site
        }
        continue
    }
    lassign [split $item /] layer kind
    if {![dict exists $mine layers $layer]} {
        verdict::miss $layer "no LAYER $layer in $ours"
        continue
    }
    if {![dict exists $theirs layers $layer]} {
        verdict::miss $layer "no LAYER $layer in $reference_name"
        continue
    }
    set type [dict get $mine layers $layer type]
    if {![dict exists $kinds $reference $type]} {
        verdict::miss $layer "a $type layer is not compared"
        continue
    }
    set layer_kinds [dict get $kinds $reference $type]
    if {$kind eq ""} {
        set selected $layer_kinds
    } elseif {$kind in $layer_kinds} {
        set selected [list $kind]
    } else {
        verdict::miss $item "no kind $kind on a $type layer compared with $reference_name"
        continue
    }
    foreach kind $selected {
        compare $layer $kind
    }
}
verdict::finish
