# The study table's D_cell against an independent simulation: each variant's
# hand-written D_cell bench (cells/<base>/dcell.sp) on the re-simulation's
# own extraction, with the corner's conditions read from its name
# (char/resim_deck.tcl), run in ngspice; ngspice takes the largest delay.
# Each D_cell of the table must lie within the re-simulation tolerance
# (the larger of resim_rel of the bench's value and resim_abs_time) of it.
# The bench's input transition and loads must be the template's study
# points, and ngspice's temperature and supply those of the corner's name;
# the log must give D_cell over as many delays as the bench gathers at each
# load (its own count: 36 for a full adder, 12 for a half adder).
#
# usage: tclsh flow/study/check.tcl TABLE CORNER VARIANT LOG ?CORNER VARIANT LOG ...?
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]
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

# D_cell columns of the table: dict variant -> corner -> load -> value.
proc study_check::table {path} {
    set text [fileutil::cat $path]
    set columns {}
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "|*" $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "variant"} {
            set columns $cells
            continue
        }
        if {$columns eq "" || [string match ---* [lindex $cells 0]]} continue
        foreach cell $cells column $columns {
            if {[regexp {^D_cell (\S+), (\S+) pF \(ns\)$} $column -> corner load]} {
                if {![string is double -strict $cell]} {
                    error "$path: '$cell' in column '$column' of [lindex $cells 0] is not a number"
                }
                dict set values [lindex $cells 0] $corner $load $cell
            }
        }
    }
    if {[dict size $values] == 0} {
        error "$path holds no D_cell row"
    }
    return $values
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

proc study_check::main {argv} {
    variable failed
    if {[llength $argv] < 4 || ([llength $argv] - 1) % 3 != 0} {
        puts stderr "usage: tclsh flow/study/check.tcl TABLE CORNER VARIANT LOG ?...?"
        exit 2
    }
    set table_path [lindex $argv 0]
    if {[catch {table $table_path} table]} {
        fail "table: $table"
        exit 1
    }
    set loads [template::get study_output_loads]
    set checked 0
    foreach {corner variant log} [lrange $argv 1 end] {
        set where "$corner imsac__$variant"
        if {[catch {cells::read $variant} cell]} {
            fail "$where: $cell"
            continue
        }
        set bench [file join $cells::root cells [dict get $cell dcell] dcell.sp]
        if {[catch {bench_points $bench} points]} {
            fail "$where: bench: $points"
            continue
        }
        lassign $points tr cl1 cl2
        if {[catch {bench_delays $bench} counts]} {
            fail "$where: bench: $counts"
            continue
        }
        if {abs($tr - [template::get study_input_transition]) > 1e-9
                || [llength $loads] != 2 || abs($cl1 - [lindex $loads 0]) > 1e-9 || abs($cl2 - [lindex $loads 1]) > 1e-9} {
            fail "$where: bench $bench holds transition $tr ns and loads $cl1 $cl2 pF, the template's study points are [template::get study_input_transition] ns and $loads pF"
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
        foreach {name expected} [list deck_temperature [dict get $conditions temperature] deck_supply [dict get $conditions supply]] {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || abs($value - $expected) > 1e-6 * max(1.0, abs($expected))} {
                fail "$where: ngspice ran at $name [expr {[info exists value] ? $value : "(not read)"}], the corner's name gives $expected"
                continue
            }
        }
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
            set table_value [dict get $table imsac__$variant $corner $load_key]
            set limit [expr {max([template::get resim_rel] * $bench_value, [template::get resim_abs_time])}]
            set difference [expr {abs($table_value - $bench_value)}]
            if {$difference > $limit} {
                fail [format "%s: D_cell at %s pF: table %.4f ns, bench %.4f ns, difference %.4f > limit %.4f" \
                    $where $load $table_value $bench_value $difference $limit]
            } else {
                puts [format "ok   study-check %s: D_cell at %s pF: table %.4f ns, bench %.4f ns" $where $load $table_value $bench_value]
                incr checked
            }
        }
    }
    if {$failed} { exit 1 }
    puts "PASS study-check: $checked D_cell values within tolerance of the bench"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study_check::main $argv
}
