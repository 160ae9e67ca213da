# One row of gate columns over two diffusion strips, nfets below and pfets
# above: every gate column holds one nfet and one
# pfet on one poly line. Sourced inside Magic after cell.tcl; lengths in um.
#
# A strip is a list that alternates diffusion nodes and gates, left to right:
#   {nc2 B VGND A nc2 CIN cbar* A nc1 B VGND cbar COUT>}
# Nodes are named as on the nfet side; the pfet side's node takes the name
# from `mirror` (VGND -> VPWR, nc1 -> pc1, ...), as the mirror adder's
# self-dual stages need. A strip may instead be a pair {entries pfet_nodes}
# whose second list names the pfet side's nodes explicitly, one for each
# node of the entries, in the same order (a NAND2's series nfets stand
# under parallel pfets, so its two sides' nodes differ):
#   {{nab* A n1 B VGND A nor>} {nab VPWR p1 nor}}
# A node marked * > or < must carry the same name on both sides. A node
# marked + is widened as a * node is, without the li1 line: it sets the
# distance of the output lines at the ends of its strip. A node marked * is an output
# node inside the strip: its column is widened so that an li1 line can run
# from the nfet contact to the pfet contact between the neighbouring gates'
# li1. A node marked > (right end) or < (left end) is an output node at the
# end of a strip: its li1 line runs just outside the contact; it is a pin
# when the node is one of the cell's ports, and it meets the net's met1 line
# (see below) when the net has one.
#
# Gates: a gate column's poly contact sits in the gap between the strips at
# the level its pad entry gives; an li1 stub over the column joins it to the
# met1 line of its net, at the y that `lines` gives. A net without a line
# (sbar) is joined in li1 by a `jog`.

namespace eval strip {
    # Device placement: gencell nfet/pfet centres and widths, and the pitch at
    # which two generated devices share their source/drain contact.
    variable nfet_y 0.57
    variable pfet_y 2.655
    variable nfet_w 0.42
    variable pfet_w 0.63
    variable pitch 0.44
    # From a gate's centre to its contacts' centre, and to its diffusion end.
    variable contact_offset 0.22
    variable diff_end 0.365
    # Widening of a column that carries an output node between two gates: the
    # li1 line in its middle keeps li.3 (0.17) from both gates' stubs.
    variable widening 0.24
    # Contact li1 of the generated devices (y), and the band of the gap that
    # stubs and pads may use: li.3 from the contact li1 of the next column.
    variable nfet_li {0.34 0.80}
    variable pfet_li {2.32 2.99}
    variable nfet_contact {0.42 0.72}
    variable pfet_contact {2.40 2.91}
    variable gap_li {0.97 2.15}
    # met1 that joins a node's contacts over each strip (on the met1 track grid).
    variable nfet_join_y 0.555
    variable pfet_join_y 2.775
    # Outward li1 line of an end node: from the contact centre.
    variable end_line {0.035 0.205}
}

# Node name on the pfet side.
proc strip::mirror {node} {
    set map {VGND VPWR nc1 pc1 nc2 pc2 ns1 ps1 ns2 ps2 ns3 ps3}
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $node
}

# A strip's entries and its pfet side's node names: explicit, or mirrored.
proc strip::sides {strip} {
    if {[llength $strip] == 2} {
        lassign $strip entries pfet_nodes
        set count [expr {([llength $entries] + 1) / 2}]
        if {[llength $pfet_nodes] != $count} {
            error "strip: [llength $pfet_nodes] pfet nodes for $count nodes in {$entries}"
        }
        return [list $entries $pfet_nodes]
    }
    set pfet_nodes {}
    foreach {entry gate} $strip {
        regexp {^(.*?)[*<>+]?$} $entry -> name
        lappend pfet_nodes [mirror $name]
    }
    return [list $strip $pfet_nodes]
}

# Positions of every node and gate: a list of dicts with kind (node|gate),
# name, pname (a node's name on the pfet side), mark (* > < or ""), x
# (centre of the contact or gate), strip index.
# Strips start at `start` (centre of the first contact); each later strip
# starts `gaps` (contact centre to contact centre) after the previous one.
proc strip::place {strips start gaps} {
    variable pitch
    variable contact_offset
    variable widening
    set items {}
    set x $start
    foreach strip $strips gap [concat 0 $gaps] {
        set x [expr {$x + $gap}]
        set index [lsearch -exact $strips $strip]
        lassign [sides $strip] entries pfet_nodes
        set position 0
        foreach entry $entries {
            set mark ""
            regexp {^(.*?)([*<>+]?)$} $entry -> name mark
            if {$position % 2 == 0} {
                set pname [lindex $pfet_nodes [expr {$position / 2}]]
                if {$mark in {* < >} && $pname ne $name} {
                    error "strip: node $entry is $pname on the pfet side; an output node has one name"
                }
                if {$mark in {* +}} {
                    # The two neighbours' contacts stand widening apart.
                    lappend items [dict create kind node name $name pname $pname mark $mark \
                        x [expr {$x + $widening / 2.0}] left $x right [expr {$x + $widening}] strip $index]
                    set x [expr {$x + $widening}]
                } else {
                    lappend items [dict create kind node name $name pname $pname mark $mark \
                        x $x left $x right $x strip $index]
                }
            } else {
                set x [expr {$x + $contact_offset}]
                lappend items [dict create kind gate name $name pname $name mark "" x $x strip $index]
                set x [expr {$x + $contact_offset}]
            }
            incr position
        }
    }
    return $items
}

