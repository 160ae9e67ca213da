# Area-optimal site count of a cell: a lower bound on the sites of any
# layout that puts its devices in one row of gate columns, one nfet under
# one pfet in each column, read from the cell's hand-written CDL and the
# template's front-end rules (reports/bounds.md gives the reasoning).
# A column's two devices may share a poly line or stand on two (a
# transmission gate's split column): no step below reads the gate nets of
# a column's pair, so the bound holds for either.
#
# - Gate columns: one per nfet (the CDL must hold as many pfets).
# - Diffusion strips: an Euler trail covers each connected part of a
#   network's source/drain graph; a part with k nodes of odd degree needs
#   max(1, k/2) trails, and each trail is one unbroken strip. The row takes
#   the larger count of the nfet and the pfet network (a break in either
#   parts the row's columns). Each break between strips costs diff_spacing.
# - Inside a strip, a node between two gates needs a contact unless it is an
#   internal series node: degree 2, not a port and no device's gate. Such a
#   node may go uncontacted (gate spacing poly_spacing); every other one
#   costs a contact between the gates. The count of uncontacted nodes is the
#   smaller of the nfet and the pfet network's, since one column holds both.
# - Each strip end is a contact: licon_gate_spacing + licon_width +
#   diff_licon_enclosure past its gate; each side edge keeps half of
#   diff_spacing so that any two cells abut.
# - Pins: each signal pin covers one li1 track crossing; a column of x tracks
#   holds as many crossings as y tracks between the rails, so pins bind only
#   when they outnumber those.
#
# usage: tclsh flow/study/bound.tcl CELL   prints the derivation, last line
#        "bound CELL SITES"
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. cells.tcl]

namespace eval bound {}

# Devices of a CDL subcircuit: list of dicts name drain gate source model.
proc bound::devices {path subckt} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[lindex $words 1] eq $subckt}] }
            .ends   { set inside 0 }
            x* {
                if {!$inside} continue
                lassign $words name drain gate source body model
                lappend devices [dict create name $name drain $drain gate $gate source $source model $model]
            }
        }
    }
    if {[llength $devices] == 0} {
        error "bound: no devices in subcircuit $subckt of $path"
    }
    return $devices
}

# Strips and uncontacted nodes of one network (the devices of one model).
proc bound::network {devices ports gates} {
    set degree [dict create]
    set parent [dict create]
    foreach device $devices {
        foreach node [list [dict get $device drain] [dict get $device source]] {
            dict incr degree $node
            if {![dict exists $parent $node]} { dict set parent $node $node }
        }
        union parent [dict get $device drain] [dict get $device source]
    }
    set odd [dict create]
    set parts [dict create]
    dict for {node count} $degree {
        set root [find parent $node]
        dict incr parts $root 0
        if {$count % 2} { dict incr odd $root }
    }
    set strips 0
    dict for {root -} $parts {
        set k [expr {[dict exists $odd $root] ? [dict get $odd $root] : 0}]
        incr strips [expr {max(1, $k / 2)}]
    }
    set uncontacted {}
    dict for {node count} $degree {
        if {$count == 2 && $node ni $ports && $node ni $gates} {
            lappend uncontacted $node
        }
    }
    return [dict create strips $strips uncontacted [lsort $uncontacted]]
}

proc bound::find {parentVar node} {
    upvar $parentVar parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc bound::union {parentVar a b} {
    upvar $parentVar parent
    dict set parent [find parent $a] [find parent $b]
}

# The bound of a cell folder: dict with every term and `sites`.
proc bound::of {folder} {
    set cell [cells::read $folder]
    set schematic [dict get $cell schematic]
    set path [file join $cells::root cells $schematic imsac__$schematic.cdl]
    set devices [devices $path imsac__$schematic]
    set ports [dict get $cell ports]
    set gates [lsort -unique [lmap d $devices {dict get $d gate}]]
    set nfets [lmap d $devices {expr {[dict get $d model] eq [template::get nfet_model] ? $d : [continue]}}]
    set pfets [lmap d $devices {expr {[dict get $d model] eq [template::get pfet_model] ? $d : [continue]}}]
    if {[llength $nfets] + [llength $pfets] != [llength $devices]} {
        error "bound: $path holds devices of neither template model"
    }
    if {[llength $nfets] != [llength $pfets]} {
        error "bound: $path holds [llength $nfets] nfets and [llength $pfets] pfets; the bound needs one of each per gate column"
    }
    set n [network $nfets $ports $gates]
    set p [network $pfets $ports $gates]
    set columns [llength $nfets]
    # A break in either network's diffusion is a break of the row.
    set strips [expr {max([dict get $n strips], [dict get $p strips])}]
    set uncontacted [expr {min([llength [dict get $n uncontacted]], [llength [dict get $p uncontacted]])}]
    set contacted [expr {$columns - $strips - $uncontacted}]
    set end [expr {[template::get licon_gate_spacing] + [template::get licon_width] + [template::get diff_licon_enclosure]}]
    set contact_gap [expr {2 * [template::get licon_gate_spacing] + [template::get licon_width]}]
    set width [expr {$columns * [template::get poly_width] + 2 * $strips * $end \
        + $contacted * $contact_gap + $uncontacted * [template::get poly_spacing] \
        + ($strips - 1) * [template::get diff_spacing] + [template::get diff_spacing]}]
    set signal_pins [llength [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]]]
    set y_tracks 0
    set rail_half [expr {[template::get rail_met1_width] / 2.0}]
    for {set y [template::get li1_y_offset]} {$y < [template::get row_height]} {set y [expr {$y + [template::get li1_y_pitch]}]} {
        if {$y > $rail_half && $y < [template::get row_height] - $rail_half} { incr y_tracks }
    }
    set pin_columns [expr {int(ceil(double($signal_pins) / $y_tracks))}]
    set sites [expr {max(int(ceil($width / [template::get site_width] - 1e-9)), $pin_columns)}]
    return [dict create cell [dict get $cell name] columns $columns strips $strips \
        nfet_strips [dict get $n strips] pfet_strips [dict get $p strips] \
        uncontacted $uncontacted \
        uncontacted_nfet_nodes [dict get $n uncontacted] uncontacted_pfet_nodes [dict get $p uncontacted] \
        contacted $contacted end $end contact_gap $contact_gap width $width \
        signal_pins $signal_pins y_tracks $y_tracks pin_columns $pin_columns sites $sites]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/study/bound.tcl CELL"
        exit 2
    }
    if {[catch {bound::of [lindex $argv 0]} b]} {
        puts "FAIL bound [lindex $argv 0]: $b"
        exit 1
    }
    dict with b {
        puts "$cell: $columns gate columns, $strips diffusion strips (nfet $nfet_strips, pfet $pfet_strips)"
        puts "  series nodes that need no contact: nfet {$uncontacted_nfet_nodes}, pfet {$uncontacted_pfet_nodes}: $uncontacted"
        puts "  contacted nodes between gates: $contacted ($columns gates - $strips strips - $uncontacted)"
        puts [format "  width %.3f um = %d x %.2f gates + %d x %.2f contacts + %d x %.2f spaces + %d x %.3f strip ends + %d breaks and 2 half edges x %.2f" \
            $width $columns [template::get poly_width] $contacted $contact_gap $uncontacted [template::get poly_spacing] \
            [expr {2 * $strips}] $end [expr {$strips - 1}] [template::get diff_spacing]]
        puts "  pins: $signal_pins signal pins, $y_tracks li1 y tracks between the rails: $pin_columns x track(s)"
        puts "bound $cell $sites"
    }
}
