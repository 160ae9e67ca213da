# imsac characterizer, its decks: one transient deck per corner, cell and
# related pin, one leakage deck per corner and cell, each run by make as a
# target of its own (flow/mk/char.mk: char/run.tcl runs one deck). The
# procedures shared by the steps after it (char/characterize.tcl, one
# cell's data from its runs; char/merge.tcl, the library's Liberty) are
# here too.
#
# usage: tclsh char/deck.tcl ?-transitions NS? ?-loads PF? ?-step NS? tran CORNER CELL PIN PEX_DIR DECK
#        tclsh char/deck.tcl ?-transitions NS? ?-loads PF? leakage CORNER CELL PEX_DIR DECK
#        tclsh char/deck.tcl pins CELL...
#   PEX_DIR   holds imsac__<cell>.pex.spice (make pex)
#   pins      prints CELL:PIN for each related pin of each cell that has a
#             transient deck (one that switches an output), for make
#   -transitions, -loads  an index of some of the template's index points
#             instead of the whole (the study's); each must be a point of
#             char_input_transitions or char_output_loads
#   -step     the largest time step, ns, at most (the study's, which must
#             resolve its check's limit); the per-point rule otherwise
#
# What is measured (the Liberty header repeats it):
# - One run per corner, cell and related pin. It holds one instance per
#   side state (values of the other inputs) in which the related pin
#   switches an output (char/logic.tcl), each with its own supply source,
#   input source and a load of the index point on every output; one
#   instance measures every output that switches in its state (in the
#   adder's states B != CIN, A switches both SUM and COUT). The input is a
#   linear ramp whose 20-80% time (template char_slew_low/high) is the
#   index's input transition.
# - Two transient runs per index point (input transition x output load),
#   set with alterparam and reset in one ngspice session, since loading the
#   kit's models takes most of a run: edge 1, the input rising, and edge 2,
#   the input falling, each from the DC operating point of its first state
#   (so that no inner node carries charge left from the other edge). Each
#   index point has its own edge time, stop time and largest time step
#   (char::point_times), from its input transition and load.
# - Delays at char_delay_threshold % of the supply, transitions between
#   char_slew_low and char_slew_high % (slew_derate_from_library 1.0).
# - Leakage: power drawn from the supply at the DC operating point, one
#   instance per input state, in a run of its own per corner and cell (an
#   operating point only).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow cells.tcl]
source [file join $root char logic.tcl]
source [file join $root char index.tcl]

namespace eval char {}

proc char::fail {message} {
    puts stderr "FAIL char: $message"
    exit 1
}

# SPICE number in SI units, to the digits Tcl keeps.
proc char::si {value} {
    return [format %.9g $value]
}

# The middle index point {i j}, where input capacitance is taken.
proc char::middle {} {
    return [list [expr {[llength [template::get char_input_transitions]] / 2}] \
        [expr {[llength [template::get char_output_loads]] / 2}]]
}

# Output direction at the first edge (input rising) and the second.
proc char::directions {sense} {
    return [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}]
}

# The cell's transient runs: a list of {related_pin states first}, one per
# related pin that switches an output, its switching states
# (logic::states) numbered from FIRST, in the order of the cell's inputs.
proc char::runs {cell} {
    set states [logic::states $cell]
    set runs {}
    set n 1
    foreach related [dict get $cell inputs] {
        set mine [lmap state $states {
            expr {[dict get $state related_pin] eq $related ? $state : [continue]}
        }]
        if {[llength $mine] == 0} continue
        lappend runs [list $related $mine $n]
        incr n [llength $mine]
    }
    return $runs
}

# The leakage states of a cell: a list of {when n}, one per input state.
proc char::leakage_states {cell} {
    set n 0
    return [lmap state [logic::assignments [dict get $cell inputs]] {
        list [logic::when $state] [incr n]
    }]
}