# The cell's extent in x that the strips need: first diffusion edge to last
# diffusion or li1 edge.
proc strip::extent {items} {
    variable contact_offset
    variable diff_end
    variable end_line
    set first [lindex $items 0]
    set last [lindex $items end]
    set left [expr {[dict get $first left] - ($diff_end - $contact_offset)}]
    set right [expr {[dict get $last right] + ($diff_end - $contact_offset)}]
    if {[dict get $last mark] eq ">"} {
        set right [expr {max($right, [dict get $last right] + [lindex $end_line 1])}]
    }
    if {[dict get $first mark] eq "<"} {
        set left [expr {min($left, [dict get $first left] - [lindex $end_line 1])}]
    }
    return [list $left $right]
}

# Draw the strips. lines: net -> met1 y in the gap; pads: one pad y per gate,
# in the order of the gates; jogs: list of {net y} li1 lines across the gap
# from the net's output node to its gate columns; pins: input net -> the
# number of the gate (from 1, left to right) whose stub is its pin. Output
# pins are the li1 lines of their end nodes.
proc strip::draw {items lines pads jogs pins} {
    variable nfet_y
    variable pfet_y
    variable nfet_w
    variable pfet_w
    variable nfet_li
    variable pfet_li
    variable nfet_contact
    variable pfet_contact
    variable gap_li
    variable nfet_join_y
    variable pfet_join_y
    variable end_line
    set nfet [template::get nfet_model]
    set pfet [template::get pfet_model]
    set height [template::get row_height]
    set gates [lmap item $items {expr {[dict get $item kind] eq "gate" ? $item : [continue]}}]
    if {[llength $gates] != [llength $pads]} {
        error "strip: [llength $gates] gates, [llength $pads] pad levels"
    }
    # met1 contacts of each net on its line: net -> list of x.
    set line_contacts [dict create]
    set join_contacts [dict create]
    set stubs [dict create]
    set outputs [dict create]

    # Devices, poly columns, pads and stubs.
    set n 0
    foreach gate $gates pad $pads {
        incr n
        set x [dict get $gate x]
        set net [dict get $gate name]
        imsac::device XN$n $nfet $x $nfet_y $nfet_w
        imsac::device XP$n $pfet $x $pfet_y $pfet_w
        imsac::paint_rect poly [expr {$x - 0.075}] [expr {$nfet_y + $nfet_w / 2}] \
            [expr {$x + 0.075}] [expr {$pfet_y - $pfet_w / 2}]
        imsac::poly_contact $x $pad
        set low [expr {$pad - 0.165}]
        set high [expr {$pad + 0.165}]
        if {[dict exists $lines $net]} {
            set y [dict get $lines $net]
            imsac::mcon $x $y
            dict lappend line_contacts $net $x
            set low [expr {min($low, $y - 0.085)}]
            set high [expr {max($high, $y + 0.085)}]
        }
        foreach jog $jogs {
            lassign $jog jog_net jog_y
            if {$jog_net eq $net} {
                set low [expr {min($low, $jog_y - 0.085)}]
                set high [expr {max($high, $jog_y + 0.085)}]
            }
        }
        if {$low < [lindex $gap_li 0] - 1e-9 || $high > [lindex $gap_li 1] + 1e-9} {
            error "strip: stub of gate $n ($net) spans $low..$high, outside the gap $gap_li"
        }
        imsac::paint_rect li [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
        dict set stubs $n [list [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high]
    }

    # Nodes: rails, merged contacts of widened columns, output lines, joins.
    foreach node [lmap item $items {expr {[dict get $item kind] eq "node" ? $item : [continue]}}] {
        set name [dict get $node name]
        set x [dict get $node x]
        set left [dict get $node left]
        set right [dict get $node right]
        if {$left != $right} {
            foreach layer {ndiffc pdiffc} range [list $nfet_contact $pfet_contact] li [list $nfet_li $pfet_li] {
                imsac::paint_rect $layer [expr {$left - 0.085}] [lindex $range 0] [expr {$right + 0.085}] [lindex $range 1]
                imsac::paint_rect li [expr {$left - 0.085}] [lindex $li 0] [expr {$right + 0.085}] [lindex $li 1]
            }
        }
        switch -- [dict get $node mark] {
            * { imsac::paint_rect li [expr {$x - 0.085}] [lindex $nfet_li 0] [expr {$x + 0.085}] [lindex $pfet_li 1] }
            > { dict set outputs $name [list [expr {$x + [lindex $end_line 0]}] [lindex $nfet_li 0] \
                    [expr {$x + [lindex $end_line 1]}] [lindex $pfet_li 1]] }
            < { dict set outputs $name [list [expr {$x - [lindex $end_line 1]}] [lindex $nfet_li 0] \
                    [expr {$x - [lindex $end_line 0]}] [lindex $pfet_li 1]] }
        }
        if {[dict exists $outputs $name]} {
            imsac::paint_rect li {*}[dict get $outputs $name]
        }
        if {$name eq "VGND"} {
            imsac::paint_rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [lindex $nfet_li 1]
        } else {
            dict lappend join_contacts [list nfet $name] $x
            label_node $name $x $nfet_y
        }
        set pname [dict get $node pname]
        if {$pname eq "VPWR"} {
            imsac::paint_rect li [expr {$x - 0.085}] [lindex $pfet_li 0] [expr {$x + 0.085}] $height
        } elseif {$pname ne $name} {
            dict lappend join_contacts [list pfet $pname] $x
            label_node $pname $x $pfet_y
        }
        if {[dict exists $lines $name]} {
            set y [dict get $lines $name]
            switch -- [dict get $node mark] {
                * { set line_x $x }
                > { set line_x [expr {$x + ([lindex $end_line 0] + [lindex $end_line 1]) / 2.0}] }
                < { set line_x [expr {$x - ([lindex $end_line 0] + [lindex $end_line 1]) / 2.0}] }
                default { set line_x "" }
            }
            if {$line_x ne ""} {
                imsac::mcon $line_x $y
                dict lappend line_contacts $name $line_x
            }
        }
    }

    # met1: the gap lines, and the joins of nodes that occur more than once.
    dict for {net xs} $line_contacts {
        met1_line $xs [dict get $lines $net]
    }
    dict for {side_net xs} $join_contacts {
        if {[llength $xs] < 2} continue
        set y [expr {[lindex $side_net 0] eq "pfet" ? $pfet_join_y : $nfet_join_y}]
        foreach x $xs {
            imsac::mcon $x $y
        }
        met1_line $xs $y
    }

    # li1 jogs: from the net's output node across the gap to its gate columns.
    foreach jog $jogs {
        lassign $jog net y
        set xs {}
        foreach item $items {
            if {[dict get $item name] eq $net} {
                lappend xs [dict get $item x]
            }
        }
        imsac::paint_rect li [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$y - 0.085}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$y + 0.085}]
    }

    # Pins, last, so that each label lies on finished li1.
    dict for {net n} $pins {
        imsac::pin $net li {*}[dict get $stubs $n] input signal
    }
    dict for {net rect} $outputs {
        if {$net in $imsac::port_order} {
            imsac::pin $net li {*}$rect output signal
        }
    }
}

