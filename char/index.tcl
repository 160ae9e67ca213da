# The characterization index of the template (char_input_transitions x
# char_output_loads), checked before any run and by `tclsh char/index.tcl`.
# Each axis must:
# - ascend strictly (a Liberty index; the writer and the worst-arc report
#   take the last point as the largest);
# - hold at least min_points points (the kit's sky130_fd_sc_hd index is 7x7);
# - end exactly at its sign-off limit (max_transition, max_capacitance), so
#   that the Liberty's limits are points of its tables;
# - be a geometric series from its first to its last point, as the kit
#   spaces its own, each point within rounding of it (4 significant digits);
# and the Verilog delay point (verilog_delay_transition/load) must be on it.

namespace eval index {
    variable min_points 7
    # Rounding to 4 significant digits moves a point by at most half a unit
    # of its 4th digit: at most 5e-4 of its value.
    variable rounding 5e-4
    variable axes {
        char_input_transitions max_transition  verilog_delay_transition
        char_output_loads      max_capacitance verilog_delay_load
    }
}

# Problems of one axis: a list of messages, empty if it holds.
proc index::axis_problems {key limit_key point_key} {
    variable min_points
    variable rounding
    set index [template::get $key]
    set limit [template::get $limit_key]
    set point [template::get $point_key]
    foreach value $index {
        if {![string is double -strict $value] || $value <= 0} {
            return [list "template $key holds '$value', not a positive number"]
        }
    }
    if {$index ne [lsort -real -increasing -unique $index]} {
        return [list "template $key must ascend strictly (a Liberty index): $index"]
    }
    set problems {}
    set count [llength $index]
    if {$count < $min_points} {
        lappend problems "template $key has $count points, fewer than the kit's $min_points"
    }
    if {[lindex $index end] != $limit} {
        lappend problems "template $key ends at [lindex $index end], not at $limit_key $limit"
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    for {set k 1} {$k < $count - 1} {incr k} {
        set series [expr {$first * ($last / $first) ** (double($k) / ($count - 1))}]
        set value [lindex $index $k]
        if {abs($value / $series - 1) > $rounding} {
            lappend problems [format "template %s point %d is %s, not the geometric series' %.6g (within %g of it)" \
                $key $k $value $series $rounding]
        }
    }
    if {[lsearch -exact -real $index $point] < 0} {
        lappend problems "template $point_key $point is not a point of $key"
    }
    return $problems
}

# Problems of both axes.
proc index::problems {} {
    variable axes
    set problems {}
    foreach {key limit_key point_key} $axes {
        lappend problems {*}[axis_problems $key $limit_key $point_key]
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. tech template.tcl]
    set failed 0
    foreach {key limit_key point_key} $index::axes {
        set problems [index::axis_problems $key $limit_key $point_key]
        set index [template::get $key]
        if {[llength $problems] == 0} {
            puts [format "ok index %s: %d points, %s to %s (%s), ratio %.4f, holds %s %s" \
                $key [llength $index] [lindex $index 0] [lindex $index end] $limit_key \
                [expr {([lindex $index end] / [lindex $index 0]) ** (1.0 / ([llength $index] - 1))}] $point_key [template::get $point_key]]
        }
        foreach problem $problems {
            puts "FAIL index $key: $problem"
            set failed 1
        }
    }
    if {$failed} {
        exit 1
    }
    puts "PASS index: both axes of the characterization index hold"
}
