# The report of the sizing sweep (make sizing; issue 14, item 4): each
# point's figures, read back from its bench logs, the pick by the least
# D_cell x energy at sizing_pick_corner and the larger study load, and each
# point against the aim (the sky130hs cell's figures in the comparison
# table). The points and stages are flow/study/sizing.tcl's.
#
# usage: tclsh flow/study/sizing_report.tcl -run TEXT SIZING COMPARE_MD OUT CELL...
#   reads SIZING/<cell>/<point>/<corner>/imsac__<cell>.log (the base's
#   D_cell bench, as make compare runs it) and cpu.txt beside it (user and
#   system seconds), and the sky130hs and drawn rows of COMPARE_MD; writes
#   the report to OUT and prints each pick; "FAIL sizing report ..." and
#   exit 1 on any figure not read.

set here [file dirname [info script]]
source [file join $here sizing.tcl]
source [file join $here .. compare kit.tcl]
source [file join $here .. compare table.tcl]

# The point of the least product: rows is a list of {point product}.
proc sizing::pick {rows} {
    set best ""
    foreach row $rows {
        lassign $row point product
        if {$best eq "" || $product < [lindex $best 1]} {
            set best $row
        } elseif {$product == [lindex $best 1]} {
            error "points [lindex $best 0] and $point tie at $product"
        }
    }
    return [lindex $best 0]
}

