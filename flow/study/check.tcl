# The study table's D_cell against an independent simulation: each variant's
# hand-written D_cell bench (cells/<dcell>/dcell.sp), as make compare ran it
# on the re-simulation's own extraction at each corner (its log, read here;
# flow/compare/deck.tcl and char/resim_deck.tcl wrote the deck). ngspice
# takes the largest delay and prints every delay with its arc.
# The limit is study_check_abs_time (ns), small enough to decide the study's
# pick:
# - each D_cell of the table lies within it of the bench's;
# - the arc the table names as setting D_cell is one whose bench delay lies
#   within the limit of the bench's worst (two arcs closer than the limit
#   are not told apart);
# - for the variants of one base, taken in pairs, the difference
#   D(first) - D(second) in the table lies within it of the bench's, with
#   the same sign (the pick takes the lower D_cell).
# Every row of the table is checked at every corner of the template. The
# bench's input transition and loads must be the template's study points,
# and ngspice's temperature and supply those of the corner's name; the log
# must give D_cell over as many delays as the bench gathers at each load
# (its own count: 36 for a full adder, 12 for a half adder).
#
# usage: tclsh flow/study/check.tcl TABLE CORNER VARIANT LOG ?CORNER VARIANT LOG ...?
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]
source [file join $here .. compare kit.tcl]
source [file join $here .. check ngspice_log.tcl]
source [file join $here .. .. char corner_name.tcl]
package require fileutil

namespace eval study_check {
    variable failed 0
}

proc study_check::fail {message} {
    variable failed
    puts "FAIL study-check $message"
    set failed 1
}

