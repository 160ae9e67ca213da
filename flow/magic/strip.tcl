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
# A node marked * may give its widening after the mark (p*0.44): a wider
# column keeps its li1 line's mcon m1.2 from a neighbouring gate's mcon on
# the same met1 y.
#
# A gate entry marked ! (cbar!) is a wide column: its nfet and pfet take
# the template's wide widths (imsac__inv_1's), as a _1 cell's output stage
# does, reaching from the strip's inner edges out towards the rails, so
# that the gap keeps its height.
#
# Gates: a gate column's poly contact sits in the gap between the strips at
# the level its pad entry gives; an li1 stub over the column joins it to the
# met1 line of its net, at the y that `lines` gives. A net without a line
# (sbar) is joined in li1 by a `jog`. A gate entry n/p (p/pbar) is a split
# column, a transmission gate's two devices: its poly is cut in the gap, the
# nfet's gate is net n with its pad low and the pfet's gate net p with its
# pad high (a pad entry {low high}), each stub reaching the line of its net
# nearest its pad. A net may have several lines (`lines` p {2.03 1.055}):
# a whole column's stub meets all of them, and so joins them, as does an
# output node's li1 line unless option node_lines names fewer.

namespace eval strip {
    # Device placement: gencell nfet/pfet centres and widths of the strip's
    # columns (a wide column's: see device_rows).
    variable nfet_y 0.57
    variable pfet_y 2.655
    variable nfet_w 0.42
    variable pfet_w 0.63
    # From a gate's centre to its contacts' centre (licon.11 at a
    # standard-cell gate), and to its diffusion end (licon.5a past the
    # contact); two devices that share a contact stand twice the first apart.
    variable contact_offset [expr {[template::get poly_width] / 2 + [template::get licon_gate_spacing] \
        + [template::get licon_width] / 2}]
    variable diff_end [expr {$contact_offset + [template::get licon_width] / 2 \
        + [template::get diff_licon_enclosure]}]
    # Widening of a column that carries an output node between two gates: the
    # li1 line in its middle keeps li.3 (0.17) from both gates' stubs.
    variable widening [expr {2 * (0.085 + [template::get li1_spacing] + 0.085) - 2 * $contact_offset}]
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
    # Outward li1 line of an end node, from the contact centre: li.3 from
    # the stub of the gate beside the contact.
    variable end_line [list [expr {0.085 + [template::get li1_spacing] - $contact_offset}] \
        [expr {0.085 + [template::get li1_spacing] + [template::get li1_width] - $contact_offset}]]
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
        lappend pfet_nodes [mirror [lindex [parse_node $entry] 0]]
    }
    return [list $strip $pfet_nodes]
}

# A node entry's {name mark widening}: widening is 0 for no mark, < or >.
proc strip::parse_node {entry} {
    variable widening
    if {![regexp {^(.*?)(?:([*<>+])([0-9.]*))?$} $entry -> name mark width]} {
        error "strip: node entry '$entry' is not a name with an optional mark"
    }
    if {$width ne "" && $mark ni {* +}} {
        error "strip: node entry '$entry': only a * or + node takes a widening"
    }
    if {$mark in {* +}} {
        return [list $name $mark [expr {$width eq "" ? $widening : $width}]]
    }
    return [list $name $mark 0]
}

