# imsac characterizer, one cell's data at one corner: reads the cell's
# ngspice runs (char/deck.tcl wrote their decks, char/run.tcl ran them, each
# a make target of its own) and writes the cell's Liberty data as a Tcl
# dict (see char/write_liberty.tcl), which char/merge.tcl merges with the
# other cells' into the library's Liberty file.
#
# usage: tclsh char/characterize.tcl ?-transitions NS? ?-loads PF? ?-step NS? CORNER CELL RUN_DIR DATA
#   RUN_DIR   holds <pin>/tran.log, one per related pin (char/deck.tcl
#             pins), and leakage/leakage.log
#   DATA      gets the cell's data
#   -transitions, -loads  the index the runs were written for (char/deck.tcl)
#
# What is taken from the runs (the Liberty header repeats it):
# - Each timing group (related pin, output, sense) is, entry by entry, the
#   worst (largest) value over the side states that give that sense,
#   separately for cell_rise, cell_fall, rise_transition and
#   fall_transition (char::worst_over_states). An output whose sense depends
#   on the side state (the adders' SUM) gets one positive_unate and one
#   negative_unate group per related pin, as the kit's sky130_fd_sc_hd__fa_1.
# - Internal energy per output edge: the energy drawn from the instance's
#   supply (VPWR and VPB) over the edge window minus half of each switching
#   output's load C*V^2 (the share that STA counts as switching energy),
#   split evenly among the outputs that switch on that edge, so that an
#   edge that switches two outputs is not counted twice. One internal_power
#   group per related pin and output, as the kit writes it: the mean over
#   every side state in which the related pin switches the output (both
#   senses), the energy an edge costs on average when the side states are
#   equally likely; a worst state would overstate the power that a power
#   analysis sums over many edges. The supply current after the outputs
#   settle (leakage, and a tail of inner nodes that settle slowly through
#   subthreshold currents, tens of nA at ss) counts up to the window's end
#   and not after it: between a window of 2.2 ns and one of 10 ns, ha_1's
#   energy at ss differs by about 1.4e-4 pJ.
# - Input capacitance of a pin: the charge drawn from its input source over
#   a whole input edge window (from rest to rest) over the supply, at the
#   middle index point; rise_capacitance for the rising input,
#   fall_capacitance for the falling one, each the largest over the side
#   states in which the pin switches an output (the worst load for the
#   stage that drives it, as the timing groups take the worst state), and
#   capacitance their mean. A comment in each pin group names the states.
# - Leakage: cell_leakage_power is the mean over the input states.
# Every switching output must settle within char_settled_fraction of the
# supply to its rail before each edge window ends, or the cell fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char deck.tcl]
source [file join $root flow check ngspice_log.tcl]

# Entry by entry, the largest of several tables (flat lists of equal
# length): the worst side state at each index point.
proc char::worst_over_states {tables} {
    set worst [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set worst [lmap a $worst b $table {expr {max($a, $b)}}]
    }
    return $worst
}

# Entry by entry, the mean of several tables.
proc char::mean_over_states {tables} {
    set sum [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set sum [lmap a $sum b $table {expr {$a + $b}}]
    }
    return [lmap a $sum {expr {$a / [llength $tables]}}]
}

# The values an ngspice log reports: dict of "CHAR ..." keys to numbers.
# Any error, warning or failed measurement fails the cell.
proc char::read_log {corner log} {
    if {![file exists $log]} {
        fail "$corner: no ngspice log $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    set problems [lrange [ngspice_log::problems $text] 0 9]
    if {[llength $problems] > 0} {
        fail "$corner: ngspice reported (log $log):\n[join $problems \n]"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "CHAR *" $line]} continue
        set fields [lrange $line 1 end]
        set value [lindex $fields end]
        if {![string is double -strict $value]} {
            fail "$corner: no value for '[lrange $fields 0 end-1]' (log $log)"
        }
        dict set values [lrange $fields 0 end-1] $value
    }
    return $values
}

proc char::value {corner values key} {
    if {![dict exists $values $key]} {
        fail "$corner: ngspice gave no '$key'"
    }
    return [dict get $values $key]
}