# D_cell columns of the table and the arc column after each: dict variant ->
# corner -> load -> {value arc}, and the variants in the table's order.
proc study_check::table {path} {
    set text [fileutil::cat $path]
    set columns {}
    set values [dict create]
    set order {}
    foreach line [split $text \n] {
        if {![string match "|*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "variant"} {
            set columns $cells
            continue
        }
        if {$columns eq "" || [string match ---* [lindex $cells 0]]} continue
        lappend order [lindex $cells 0]
        foreach cell $cells column $columns arc [lrange $cells 1 end] arc_column [lrange $columns 1 end] {
            if {[regexp {^D_cell (\S+), (\S+) pF \(ns\)$} $column -> corner load]} {
                if {![string is double -strict $cell]} {
                    error "$path: '$cell' in column '$column' of [lindex $cells 0] is not a number"
                }
                if {$arc_column ne "arc" || $arc eq ""} {
                    error "$path: no arc after column '$column' of [lindex $cells 0]"
                }
                dict set values [lindex $cells 0] $corner $load [list $cell $arc]
            }
        }
    }
    if {[dict size $values] == 0} {
        error "$path holds no D_cell row"
    }
    return [list $values $order]
}

# The bench's study points: its .param line (ns and pF).
proc study_check::bench_points {path} {
    set text [fileutil::cat $path]
    if {![regexp -line {^\.param tr=([0-9.]+)n cl1=([0-9.]+)f cl2=([0-9.]+)f\s*$} $text -> tr cl1 cl2]} {
        error "$path has no line '.param tr=...n cl1=...f cl2=...f'"
    }
    return [list $tr [expr {$cl1 / 1000.0}] [expr {$cl2 / 1000.0}]]
}

# The bench's delay count at each load: the measurements its `compose
# delaysK values ...` line gathers, which its echo line must state, so that
# the log's "DCELL clK ... of N delays" shows that all of them were taken.
proc study_check::bench_delays {path} {
    set text [fileutil::cat $path]
    set counts {}
    foreach k {1 2} {
        if {![regexp -line "^compose delays$k values (.+)$" $text -> values]} {
            error "$path has no line 'compose delays$k values ...'"
        }
        set count [llength $values]
        if {![regexp -line "^echo \"DCELL cl$k \\$&dcell$k of (\\d+) delays\"\\s*$" $text -> stated]} {
            error "$path has no line 'echo \"DCELL cl$k \$&dcell$k of N delays\"'"
        }
        if {$stated != $count} {
            error "$path composes $count delays at cl$k and states $stated"
        }
        lappend counts $count
    }
    return $counts
}

# The bench's delay of each arc at load K from its log (ARC lines: one per
# delay, the largest taken where an arc has several), the largest of which
# must be the bench's D_cell (SECONDS): dict arc -> seconds, or an error.
proc study_check::arc_delays {text k seconds} {
    set delays [dict create]
    foreach line [regexp -all -inline -line "^ARC cl$k\\M.*$" $text] {
        if {![regexp {^ARC cl\d \S+ (\S+->\S+ \S+ cell_(?:rise|fall)) (\S+)\s*$} $line -> arc value]
                || ![string is double -strict $value]} {
            error "the bench printed '$line', not 'ARC clK NAME RELATED->OUTPUT SENSE cell_rise|cell_fall SECONDS'"
        }
        if {![dict exists $delays $arc] || $value > [dict get $delays $arc]} {
            dict set delays $arc $value
        }
    }
    if {[dict size $delays] == 0} {
        error "the bench printed no arc's delay"
    }
    set largest [tcl::mathfunc::max {*}[dict values $delays]]
    if {$largest != $seconds} {
        error "the bench's largest arc delay $largest s is not its D_cell $seconds s"
    }
    return $delays
}

proc study_check::sign {x} {
    expr {$x > 0 ? 1 : ($x < 0 ? -1 : 0)}
}

proc study_check::main {argv} {
    variable failed
    if {[llength $argv] < 4 || ([llength $argv] - 1) % 3 != 0} {
        puts stderr "usage: tclsh flow/study/check.tcl TABLE CORNER VARIANT LOG ?...?"
        exit 2
    }
    set table_path [lindex $argv 0]
    if {[catch {table $table_path} result]} {
        fail "table: $result"
        exit 1
    }
    lassign $result table order
    set loads [template::get study_output_loads]
    set limit [template::get study_check_abs_time]
    set compared [lmap name [concat {*}[lmap base [compare_kit::bases] {compare_kit::imsac_cells $base}]] {string cat imsac__ $name}]
    set given [dict create]
    foreach {corner variant log} [lrange $argv 1 end] {
        dict set given imsac__$variant $corner 1
    }
    foreach row $order {
        foreach corner [template::get corners] {
            if {![dict exists $given $row $corner]} {
                fail "$corner $row: the table's row has no bench log at this corner"
            }
        }
    }
    # D_cell of the table and of the bench, each read: dict variant ->
    # corner -> load -> {table bench} (ns).
    set read [dict create]
    set checked 0
    foreach {corner variant log} [lrange $argv 1 end] {
        set where "$corner imsac__$variant"
        if {[catch {cells::read $variant} cell]} {
            fail "$where: $cell"
            continue
        }
        if {"imsac__$variant" ni $compared} {
            fail "$where: not a row of the comparison (flow/compare/kit.tcl), whose run of the D_cell bench this check reads"
            continue
        }
        set bench_path [file join $cells::root cells [dict get $cell dcell] dcell.sp]
        if {[catch {bench_points $bench_path} points]} {
            fail "$where: bench: $points"
            continue
        }
        lassign $points tr cl1 cl2
        if {[catch {bench_delays $bench_path} counts]} {
            fail "$where: bench: $counts"
            continue
        }
        if {abs($tr - [template::get study_input_transition]) > 1e-9
                || [llength $loads] != 2 || abs($cl1 - [lindex $loads 0]) > 1e-9 || abs($cl2 - [lindex $loads 1]) > 1e-9} {
            fail "$where: bench $bench_path holds transition $tr ns and loads $cl1 $cl2 pF, the template's study points are [template::get study_input_transition] ns and $loads pF"
            continue
        }
        if {[catch {corner_name::parse $corner} conditions]} {
            fail "$where: $conditions"
            continue
        }
        if {![file exists $log]} {
            fail "$where: ngspice log $log is missing"
            continue
        }
        set text [fileutil::cat $log]
        set problems [ngspice_log::problems $text]
        if {[llength $problems] > 0} {
            fail "$where: ngspice reported: [lindex $problems 0]"
            continue
        }
        set ran 1
        foreach {name expected} [list deck_temperature [dict get $conditions temperature] deck_supply [dict get $conditions supply]] {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || abs($value - $expected) > 1e-6 * max(1.0, abs($expected))} {
                fail "$where: ngspice ran at $name [expr {[info exists value] ? $value : "(not read)"}], the corner's name gives $expected"
                set ran 0
            }
        }
        if {!$ran} continue
        if {![dict exists $table imsac__$variant $corner]} {
            fail "$where: the table has no D_cell of imsac__$variant at $corner"
            continue
        }
        foreach k {1 2} load $loads count $counts {
            if {![regexp -line "^DCELL cl$k (\\S+) of $count delays\\s*$" $text -> seconds] || ![string is double -strict $seconds]} {
                fail "$where: the bench printed no D_cell over $count delays at load $load pF"
                continue
            }
            set bench_value [expr {$seconds * 1e9}]
            set load_key [lsearch -inline -real [dict keys [dict get $table imsac__$variant $corner]] $load]
            if {$load_key eq ""} {
                fail "$where: the table has no D_cell at $load pF"
                continue
            }
            lassign [dict get $table imsac__$variant $corner $load_key] table_value table_arc
            dict set read imsac__$variant $corner $load [list $table_value $bench_value]
            set difference [expr {abs($table_value - $bench_value)}]
            set held 1
            if {$difference > $limit} {
                fail [format "%s: D_cell at %s pF: table %.4f ns, bench %.5f ns, difference %.5f > limit %.5f" \
                    $where $load $table_value $bench_value $difference $limit]
                set held 0
            }
            # The table's arc must be one the bench finds worst to within
            # the limit: two arcs closer than that are one to this check.
            if {[catch {arc_delays $text $k $seconds} arcs]} {
                fail "$where: D_cell at $load pF: $arcs"
                set held 0
            } else {
                set bench_arc [lindex [dict keys $arcs] [lsearch -exact -real [dict values $arcs] $seconds]]
                if {![dict exists $arcs $table_arc]} {
                    fail "$where: D_cell at $load pF: the table names arc '$table_arc', of which the bench printed no delay (its worst is '$bench_arc')"
                    set held 0
                } elseif {($seconds - [dict get $arcs $table_arc]) * 1e9 > $limit} {
                    fail [format "%s: D_cell at %s pF: the table names arc '%s', whose bench delay %.5f ns is %.5f ns below the bench's worst '%s' (limit %.5f)" \
                        $where $load $table_arc [expr {[dict get $arcs $table_arc] * 1e9}] \
                        [expr {($seconds - [dict get $arcs $table_arc]) * 1e9}] $bench_arc $limit]
                    set held 0
                }
            }
            if {$held} {
                puts [format "ok   study-check %s: D_cell at %s pF: table %.4f ns, bench %.5f ns, arc %s" $where $load $table_value $bench_value $bench_arc]
                incr checked
            }
        }
    }
    # Each pair of variants of one base, in the table's order, at each
    # corner and load where both were read.
    set pairs 0
    foreach first $order {
        foreach second [lrange $order [expr {[lsearch -exact $order $first] + 1}] end] {
            set bases [lmap row [list $first $second] {
                if {[catch {cells::definition [regsub {^imsac__} $row {}]} definition]} { set definition {} }
                expr {[dict exists $definition variant_of] ? [dict get $definition variant_of] : ""}
            }]
            if {[lindex $bases 0] eq "" || [lindex $bases 0] ne [lindex $bases 1]} continue
            foreach corner [template::get corners] {
                foreach load $loads {
                    if {![dict exists $read $first $corner $load] || ![dict exists $read $second $corner $load]} continue
                    lassign [dict get $read $first $corner $load] table_first bench_first
                    lassign [dict get $read $second $corner $load] table_second bench_second
                    set table_difference [expr {$table_first - $table_second}]
                    set bench_difference [expr {$bench_first - $bench_second}]
                    set what [format "%s %s: D(%s) - D(%s) at %s pF: table %+.4f ns, bench %+.5f ns" \
                        $corner [lindex $bases 0] $first $second $load $table_difference $bench_difference]
                    if {abs($table_difference - $bench_difference) > $limit} {
                        fail [format "%s, difference %.5f > limit %.5f" $what [expr {abs($table_difference - $bench_difference)}] $limit]
                    } elseif {[sign $table_difference] != [sign $bench_difference]} {
                        fail "$what: the signs differ"
                    } else {
                        puts "ok   study-check $what"
                        incr pairs
                    }
                }
            }
        }
    }
    if {$failed} { exit 1 }
    puts [format "PASS study-check: %d D_cell values and their arcs, %d differences between variants, within %.5f ns of the bench" $checked $pairs $limit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study_check::main $argv
}