# Positions of every node and gate: a list of dicts with kind (node|gate),
# name (the nfet gate's net, for a gate), pname (a node's name or a gate's
# net on the pfet side), mark (* > < + or "", or / for a split gate), x
# (centre of the contact or gate), strip index; a gate also has wide (1
# for a wide column, marked !).
# Strips start at `start` (centre of the first contact); each later strip
# starts `gaps` (contact centre to contact centre) after the previous one.
proc strip::place {strips start gaps} {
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
            if {$position % 2 == 0} {
                lassign [parse_node $entry] name mark width
                set pname [lindex $pfet_nodes [expr {$position / 2}]]
                if {$mark in {* < >} && $pname ne $name} {
                    error "strip: node $entry is $pname on the pfet side; an output node has one name"
                }
                if {$mark in {* +}} {
                    # The two neighbours' contacts stand widening apart.
                    lappend items [dict create kind node name $name pname $pname mark $mark \
                        x [expr {$x + $width / 2.0}] left $x right [expr {$x + $width}] strip $index]
                    set x [expr {$x + $width}]
                } else {
                    lappend items [dict create kind node name $name pname $pname mark $mark \
                        x $x left $x right $x strip $index]
                }
            } else {
                set x [expr {$x + $contact_offset}]
                set wide [regsub {!$} $entry "" entry]
                set nets [split $entry /]
                if {[llength $nets] > 2} {
                    error "strip: gate entry '$entry' names more than two nets"
                }
                if {$wide && [llength $nets] == 2} {
                    error "strip: gate entry '$entry!': a split column is never wide"
                }
                lappend items [dict create kind gate name [lindex $nets 0] pname [lindex $nets end] \
                    mark [expr {[llength $nets] == 2 ? "/" : ""}] wide $wide x $x strip $index]
                set x [expr {$x + $contact_offset}]
            }
            incr position
        }
    }
    return $items
}

# The cell's extent in x that the strips need, as {diff_left diff_right
# li_left li_right}: the first and last diffusion edges, and the outer edges
# of the end nodes' li1 lines (the diffusion edges where there are none).
proc strip::extent {items} {
    variable contact_offset
    variable diff_end
    variable end_line
    set first [lindex $items 0]
    set last [lindex $items end]
    set diff_left [expr {[dict get $first left] - ($diff_end - $contact_offset)}]
    set diff_right [expr {[dict get $last right] + ($diff_end - $contact_offset)}]
    set li_left $diff_left
    set li_right $diff_right
    if {[dict get $last mark] eq ">"} {
        set li_right [expr {[dict get $last right] + [lindex $end_line 1]}]
    }
    if {[dict get $first mark] eq "<"} {
        set li_left [expr {[dict get $first left] - [lindex $end_line 1]}]
    }
    return [list $diff_left $diff_right $li_left $li_right]
}