# A met1 line through mcons at xs: 0.14 um wide, and 0.29 x 0.23 um round
# each mcon (m1.4, m1.5: 0.03 and 0.06 enclosure).
proc strip::met1_line {xs y} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    imsac::paint_rect metal1 [expr {$low - 0.145}] [expr {$y - 0.07}] [expr {$high + 0.145}] [expr {$y + 0.07}]
    foreach x $xs {
        imsac::paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Name an internal node on its contact's li1, so that extracted nets carry
# the schematic's names.
proc strip::label_node {name x y} {
    if {$name in {COUT SUM}} return
    box [imsac::um [expr {$x - 0.05}]] [imsac::um [expr {$y - 0.05}]] \
        [imsac::um [expr {$x + 0.05}]] [imsac::um [expr {$y + 0.05}]]
    label $name c li
}

# The strips must lie inside the cell, with diffusion and li1 half their
# spacing from each side edge, so that any two cells abut.
proc strip::fits {items} {
    lassign [extent $items] left right
    set width $imsac::width
    if {$left < 0.135 - 1e-9 || $right > $width - 0.135 + 1e-9} {
        error "strip: the strips span $left..$right, the cell 0..$width"
    }
}

# A whole cell of gate columns: frame, wells and rails, the strips placed
# from `start` with `gaps` between them and checked to fit, drawn (see
# draw), implants and the LEF properties.
proc strip::cell {folder strips start gaps lines pads jogs pins} {
    imsac::begin $folder
    imsac::wells
    imsac::rails
    set items [place $strips $start $gaps]
    fits $items
    draw $items $lines $pads $jogs $pins
    imsac::logic_implants
    imsac::finish
}