# The times of one index point, from its input transition (ns) and load
# (pF), in seconds: edge (the input ramp's start), stop, step (the largest
# time step) and end (the last point of the window, where each output must
# have settled). The window, from edge to stop, is char_window_time +
# char_window_per_ns x the input ramp's full time + char_window_per_pf x
# the load: the slowest output's delay and settling with a margin. The
# largest time step is the largest power of two seconds not above
# char_step_time + the lesser of char_step_per_ns x the input transition
# and char_step_per_pf x the load (fine wherever the input or an output
# switches fast). The edge and the stop time are whole numbers of steps.
proc char::point_times {transition load} {
    set ramp [expr {$transition / (([template::get char_slew_high] - [template::get char_slew_low]) / 100.0)}]
    set window [expr {([template::get char_window_time] + [template::get char_window_per_ns] * $ramp
        + [template::get char_window_per_pf] * $load) * 1e-9}]
    set bound [expr {([template::get char_step_time] + min([template::get char_step_per_ns] * $transition,
        [template::get char_step_per_pf] * $load)) * 1e-9}]
    # A run given -step (the study's) steps at most that.
    variable step_limit
    if {[info exists step_limit]} {
        set bound [expr {min($bound, $step_limit * 1e-9)}]
    }
    # ngspice sums its time steps; a power of two adds to the time without
    # a rounding error (except once where the time passes a power of two),
    # so a run of steps reaches an edge or the stop time to a rounding
    # unit. With 1e-12 s the errors added up: the sum fell 3.4e-22 s short
    # of 10 ns after the ramp of some input transitions (0.2823 and
    # 0.6507 ns), and ngspice, left to step those 3.4e-22 s, stopped with
    # "Timestep too small".
    set step [expr {2.0 ** floor(log($bound) / log(2.0))}]
    set lead [expr {ceil([template::get char_lead_time] * 1e-9 / $step)}]
    set steps [expr {ceil($window / $step)}]
    return [dict create step $step edge [expr {$lead * $step}] stop [expr {($lead + $steps) * $step}] \
        end [expr {($lead + $steps - 1) * $step}]]
}

# The PWL points of a run's input: a linear ramp from one rail (the ground
# if FALLING is 0) to the other starting at EDGE (s), its 20-80 % time
# TRANSITION (ns).
proc char::ramp {falling edge transition supply} {
    set ramp [expr {$transition * 1e-9 / (([template::get char_slew_high] - [template::get char_slew_low]) / 100.0)}]
    set from [expr {$falling ? $supply : 0}]
    set to [expr {$falling ? 0 : $supply}]
    return [join [list 0 $from [format %.17g $edge] $from [format %.17g [expr {$edge + $ramp}]] $to]]
}

# The lines that load the kit's models and the cell's netlist, and set
# the corner's temperature and supply.
proc char::preamble {corner name pex_dir} {
    set conditions [template::get corner_$corner]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    return [list ".lib $models [dict get $conditions section]" \
        ".include [netlist $name $pex_dir]" \
        ".temp [dict get $conditions temperature]"]
}

# The extracted netlist of a cell, its ports checked.
proc char::netlist {name pex_dir} {
    set netlist [file normalize [file join $pex_dir imsac__$name.pex.spice]]
    if {![file exists $netlist]} {
        fail "no extracted netlist $netlist for imsac__$name (make pex)"
    }
    check_ports $name $netlist
    return $netlist
}