# Draw the strips. lines: net -> met1 y (or list of y) in the gap; pads: one
# pad y per gate ({low high} for a split gate), in the order of the gates;
# jogs: list of {net y} li1 lines across the gap from the net's output node
# to its gate columns; pins: input net -> the number of the gate (from 1,
# left to right) whose stub is its pin. Output pins are the li1 lines of
# their end nodes. options: joins, net -> nfet or pfet, the one side whose
# contacts of that net are joined over the strip (both, when not given);
# drops, net -> y: the net's join runs on to each gate column of the net
# and rises there in met1 to an mcon on the gate's stub at y.
# node_lines, net -> list of y: the lines that the net's output nodes meet
# (all its lines, when not given).
# tabs, input net -> {y dx}: an li1 tab from the net's pin stub at y, its
# far end dx away (signed), which is the pin: it reaches an li1 track
# that the stub's column misses.
proc strip::draw {items lines pads jogs pins {options {}}} {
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
    set joins [expr {[dict exists $options joins] ? [dict get $options joins] : {}}]
    set drops [expr {[dict exists $options drops] ? [dict get $options drops] : {}}]
    set node_lines [expr {[dict exists $options node_lines] ? [dict get $options node_lines] : {}}]
    set tabs [expr {[dict exists $options tabs] ? [dict get $options tabs] : {}}]
    dict for {net tab} $tabs {
        if {![dict exists $pins $net]} {
            error "strip: tab of $net, which is no input pin"
        }
    }
    set gates [lmap item $items {expr {[dict get $item kind] eq "gate" ? $item : [continue]}}]
    if {[llength $gates] != [llength $pads]} {
        error "strip: [llength $gates] gates, [llength $pads] pad levels"
    }
    # met1 contacts of each line, {net y} -> list of x; of each join,
    # {side net} -> list of x.
    set line_contacts [dict create]
    set join_contacts [dict create]
    set stubs [dict create]
    set outputs [dict create]
    # An output pin: its end node's contact li1 and line over the nfet's
    # contact band, so that it covers an li1 track on either.
    set output_pins [dict create]

    # Devices, poly columns, pads and stubs.
    set n 0
    foreach gate $gates pad $pads {
        incr n
        set x [dict get $gate x]
        set net [dict get $gate name]
        lassign [device_rows $gate] nfet_row pfet_row
        imsac::device XN$n $nfet $x {*}$nfet_row {*}[generator_rules]
        imsac::device XP$n $pfet $x {*}$pfet_row {*}[generator_rules]
        set nfet_top [expr {[lindex $nfet_row 0] + [lindex $nfet_row 1] / 2}]
        set pfet_bottom [expr {[lindex $pfet_row 0] - [lindex $pfet_row 1] / 2}]
        if {[dict get $gate mark] eq "/"} {
            # A split column: the nfet's gate up to the low pad, the pfet's
            # down to the high pad, each stub to its net's nearest line.
            if {[llength $pad] != 2} {
                error "strip: split gate $n ($net/[dict get $gate pname]) takes two pad levels, not {$pad}"
            }
            lassign $pad low_pad high_pad
            imsac::paint_rect poly [expr {$x - 0.075}] $nfet_top [expr {$x + 0.075}] $low_pad
            imsac::paint_rect poly [expr {$x - 0.075}] $high_pad [expr {$x + 0.075}] $pfet_bottom
            set spans {}
            foreach side_net [list $net [dict get $gate pname]] side_pad [list $low_pad $high_pad] {
                imsac::poly_contact $x $side_pad
                set span [list [expr {$side_pad - 0.165}] [expr {$side_pad + 0.165}]]
                if {[dict exists $lines $side_net]} {
                    set y [nearest [dict get $lines $side_net] $side_pad]
                    imsac::mcon $x $y
                    dict lappend line_contacts [list $side_net $y] $x
                    set span [list [expr {min([lindex $span 0], $y - 0.085)}] [expr {max([lindex $span 1], $y + 0.085)}]]
                }
                lappend spans $span
            }
            if {[lindex $spans 1 0] - [lindex $spans 0 1] < 0.17 - 1e-9} {
                error "strip: split gate $n's stubs ([lindex $spans 0] and [lindex $spans 1]) stand closer than li.3"
            }
        } else {
            imsac::paint_rect poly [expr {$x - 0.075}] $nfet_top [expr {$x + 0.075}] $pfet_bottom
            imsac::poly_contact $x $pad
            set low [expr {$pad - 0.165}]
            set high [expr {$pad + 0.165}]
            set reach {}
            if {[dict exists $lines $net]} {
                foreach y [dict get $lines $net] {
                    imsac::mcon $x $y
                    dict lappend line_contacts [list $net $y] $x
                    lappend reach $y
                }
            }
            foreach jog $jogs {
                lassign $jog jog_net jog_y
                if {$jog_net eq $net} {
                    lappend reach $jog_y
                }
            }
            if {[dict exists $drops $net]} {
                lappend reach [dict get $drops $net]
            }
            if {[dict exists $tabs $net] && [dict get $pins $net] == $n} {
                lappend reach [lindex [dict get $tabs $net] 0]
            }
            foreach y $reach {
                set low [expr {min($low, $y - 0.085)}]
                set high [expr {max($high, $y + 0.085)}]
            }
            set spans [list [list $low $high]]
        }
        foreach span $spans {
            lassign $span low high
            if {$low < [lindex $gap_li 0] - 1e-9 || $high > [lindex $gap_li 1] + 1e-9} {
                error "strip: stub of gate $n ($net) spans $low..$high, outside the gap $gap_li"
            }
            imsac::paint_rect li [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
        }
        dict set stubs $n [list [expr {$x - 0.085}] [lindex $spans 0 0] [expr {$x + 0.085}] [lindex $spans 0 1]]
    }

    trim $items

    # Nodes: rails, merged contacts of widened columns, output lines, joins.
    # Every nfet contact of a net is joined (but VGND's and those of a net
    # joined on the pfet side only). A net that has a pfet contact of its
    # own (one whose nfet contact is another net's) gets every pfet contact
    # joined, those of its output nodes too: only the join reaches them.
    set nodes [lmap item $items {expr {[dict get $item kind] eq "node" ? $item : [continue]}}]
    set pfet_own {}
    foreach node $nodes {
        if {[dict get $node pname] ne [dict get $node name] && [dict get $node pname] ne "VPWR"} {
            lappend pfet_own [dict get $node pname]
        }
    }
    foreach node $nodes {
        set name [dict get $node name]
        set x [dict get $node x]
        set left [dict get $node left]
        set right [dict get $node right]
        if {$left != $right} {
            # Diffusion under the merged contact: at a widening above the
            # contact's width the two devices' own diffusions leave a gap.
            foreach layer {ndiffusion pdiffusion} y [list $nfet_y $pfet_y] w [list $nfet_w $pfet_w] {
                imsac::paint_rect $layer $left [expr {$y - $w / 2}] $right [expr {$y + $w / 2}]
            }
            foreach layer {ndiffc pdiffc} range [list $nfet_contact $pfet_contact] li [list $nfet_li $pfet_li] {
                imsac::paint_rect $layer [expr {$left - 0.085}] [lindex $range 0] [expr {$right + 0.085}] [lindex $range 1]
                imsac::paint_rect li [expr {$left - 0.085}] [lindex $li 0] [expr {$right + 0.085}] [lindex $li 1]
            }
        }
        switch -- [dict get $node mark] {
            * { imsac::paint_rect li [expr {$x - 0.085}] [lindex $nfet_li 0] [expr {$x + 0.085}] [lindex $pfet_li 1] }
            > { dict set outputs $name [list [expr {$x + [lindex $end_line 0]}] [lindex $nfet_li 0] \
                    [expr {$x + [lindex $end_line 1]}] [lindex $pfet_li 1]]
                dict set output_pins $name [list [expr {$x - 0.085}] [lindex $nfet_li 0] [expr {$x + [lindex $end_line 1]}] [lindex $nfet_li 1]] }
            < { dict set outputs $name [list [expr {$x - [lindex $end_line 1]}] [lindex $nfet_li 0] \
                    [expr {$x - [lindex $end_line 0]}] [lindex $pfet_li 1]]
                dict set output_pins $name [list [expr {$x - [lindex $end_line 1]}] [lindex $nfet_li 0] [expr {$x + 0.085}] [lindex $nfet_li 1]] }
        }
        if {[dict exists $outputs $name]} {
            imsac::paint_rect li {*}[dict get $outputs $name]
        }
        set pname [dict get $node pname]
        if {$name eq "VGND"} {
            imsac::paint_rect li [expr {$left - 0.085}] 0 [expr {$right + 0.085}] [lindex $nfet_li 1]
        } elseif {![dict exists $joins $name] || [dict get $joins $name] eq "nfet"} {
            dict lappend join_contacts [list nfet $name] $x
            label_node $name $x $nfet_y
        } else {
            label_node $name $x $nfet_y
        }
        if {$pname eq "VPWR"} {
            imsac::paint_rect li [expr {$left - 0.085}] [lindex $pfet_li 0] [expr {$right + 0.085}] $height
        } elseif {[dict exists $joins $pname] ? [dict get $joins $pname] eq "pfet" : $pname in $pfet_own} {
            dict lappend join_contacts [list pfet $pname] $x
            if {$pname ne $name} {
                label_node $pname $x $pfet_y
            }
        }
        set line_x [line_x $node]
        if {[dict exists $lines $name] && $line_x ne ""} {
            set levels [dict get $lines $name]
            if {[dict exists $node_lines $name]} {
                set levels [dict get $node_lines $name]
            }
            foreach y $levels {
                imsac::mcon $line_x $y
                dict lappend line_contacts [list $name $y] $line_x
            }
        }
    }

    # Drops: a join runs on to its net's gate columns and rises to their stubs.
    dict for {net y} $drops {
        set side [expr {[dict exists $joins $net] ? [dict get $joins $net] : "nfet"}]
        set join_y [expr {$side eq "pfet" ? $pfet_join_y : $nfet_join_y}]
        foreach gate $gates {
            if {[dict get $gate name] ne $net || [dict get $gate mark] eq "/"} continue
            set x [dict get $gate x]
            imsac::mcon $x $y
            imsac::paint_rect metal1 [expr {$x - 0.145}] [expr {min($y, $join_y) - 0.115}] \
                [expr {$x + 0.145}] [expr {max($y, $join_y) + 0.115}]
            dict lappend join_contacts [list $side $net] $x
        }
    }

    # met1: the gap lines, and the joins of nodes that occur more than once.
    dict for {net_y xs} $line_contacts {
        met1_line $xs [lindex $net_y 1]
    }
    dict for {side_net xs} $join_contacts {
        if {[llength $xs] < 2} continue
        set y [expr {[lindex $side_net 0] eq "pfet" ? $pfet_join_y : $nfet_join_y}]
        set net [lindex $side_net 1]
        set gate_xs [lmap gate $gates {expr {[dict get $gate name] eq $net ? [dict get $gate x] : [continue]}}]
        foreach x $xs {
            if {!([dict exists $drops $net] && $x in $gate_xs)} {
                imsac::mcon $x $y
            }
        }
        met1_line $xs $y
    }

    # li1 jogs: from the net's output node's li1 line across the gap to its
    # gate columns.
    foreach jog $jogs {
        lassign $jog net y
        set xs {}
        foreach item $items {
            if {[dict get $item name] ne $net} continue
            if {[dict get $item kind] eq "gate"} {
                lappend xs [dict get $item x]
            } elseif {[line_x $item] ne ""} {
                lappend xs [line_x $item]
            }
        }
        imsac::paint_rect li [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$y - 0.085}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$y + 0.085}]
    }

    # Pins, last, so that each label lies on finished li1; a pin with a tab
    # is the tab.
    dict for {net n} $pins {
        set rect [dict get $stubs $n]
        if {[dict exists $tabs $net]} {
            lassign [dict get $tabs $net] y dx
            set x [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
            set rect [list [expr {min($x, $x + $dx) - 0.085}] [expr {$y - 0.085}] \
                [expr {max($x, $x + $dx) + 0.085}] [expr {$y + 0.085}]]
            imsac::paint_rect li {*}$rect
        }
        imsac::pin $net li {*}$rect input signal
    }
    dict for {net rect} $output_pins {
        if {$net in $imsac::port_order} {
            imsac::pin $net li {*}$rect output signal
        }
    }
}