proc sizing::report {args} {
    variable ::sizing_root
    if {[lindex $args 0] ne "-run" || [llength $args] < 6} {
        puts stderr "usage: tclsh flow/study/sizing_report.tcl -run TEXT SIZING COMPARE_MD OUT CELL..."
        exit 2
    }
    lassign $args - run dir compare_md out
    set cells [lrange $args 5 end]
    set corners [template::get corners]
    set pick_corner [template::get sizing_pick_corner]
    if {$pick_corner ni $corners} { fail "report: sizing_pick_corner $pick_corner is no corner of the template" }
    lassign [template::get study_output_loads] load1 load2
    set dcell_limit [template::get sizing_dcell_ratio]
    set energy_limit [template::get sizing_energy_ratio]
    if {[catch {compare_table::read_table $compare_md} reference]} { fail "report: $reference" }
    set inv [output_widths]
    # Today's strips: one nfet and one pfet width each (flow/magic/strip.tcl).
    set strip_text [fileutil::cat [file join $::sizing_root flow magic strip.tcl]]
    foreach kind {nfet pfet} {
        if {![regexp -line "^\\s*variable ${kind}_w (\\S+)\\s*\$" $strip_text -> strip($kind)] || ![string is double -strict $strip($kind)]} {
            fail "report: flow/magic/strip.tcl gives no ${kind}_w"
        }
    }
    set points [points]
    set cpu 0.0
    set runs 0
    set cpu_max 0.0
    set body ""
    set picks {}
    foreach cell $cells {
        if {$cell ni [cells]} { fail "report: no stages of $cell in flow/study/sizing.tcl" }
        set hs [dict get $compare_kit::counterparts $cell hs]
        set drawn imsac__[dict get [cells::read $cell] layout]
        set ref [dict create]
        foreach {key column} [list dcell "D_cell $pick_corner, $load2 pF (ns)" energy "energy $pick_corner (fJ)"] {
            foreach row [list $hs $drawn] {
                if {![dict exists $reference $row $column]} {
                    fail "report: $compare_md has no '$column' of $row"
                }
                dict set ref $row $key [lindex [dict get $reference $row $column] 0]
            }
        }
        # Every figure of every point, read back.
        set figures [dict create]
        set rows {}
        foreach point $points {
            foreach corner $corners {
                set folder [file join $dir $cell $point $corner]
                set log [file join $folder imsac__$cell.log]
                if {[catch {compare_table::bench $log $corner} values]} {
                    fail "report imsac__$cell $point $corner: $values"
                }
                dict set figures $point $corner $values
                set cpu_file [file join $folder cpu.txt]
                if {![file exists $cpu_file] || ![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} [fileutil::cat $cpu_file] -> user system]} {
                    fail "report imsac__$cell $point $corner: no user and system seconds in $cpu_file"
                }
                set seconds [expr {$user + $system}]
                set cpu [expr {$cpu + $seconds}]
                set cpu_max [expr {max($cpu_max, $seconds)}]
                incr runs
            }
            set product [expr {[dict get $figures $point $pick_corner dcell2] * [dict get $figures $point $pick_corner energy]}]
            lappend rows [list $point $product]
        }
        if {[catch {pick $rows} chosen]} { fail "report imsac__$cell: no pick: $chosen" }
        set chosen_widths [point_widths $chosen]
        set chosen_product [lindex [lsearch -index 0 -inline $rows $chosen] 1]
        lappend picks "pick imsac__$cell: $chosen (the least D_cell x energy at $pick_corner and $load2 pF: [format %.3f $chosen_product] ns fJ)"

        # The table.
        set ratio [expr {[template::get sizing_pfet_ratio]}]
        append body "\n## imsac__$cell\n\n"
        append body "Stages (the CDL's devices, by their source/drain nets): "
        set cdl [devices [fileutil::cat [file join $::sizing_root cells $cell imsac__$cell.cdl]]]
        set groups [dict create output {} carry {} sum {} held {}]
        foreach device $cdl { dict lappend groups [stage $cell $device] [dict get $device name] }
        append body [join [lmap {stage names} $groups {expr {$names eq "" ? [continue] : "$stage [join $names {, }]"}}] "; "]
        append body ".\n\n"
        append body "Reference, from the comparison table at $pick_corner and $load2 pF: $hs D_cell [format %.4f [dict get $ref $hs dcell]] ns, energy [format %.3f [dict get $ref $hs energy]] fJ; the drawn $drawn (every device as drawn) D_cell [format %.4f [dict get $ref $drawn dcell]] ns, energy [format %.3f [dict get $ref $drawn energy]] fJ.\n\n"
        set header "| point | carry n/p (um) | sum n/p (um) |"
        set rule "| --- | --- | --- |"
        foreach corner $corners {
            foreach load [list $load1 $load2] {
                append header " D_cell $corner, $load pF (ns) |"
                append rule " ---: |"
            }
        }
        foreach corner $corners {
            append header " energy $corner (fJ) |"
            append rule " ---: |"
        }
        foreach corner $corners {
            append header " input cap $corner (fF) |"
            append rule " ---: |"
        }
        append header " D_cell x energy (ns fJ) | D_cell / $hs | energy / $hs | aim | strips over the strip's widths (n + p, um) |"
        append rule " ---: | ---: | ---: | --- | ---: |"
        append body "$header\n$rule\n"
        set met {}
        foreach point $points {
            set widths [point_widths $point]
            set line "| $point[expr {$point eq $chosen ? " (pick)" : ""}] |"
            foreach stage {carry sum} {
                set n [dict get $widths $stage]
                append line " $n / [format %.4g [expr {$n * $ratio}]] |"
            }
            foreach corner $corners {
                foreach key {dcell1 dcell2} {
                    append line " [format %.4f [dict get $figures $point $corner $key]] |"
                }
            }
            foreach key {energy cin} format {%.3f %.3f} {
                foreach corner $corners {
                    append line " [format $format [dict get $figures $point $corner $key]] |"
                }
            }
            set dcell [dict get $figures $point $pick_corner dcell2]
            set energy [dict get $figures $point $pick_corner energy]
            set dcell_ratio [expr {$dcell / [dict get $ref $hs dcell]}]
            set energy_ratio [expr {$energy / [dict get $ref $hs energy]}]
            set misses {}
            if {$dcell_ratio > $dcell_limit} { lappend misses "D_cell over $dcell_limit x" }
            if {$energy_ratio > $energy_limit} { lappend misses "energy over $energy_limit x" }
            set aim [expr {$misses eq "" ? "met" : "missed: [join $misses {, }]"}]
            if {$misses eq ""} { lappend met $point }
            # One device height per strip: its widest device's.
            set widest_n [expr {max([dict get $inv nfet], [dict get $widths carry], [dict get $widths sum])}]
            set widest_p [expr {max([dict get $inv pfet], [dict get $widths carry] * $ratio, [dict get $widths sum] * $ratio)}]
            set over [expr {max(0, $widest_n - $strip(nfet)) + max(0, $widest_p - $strip(pfet))}]
            append line " [format %.3f [expr {$dcell * $energy}]] | [format %.3f $dcell_ratio] | [format %.3f $energy_ratio] | $aim | [format %.2f $over] |"
            append body "$line\n"
        }
        # Each width of the pick beside the other widths of its stage, the
        # other stage held at the pick's.
        append body "\nThe pick: **$chosen**, the least D_cell x energy at $pick_corner and $load2 pF. Each of its widths against the others of its stage, the other stage at the pick's:\n\n"
        foreach stage {carry sum} other {sum carry} {
            set held [dict get $chosen_widths $other]
            set alternatives {}
            foreach w [template::get sizing_nfet_widths] {
                set point [expr {$stage eq "carry" ? "carry${w}_sum$held" : "carry${held}_sum$w"}]
                lappend alternatives "$w: [format %.3f [lindex [lsearch -index 0 -inline $rows $point] 1]]"
            }
            set widths_swept [template::get sizing_nfet_widths]
            set w [dict get $chosen_widths $stage]
            set edge [expr {$w == [lindex $widths_swept end] ? "; the largest width swept, wider was not run"
                : $w == [lindex $widths_swept 0] ? "; the smallest width swept, narrower was not run" : ""}]
            append body "- $stage nfet $w um (pfet [format %.4g [expr {$w * $ratio}]] um), $other at $held: D_cell x energy (ns fJ) at [join $alternatives {, }]$edge.\n"
        }
        append body "\nPoints that meet both aims: [expr {$met eq "" ? "none of the [llength $points]" : [join $met {, }]}].\n"
    }
    set f [open $out w]
    puts $f "# Sizing of the adders' inner stages"
    puts $f ""
    puts $f "Run: $run. Written by `flow/study/sizing_report.tcl`; [llength $cells] cells, [llength $points] points each, $runs ngspice runs, [format %.1f $cpu] CPU seconds of ngspice (user and system, by /usr/bin/time; the longest run [format %.1f $cpu_max] s)."
    puts $f ""
    puts $f "Each point is the library cell's re-simulation extraction (Magic, coupling kept) with the widths of its carry-stage, sum-stage and output devices substituted: the drawn layout's extraction with widths substituted, not a redraw at each width. A changed device's ad and as scale with W; of its pd and ps, the part along the channel (2 x area / W) is held and the rest (across the channel) scales with W. Coupling and wiring capacitances stay as extracted at the drawn widths, and no device moves."
    puts $f ""
    puts $f "Points: carry-stage and sum-stage nfets each at [join [template::get sizing_nfet_widths] {, }] um, each stage's pfets [template::get sizing_pfet_ratio] times its nfets; the output inverters at imsac__inv_1's [dict get $inv nfet] / [dict get $inv pfet] um in every point. Devices in no stage are held as drawn."
    puts $f ""
    puts $f "Figures: the base's hand-written D_cell bench as `make compare` runs it (flow/compare/deck.tcl, then char/resim_deck.tcl with the corner's header), one ngspice run per point and corner in a folder of its own, one thread; every figure read back by the comparison table's reader (flow/compare/table.tcl): D_cell at input transition [template::get study_input_transition] ns and loads $load1 and $load2 pF, energy per output transition, input capacitance, at each of [join $corners {, }]."
    puts $f ""
    puts $f "The pick: the least D_cell x energy at $pick_corner and $load2 pF (D_cell in ns, energy in fJ). All points stand on the same sites: a width changes the share of the row's height the strips take, not the cell's width. Aim (issue 14, item 4): D_cell at $pick_corner and $load2 pF at most $dcell_limit times the sky130hs cell's and energy at most $energy_limit times its, both from the comparison table (reports/compare.md)."
    puts $f ""
    puts $f "Fit in the row: the generator (flow/magic/strip.tcl) draws a gate column at the strip's widths, nfet $strip(nfet) um and pfet $strip(pfet) um, or as a wide column at the template's wide widths ([template::get wide_nfet_width] / [template::get wide_pfet_width] um), which reaches from the strip's inner edge towards the rail and leaves the gap between the strips its height. A width between the two is not drawn: the last column gives the height a point's strips would take over the strip's widths, each strip at the width of its widest device, out of the gap."
    puts -nonewline $f $body
    close $f
    foreach line $picks { puts $line }
    puts "sizing report: $runs runs read, [format %.1f $cpu] CPU seconds, written to $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::report {*}$argv
}