# The deck of one run: a cell's switching states for one related pin
# (logic::states), instances numbered from FIRST. Returns the deck's text.
proc char::deck {corner name related states first pex_dir} {
    set cell [cells::read $name]
    set supply [dict get [template::get corner_$corner] supply]
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    set delay_level [expr {$supply * [template::get char_delay_threshold] / 100.0}]
    set low_level [expr {$supply * [template::get char_slew_low] / 100.0}]
    set high_level [expr {$supply * [template::get char_slew_high] / 100.0}]
    set first_times [point_times [lindex $transitions 0] [lindex $loads 0]]
    set f %.17g

    set lines [list "* imsac characterization deck, corner $corner, imsac__$name, related pin $related (written by char/deck.tcl)"]
    lappend lines {*}[preamble $corner $name $pex_dir]
    lappend lines ".param supply=$supply"
    set n $first
    foreach state $states {
        set side [dict get $state side]
        lappend lines "* instance $n: imsac__$name $related switches [dict get $state outputs] when [logic::when $side]"
        lappend lines "vvdd$n vdd$n 0 {supply}"
        lappend lines "vin$n in$n 0 pwl([ramp 0 [dict get $first_times edge] [lindex $transitions 0] $supply])"
        set nodes {}
        foreach port [dict get $cell ports] {
            if {$port eq $related} {
                lappend nodes in$n
            } elseif {[dict exists $side $port]} {
                lappend nodes [expr {[dict get $side $port] ? "vdd$n" : 0}]
            } elseif {[dict exists [dict get $cell outputs] $port]} {
                lappend nodes out${n}_$port
                lappend lines "cload${n}_$port out${n}_$port 0 [si [expr {[lindex $loads 0] * 1e-12}]]"
            } else {
                lappend nodes [supply_node $cell $port vdd$n]
            }
        }
        lappend lines "x$n $nodes imsac__$name"
        incr n
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    set middle [middle]
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set times [point_times [lindex $transitions $i] [lindex $loads $j]]
            dict with times {}
            # The point's load on every output (alter, which needs no
            # reset of the circuit).
            set n $first
            foreach state $states {
                foreach {port function} [dict get $cell outputs] {
                    lappend lines "alter cload${n}_$port = [si [expr {[lindex $loads $j] * 1e-12}]]"
                }
                incr n
            }
            # Edge 1, the input rising, and edge 2, the input falling, each
            # a run of its own from the operating point of its first state.
            foreach edge_number {1 2} in_dir {rise fall} {
                set n $first
                foreach state $states {
                    lappend lines "alter @vin$n\[pwl\] = \[ [ramp [expr {$edge_number - 1}] $edge [lindex $transitions $i] $supply] \]"
                    incr n
                }
                lappend lines "tran [format $f $step] [format $f $stop] 0 [format $f $step]"
                set n $first
                foreach state $states {
                    set measures [list - supply_charge "integ i(vvdd$n) from=[format $f $edge] to=[format $f $stop]"]
                    if {[list $i $j] eq $middle} {
                        lappend measures - input_charge "integ i(vin$n) from=[format $f $edge] to=[format $f $stop]"
                    }
                    dict for {pin sense} [dict get $state outputs] {
                        set out_dir [lindex [directions $sense] [expr {$edge_number - 1}]]
                        set first_level [expr {$out_dir eq "rise" ? $low_level : $high_level}]
                        set last_level [expr {$out_dir eq "rise" ? $high_level : $low_level}]
                        set out "v(out${n}_$pin)"
                        set td [format $f $edge]
                        lappend measures \
                            $pin delay "trig v(in$n) val=$delay_level $in_dir=1 td=$td targ $out val=$delay_level $out_dir=1 td=$td" \
                            $pin transition "trig $out val=$first_level $out_dir=1 td=$td targ $out val=$last_level $out_dir=1 td=$td" \
                            $pin settled "find $out at=[format $f $end]"
                    }
                    foreach {pin quantity spec} $measures {
                        set vector [string map {- {}} ${quantity}_${n}_${edge_number}_$pin]
                        lappend lines "meas tran $vector $spec"
                        lappend lines "echo \"CHAR point $i $j $n $edge_number $quantity $pin \$&$vector\""
                    }
                    incr n
                }
            }
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# The leakage deck of a corner and cell: one instance per input state
# (char::leakage_states), at the DC operating point.
proc char::leakage_deck {corner name pex_dir} {
    set cell [cells::read $name]
    set supply [dict get [template::get corner_$corner] supply]
    set lines [list "* imsac leakage deck, corner $corner, imsac__$name (written by char/deck.tcl)"]
    lappend lines {*}[preamble $corner $name $pex_dir]
    lappend lines ".param supply=$supply"
    foreach state [logic::assignments [dict get $cell inputs]] leakage [leakage_states $cell] {
        lassign $leakage when n
        lappend lines "* leakage $n: imsac__$name $when"
        lappend lines "vvdd$n vdd$n 0 {supply}"
        set nodes {}
        foreach port [dict get $cell ports] {
            if {[dict exists $state $port]} {
                lappend nodes [expr {[dict get $state $port] ? "vdd$n" : 0}]
            } elseif {[dict exists [dict get $cell outputs] $port]} {
                lappend nodes leak${n}_$port
            } else {
                lappend nodes [supply_node $cell $port vdd$n]
            }
        }
        lappend lines "xleak$n $nodes imsac__$name"
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach leakage [leakage_states $cell] {
        set n [lindex $leakage 1]
        lappend lines "let leak$n = -$supply * vvdd$n#branch"
        lappend lines "echo \"CHAR leakage $n \$&leak$n\""
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# The node a supply or well port of an instance ties to.
proc char::supply_node {cell port vdd} {
    set supplies [dict get $cell supplies]
    if {![dict exists $supplies $port]} {
        fail "[dict get $cell name]: port $port is neither an input, an output nor a supply"
    }
    switch -- [dict get $supplies $port] {
        power - nwell { return $vdd }
        ground - pwell { return 0 }
    }
}

# The extracted subcircuit must list the ports in the definition's order,
# since the deck connects them by position.
proc char::check_ports {name netlist} {
    set f [open $netlist]
    set text [read $f]
    close $f
    set cell [cells::read $name]
    if {![regexp -line "^\\.subckt\\s+imsac__$name\\s+(.*)$" $text -> ports]} {
        fail "$netlist has no .subckt imsac__$name"
    }
    if {[string trim $ports] ne [dict get $cell ports]} {
        fail "$netlist: ports '[string trim $ports]' differ from cells/$name/cell.tcl '[dict get $cell ports]'"
    }
}

# Use some points of the template's index (KEY char_input_transitions or
# char_output_loads) as the index of this run: every part of the
# characterizer and the Liberty writer reads the index from the template.
proc char::sub_index {key points option} {
    set index [template::get $key]
    if {[llength $points] == 0} {
        fail "$option names no point"
    }
    foreach point $points {
        if {![string is double -strict $point]
                || [lsearch -exact [lmap p $index {expr {abs($p - $point) <= 1e-9 * abs($p)}}] 1] < 0} {
            fail "$option $point is not a point of the template's $key ($index)"
        }
    }
    if {$points ne [lsort -real -increasing -unique $points]} {
        fail "$option ($points) must ascend strictly"
    }
    template::set_values $key $points
}

# The index options at the head of ARGV, after the template's index is
# checked: returns the other arguments, and whether an option took some
# of the index's points. A wrong option or count of arguments prints USAGE.
proc char::options {argv count usage partialVar} {
    upvar $partialVar partial
    set partial 0
    set options [dict create]
    while {[string match -* [lindex $argv 0]]} {
        set option [lindex $argv 0]
        if {$option ni {-transitions -loads -step} || [llength $argv] < 2} {
            puts stderr $usage
            exit 2
        }
        dict set options $option [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < $count} {
        puts stderr $usage
        exit 2
    }
    set problems [index::problems]
    if {[llength $problems] > 0} {
        fail [join $problems "\n"]
    }
    if {[dict exists $options -step]} {
        set step [dict get $options -step]
        if {![string is double -strict $step] || $step <= 0} {
            fail "-step $step is not a time step in ns"
        }
        variable step_limit $step
    }
    foreach {option key} {-transitions char_input_transitions -loads char_output_loads} {
        if {[dict exists $options $option]} {
            sub_index $key [dict get $options $option] $option
            set partial 1
        }
    }
    return $argv
}

# A cell's definition, or the run fails.
proc char::cell {name} {
    if {[catch {cells::read $name} cell]} {
        fail $cell
    }
    if {[llength [dict get $cell outputs]] == 0} {
        fail "imsac__$name has no outputs to characterize"
    }
    return $cell
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc char::main {argv} {
    set usage "usage: tclsh char/deck.tcl ?-transitions NS? ?-loads PF? ?-step NS? tran CORNER CELL PIN PEX_DIR DECK | leakage CORNER CELL PEX_DIR DECK | pins CELL..."
    if {[lindex $argv 0] eq "pins"} {
        set words {}
        foreach name [lrange $argv 1 end] {
            foreach run [runs [cell $name]] {
                lappend words $name:[lindex $run 0]
            }
        }
        puts $words
        return
    }
    set argv [options $argv 1 $usage partial]
    set argv [lassign $argv kind]
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
        fail "PDK_ROOT and PDK must be set"
    }
    switch -- $kind {
        tran {
            if {[llength $argv] != 5} {
                puts stderr $usage
                exit 2
            }
            lassign $argv corner name related pex_dir path
            set cell [cell $name]
            set run [lsearch -inline -exact -index 0 [runs $cell] $related]
            if {$run eq ""} {
                fail "imsac__$name: $related is not an input that switches an output"
            }
            lassign $run related states first
            write_file $path [deck $corner $name $related $states $first $pex_dir]
        }
        leakage {
            if {[llength $argv] != 4} {
                puts stderr $usage
                exit 2
            }
            lassign $argv corner name pex_dir path
            cell $name
            write_file $path [leakage_deck $corner $name $pex_dir]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