# The generator's rules that a standard-cell gate allows to be tighter than
# its defaults: source/drain contacts licon.11 from the gate.
proc strip::generator_rules {} {
    return [list gate_to_diffcont [expr {[template::get licon_gate_spacing] + [template::get licon_width] / 2}]]
}

# A gate's nfet and pfet as {y width}: the strip's, or for a wide column
# imsac__inv_1's widths, reaching from the strip's inner edges out towards
# the rails as far as the poly's end (poly.8 past the diffusion) keeps half
# the poly spacing from the cell's edge, so that a row flipped in Y abuts.
proc strip::device_rows {gate} {
    variable nfet_y
    variable pfet_y
    variable nfet_w
    variable pfet_w
    if {![dict get $gate wide]} {
        return [list [list $nfet_y $nfet_w] [list $pfet_y $pfet_w]]
    }
    set margin [expr {[template::get poly_spacing] / 2 + [template::get poly_gate_extension]}]
    set n_w [template::get wide_nfet_width]
    set p_w [template::get wide_pfet_width]
    set p_top [expr {[template::get row_height] - $margin}]
    return [list [list [expr {$margin + $n_w / 2}] $n_w] [list [expr {$p_top - $p_w / 2}] $p_w]]
}

# After the devices: each strip's diffusion ends licon.5a past its end
# contacts (the generator leaves its larger diff_surround), and a wide
# column's contacts are cut back to the strip's contact band, so that their
# li1 keeps li.3 from the gap's stubs and from the rails, and each merged
# contact is one rectangle (Magic cuts no licon into an uneven one).
proc strip::trim {items} {
    variable nfet_y
    variable pfet_y
    variable nfet_w
    variable pfet_w
    variable contact_offset
    variable diff_end
    variable nfet_contact
    variable pfet_contact
    variable nfet_li
    variable pfet_li
    set height [template::get row_height]
    set rail_li [expr {[template::get rail_li1_width] / 2}]
    set surplus 0.05
    foreach strip [lsort -unique [lmap item $items {dict get $item strip}]] {
        set members [lmap item $items {expr {[dict get $item strip] == $strip ? $item : [continue]}}]
        set left [expr {[dict get [lindex $members 0] left] - ($diff_end - $contact_offset)}]
        set right [expr {[dict get [lindex $members end] right] + ($diff_end - $contact_offset)}]
        foreach {x1 x2} [list [expr {$left - $surplus}] $left $right [expr {$right + $surplus}]] {
            box [imsac::um $x1] 0um [imsac::um $x2] [imsac::um $height]
            erase ndiffusion
            erase pdiffusion
        }
    }
    foreach item $items {
        if {[dict get $item kind] eq "gate" && [dict get $item wide]} {
            lassign [device_rows $item] nfet_row pfet_row
            set n_low [expr {[lindex $nfet_row 0] - [lindex $nfet_row 1] / 2}]
            set n_high [expr {[lindex $nfet_row 0] + [lindex $nfet_row 1] / 2}]
            set p_low [expr {[lindex $pfet_row 0] - [lindex $pfet_row 1] / 2}]
            set p_high [expr {[lindex $pfet_row 0] + [lindex $pfet_row 1] / 2}]
            # The generator's diffusion reaches past the gate further than
            # the contact's licon.5a: beyond that, above and below the
            # strip's band, it would bend the next gate's channel.
            # Another wide column's own diffusion stays.
            set gx [dict get $item x]
            set others [lmap other $items {expr {[dict get $other kind] eq "gate" && [dict get $other wide]
                && [dict get $other x] != $gx ? [dict get $other x] : [continue]}}]
            foreach {x1 x2} [list [expr {$gx - $contact_offset - 0.3}] [expr {$gx - $diff_end}] \
                                  [expr {$gx + $diff_end}] [expr {$gx + $contact_offset + 0.3}]] {
                foreach ox $others {
                    if {$ox < $gx} {
                        set x1 [expr {max($x1, $ox + $diff_end)}]
                    } else {
                        set x2 [expr {min($x2, $ox - $diff_end)}]
                    }
                }
                if {$x2 <= $x1} continue
                foreach {diff low high} [list ndiffusion $n_low [expr {$nfet_y - $nfet_w / 2}] \
                                              ndiffusion [expr {$nfet_y + $nfet_w / 2}] $n_high \
                                              pdiffusion $p_low [expr {$pfet_y - $pfet_w / 2}] \
                                              pdiffusion [expr {$pfet_y + $pfet_w / 2}] $p_high] {
                    if {$high > $low} {
                        box [imsac::um $x1] [imsac::um $low] [imsac::um $x2] [imsac::um $high]
                        erase $diff
                    }
                }
            }
            foreach side {-1 1} {
                set x [expr {$gx + $side * $contact_offset}]
                set x1 [expr {$x - 0.085}]
                set x2 [expr {$x + 0.085}]
                # Erasing a contact takes its li1 with it: the column's
                # contact and li1 go whole (but the rail's li1), and the
                # band's are painted again.
                foreach diff {ndiffusion pdiffusion} contact {ndcontact pdcontact} \
                        span [list [list $n_low $n_high] [list $p_low $p_high]] \
                        li_span [list [list $rail_li [expr {$n_high + 0.08}]] [list [expr {$p_low - 0.08}] [expr {$height - $rail_li}]]] \
                        band [list $nfet_contact $pfet_contact] li [list $nfet_li $pfet_li] {
                    box [imsac::um $x1] [imsac::um [lindex $span 0]] [imsac::um $x2] [imsac::um [lindex $span 1]]
                    erase $contact
                    paint $diff
                    box [imsac::um $x1] [imsac::um [lindex $li_span 0]] [imsac::um $x2] [imsac::um [lindex $li_span 1]]
                    erase li
                    imsac::paint_rect $contact $x1 [lindex $band 0] $x2 [lindex $band 1]
                    imsac::paint_rect li $x1 [lindex $li 0] $x2 [lindex $li 1]
                }
            }
        }
    }
    # A widened node between two wide columns: its diffusion at their full
    # height, so that no notch narrower than diff/tap.3 stays between them.
    foreach before [lrange $items 0 end-2] node [lrange $items 1 end-1] after [lrange $items 2 end] {
        if {[dict get $node kind] ne "node" || [dict get $node left] == [dict get $node right]
            || [dict get $before kind] ne "gate" || ![dict get $before wide]
            || [dict get $after kind] ne "gate" || ![dict get $after wide]} continue
        lassign [device_rows $before] nfet_row pfet_row
        set x1 [expr {[dict get $before x] + $diff_end}]
        set x2 [expr {[dict get $after x] - $diff_end}]
        foreach layer {ndiffusion pdiffusion} row [list $nfet_row $pfet_row] {
            lassign $row y w
            imsac::paint_rect $layer [expr {$x1 - 0.01}] [expr {$y - $w / 2}] [expr {$x2 + 0.01}] [expr {$y + $w / 2}]
        }
    }
}