# The Liberty data of cell NAME at one corner from the measured values
# (see write_liberty.tcl). INSTANCES: a list of dicts n and the fields of
# logic::states; STATES: the leakage states {when n}.
proc char::results {corner name instances states values} {
    set supply [dict get [template::get corner_$corner] supply]
    set settle_limit [expr {[template::get char_settled_fraction] * $supply}]
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    set middle [middle]
    set data [dict create]
    foreach state $states {
        lassign $state when n
        # W to nW
        dict set data leakage $when [expr {[value $corner $values [list leakage $n]] * 1e9}]
    }
    # Per instance: its tables by {output table}, and the input capacitance.
    set measured [dict create]
    foreach instance $instances {
        set n [dict get $instance n]
        set outputs [dict get $instance outputs]
        set tables [dict create]
        for {set i 0} {$i < [llength $transitions]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set load [expr {[lindex $loads $j] * 1e-12}]
                foreach edge {1 2} {
                    set get [list apply {{corner values prefix quantity pin} {
                        char::value $corner $values [list {*}$prefix $quantity $pin]
                    }} $corner $values [list point $i $j $n $edge]]
                    set energy [expr {-$supply * [{*}$get supply_charge -]
                        - [dict size $outputs] * 0.5 * $load * $supply * $supply}]
                    dict for {pin sense} $outputs {
                        set out_dir [lindex [directions $sense] [expr {$edge - 1}]]
                        set rail [expr {$out_dir eq "rise" ? $supply : 0.0}]
                        set settled [{*}$get settled $pin]
                        if {abs($settled - $rail) > $settle_limit} {
                            fail "$corner: imsac__$name $pin (instance $n) at $settled V, not settled to $rail V before the edge window ends (index $i $j)"
                        }
                        # s to ns, J to pJ
                        dict lappend tables [list $pin cell_$out_dir] [expr {[{*}$get delay $pin] * 1e9}]
                        dict lappend tables [list $pin ${out_dir}_transition] [expr {[{*}$get transition $pin] * 1e9}]
                        dict lappend tables [list $pin ${out_dir}_power] [expr {$energy / [dict size $outputs] * 1e12}]
                    }
                    if {[list $i $j] eq $middle} {
                        # C to pF over V: charge into the pin, positive on both edges.
                        set charge [{*}$get input_charge -]
                        set cap [expr {($edge == 1 ? -$charge : $charge) / $supply * 1e12}]
                        if {$cap <= 0} {
                            fail "$corner: imsac__$name pin [dict get $instance related_pin]: input charge of the wrong sign ($charge C)"
                        }
                        dict set measured $n [expr {$edge == 1 ? "rise_capacitance" : "fall_capacitance"}] $cap
                    }
                }
            }
        }
        dict set measured $n tables $tables
    }

    set cell [cells::read $name]
    # Timing: the worst side state of each group, table by table.
    set timing {}
    foreach group [logic::groups $cell] {
        set related [dict get $group related_pin]
        set pin [dict get $group pin]
        set state_tables [lmap instance $instances {
            expr {[dict get $instance related_pin] eq $related && [dict get $instance side] in [dict get $group sides]
                ? [dict get $measured [dict get $instance n] tables] : [continue]}
        }]
        if {[llength $state_tables] != [llength [dict get $group sides]]} {
            fail "$corner: imsac__$name $related -> $pin [dict get $group sense]: [llength $state_tables] measured side states, [llength [dict get $group sides]] in the logic"
        }
        set tables [dict create]
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            dict set tables $table [worst_over_states [lmap t $state_tables {dict get $t [list $pin $table]}]]
        }
        lappend timing [dict create related_pin $related pin $pin \
            sense [dict get $group sense] tables $tables]
    }
    dict set data timing $timing
    # Internal power: the mean over every side state that switches the
    # output; input capacitance: the largest over the side states, rise
    # and fall each, with the state that gives it.
    foreach related [dict get $cell inputs] {
        set switching [lmap instance $instances {
            expr {[dict get $instance related_pin] eq $related ? $instance : [continue]}
        }]
        if {[llength $switching] == 0} continue
        foreach {pin function} [dict get $cell outputs] {
            set state_tables [lmap instance $switching {
                expr {[dict exists $instance outputs $pin] ? [dict get $measured [dict get $instance n] tables] : [continue]}
            }]
            if {[llength $state_tables] == 0} continue
            foreach table {rise_power fall_power} {
                dict set data power $pin $related $table \
                    [mean_over_states [lmap t $state_tables {dict get $t [list $pin $table]}]]
            }
        }
        foreach key {rise_capacitance fall_capacitance} {
            set caps [lmap instance $switching {
                dict get $measured [dict get $instance n] $key
            }]
            set cap [lindex [worst_over_states [lmap c $caps {list $c}]] 0]
            set state [lindex $switching [lsearch -exact -real $caps $cap]]
            dict set data pins $related $key $cap
            dict set data pins $related ${key}_when [logic::when [dict get $state side]]
        }
    }
    return $data
}

proc char::data_main {argv} {
    set usage "usage: tclsh char/characterize.tcl ?-transitions NS? ?-loads PF? ?-step NS? CORNER CELL RUN_DIR DATA"
    set argv [options $argv 4 $usage partial]
    if {[llength $argv] != 4} {
        puts stderr $usage
        exit 2
    }
    lassign $argv corner name run_dir path
    set cell [cell $name]
    set instances {}
    set values [dict create]
    foreach run [runs $cell] {
        lassign $run related states n
        foreach state $states {
            lappend instances [dict merge $state [dict create n $n]]
            incr n
        }
        set values [dict merge $values [read_log $corner [file join $run_dir $related tran.log]]]
    }
    set values [dict merge $values [read_log $corner [file join $run_dir leakage leakage.log]]]
    set data [results $corner $name $instances [leakage_states $cell] $values]
    # The index it was measured on, which char/merge.tcl checks.
    dict set data index [list [template::get char_input_transitions] [template::get char_output_loads]]
    write_file $path "$data\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::data_main $argv
}