# The x of a node's li1 line from its nfet to its pfet contact, or "" for a
# node without one.
proc strip::line_x {node} {
    variable end_line
    set x [dict get $node x]
    switch -- [dict get $node mark] {
        * { return $x }
        > { return [expr {$x + ([lindex $end_line 0] + [lindex $end_line 1]) / 2.0}] }
        < { return [expr {$x - ([lindex $end_line 0] + [lindex $end_line 1]) / 2.0}] }
    }
    return ""
}

# Of a net's line levels, the one nearest y.
proc strip::nearest {levels y} {
    set best [lindex $levels 0]
    foreach level $levels {
        if {abs($level - $y) < abs($best - $y)} {
            set best $level
        }
    }
    return $best
}

# A met1 line through mcons at xs: 0.14 um wide, and 0.29 x 0.23 um round
# each mcon (m1.4, m1.5: 0.03 and 0.06 enclosure).
proc strip::met1_line {xs y} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    imsac::paint_rect metal1 [expr {$low - 0.145}] [expr {$y - 0.07}] [expr {$high + 0.145}] [expr {$y + 0.07}]
    set xs [lsort -real $xs]
    foreach x $xs next [lrange $xs 1 end] {
        # Two mcons closer than their pads and m1.2 share one pad: the
        # notch between two pads would be narrower than the rule.
        set right [expr {$next ne "" && $next - $x - 0.29 < [template::get met1_spacing] - 1e-9 ? $next : $x}]
        imsac::paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$right + 0.145}] [expr {$y + 0.115}]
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

# The strips must lie inside the cell, diffusion and li1 each half its
# spacing rule (diff/tap.3, li.3) from each side edge, so that any two cells
# abut.
proc strip::fits {items} {
    lassign [extent $items] diff_left diff_right li_left li_right
    set width $imsac::width
    set diff_half [expr {[template::get diff_spacing] / 2.0}]
    set li_half [expr {[template::get li1_spacing] / 2.0}]
    if {$diff_left < $diff_half - 1e-9 || $diff_right > $width - $diff_half + 1e-9
        || $li_left < $li_half - 1e-9 || $li_right > $width - $li_half + 1e-9} {
        error "strip: the strips span $diff_left..$diff_right (diffusion), $li_left..$li_right (li1), the cell 0..$width"
    }
}

# A whole cell of gate columns: frame, wells and rails, the strips placed
# from `start` with `gaps` between them and checked to fit, drawn (see
# draw, with its options), implants and the LEF properties.
proc strip::cell {folder strips start gaps lines pads jogs pins {options {}}} {
    imsac::begin $folder
    imsac::wells
    imsac::rails
    set items [place $strips $start $gaps]
    fits $items
    draw $items $lines $pads $jogs $pins $options
    imsac::logic_implants
    imsac::finish
}
