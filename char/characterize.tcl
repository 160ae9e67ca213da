# imsac characterizer: ngspice runs on the extracted netlists of the
# library's logic cells, side by side (one thread each, at most one run per
# core), then one Liberty file per corner.
#
# usage: tclsh char/characterize.tcl ?-cells CELLS? ?-transitions NS? ?-loads PF?
#            PEX_DIR WORK_DIR LIB_DIR
#   PEX_DIR   holds imsac__<cell>.pex.spice (make pex)
#   WORK_DIR  gets <corner>/<cell>_<pin>.sp and .log (one run per related
#             pin), <corner>/leakage.sp and .log
#   LIB_DIR   gets imsac__<corner>.lib
#   -cells    the cells to characterize and write (default: the library's
#             cells, its logic cells characterized; the study gives the
#             layout variants)
#   -transitions, -loads  an index of some of the template's index points
#             instead of the whole (the study's); each must be a point of
#             char_input_transitions or char_output_loads
#
# What is measured (the Liberty header repeats it):
# - One run per corner, cell and related pin. It holds one instance per
#   side state (values of the other inputs) in which the related pin
#   switches an output (char/logic.tcl), each with its own supply source,
#   input source and a load of the index point on every output; one
#   instance measures every output that switches in its state (in the
#   adder's states B != CIN, A switches both SUM and COUT). The input is a
#   linear ramp whose 20-80% time (template char_slew_low/high) is the
#   index's input transition: it rises at the first edge time and falls at
#   the second (template char_edge_times), so each transient run gives both
#   output edges.
# - One transient run per index point (input transition x output load),
#   set with alterparam and reset in one ngspice session, since loading the
#   kit's models takes most of a run.
# - Delays at char_delay_threshold % of the supply, transitions between
#   char_slew_low and char_slew_high % (slew_derate_from_library 1.0).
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
#   analysis sums over many edges. The leakage energy in the window (below
#   1e-6 pJ) is left in.
# - Input capacitance of a pin: the charge drawn from its input source over
#   a whole input edge window (from rest to rest) over the supply, at the
#   middle index point; rise_capacitance for the rising input,
#   fall_capacitance for the falling one, each the largest over the side
#   states in which the pin switches an output (the worst load for the
#   stage that drives it, as the timing groups take the worst state), and
#   capacitance their mean. A comment in each pin group names the states.
# - Leakage: power drawn from the supply at the DC operating point, one
#   instance per input state, in a run of its own per corner (an operating
#   point only); cell_leakage_power is the mean over the states.
# Every switching output must settle within char_settled_fraction of the
# supply to its rail before each edge window ends, or the run fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow cells.tcl]
source [file join $root char logic.tcl]
source [file join $root char write_liberty.tcl]
source [file join $root char index.tcl]
source [file join $root flow check ngspice_log.tcl]

namespace eval char {
    # Crash guard only: a run that has not ended by then has hung.
    variable ngspice_timeout 900
    # Runs not yet started, runs going, and each run's end (0 or an error
    # message) and wall time, by label.
    variable queue {}
    variable running 0
    variable finished
    variable seconds
}

proc char::fail {message} {
    puts stderr "FAIL char: $message"
    exit 1
}

# SPICE number in SI units, to the digits Tcl keeps.
proc char::si {value} {
    return [format %.9g $value]
}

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

# The middle index point {i j}, where input capacitance is taken.
proc char::middle {} {
    return [list [expr {[llength [template::get char_input_transitions]] / 2}] \
        [expr {[llength [template::get char_output_loads]] / 2}]]
}

# Output direction at the first edge (input rising) and the second.
proc char::directions {sense} {
    return [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}]
}

# The lines that load the kit's models and the cells' netlists, and set
# the corner's temperature and supply.
proc char::preamble {corner names pex_dir} {
    set conditions [template::get corner_$corner]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set lines [list ".lib $models [dict get $conditions section]"]
    foreach name $names {
        lappend lines ".include [netlist $name $pex_dir]"
    }
    lappend lines ".temp [dict get $conditions temperature]"
    return $lines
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
    set ramp_fraction [expr {([template::get char_slew_high] - [template::get char_slew_low]) / 100.0}]
    lassign [template::get char_edge_times] edge1 edge2
    set stop [template::get char_max_time]
    set step [template::get char_time_step]
    set delay_level [expr {$supply * [template::get char_delay_threshold] / 100.0}]
    set low_level [expr {$supply * [template::get char_slew_low] / 100.0}]
    set high_level [expr {$supply * [template::get char_slew_high] / 100.0}]
    set t1 [si [expr {$edge1 * 1e-9}]]
    set t2 [si [expr {$edge2 * 1e-9}]]
    set tstop [si [expr {$stop * 1e-9}]]
    # The largest time step: the largest power of two seconds not above
    # char_time_step (2^-37 s = 7.28 ps for 7.5 ps). ngspice sums its time
    # steps; a power of two adds to the time without a rounding error
    # (except once where the time passes a power of two), so a run of steps
    # reaches an edge or the stop time to a rounding unit. With 1e-12 s the
    # errors added up: the sum fell 3.4e-22 s short of 10 ns after the ramp
    # of some input transitions (0.2823 and 0.6507 ns), and ngspice, left to
    # step those 3.4e-22 s, stopped with "Timestep too small". (The
    # template says why 2^-37 s.)
    set max_step [expr {2.0 ** floor(log($step * 1e-9) / log(2.0))}]
    # The last point read for settling, just inside each window.
    set end1 [si [expr {($edge2 - $step) * 1e-9}]]
    set end2 [si [expr {($stop - $step) * 1e-9}]]

    set lines [list "* imsac characterization deck, corner $corner, imsac__$name, related pin $related (written by char/characterize.tcl)"]
    lappend lines {*}[preamble $corner [list $name] $pex_dir]
    lappend lines ".param supply=$supply slew=[si [expr {[lindex $transitions 0] * 1e-9}]] load=[si [expr {[lindex $loads 0] * 1e-12}]]"
    set n $first
    foreach state $states {
        set side [dict get $state side]
        lappend lines "* instance $n: imsac__$name $related switches [dict get $state outputs] when [logic::when $side]"
        lappend lines "vvdd$n vdd$n 0 {supply}"
        lappend lines "vin$n in$n 0 pwl(0 0 $t1 0 {$t1+slew/$ramp_fraction} {supply} $t2 {supply} {$t2+slew/$ramp_fraction} 0)"
        set nodes {}
        foreach port [dict get $cell ports] {
            if {$port eq $related} {
                lappend nodes in$n
            } elseif {[dict exists $side $port]} {
                lappend nodes [expr {[dict get $side $port] ? "vdd$n" : 0}]
            } elseif {[dict exists [dict get $cell outputs] $port]} {
                lappend nodes out${n}_$port
                lappend lines "cload${n}_$port out${n}_$port 0 {load}"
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
            lappend lines "alterparam slew=[si [expr {[lindex $transitions $i] * 1e-9}]]"
            lappend lines "alterparam load=[si [expr {[lindex $loads $j] * 1e-12}]]"
            lappend lines "reset"
            lappend lines "tran [format %.17g $max_step] $tstop 0 [format %.17g $max_step]"
            set n $first
            foreach state $states {
                foreach edge {1 2} in_dir {rise fall} from [list $t1 $t2] to [list $t2 $tstop] end [list $end1 $end2] {
                    set measures [list - supply_charge "integ i(vvdd$n) from=$from to=$to"]
                    if {[list $i $j] eq $middle} {
                        lappend measures - input_charge "integ i(vin$n) from=$from to=$to"
                    }
                    dict for {pin sense} [dict get $state outputs] {
                        set out_dir [lindex [directions $sense] [expr {$edge - 1}]]
                        set first_level [expr {$out_dir eq "rise" ? $low_level : $high_level}]
                        set last_level [expr {$out_dir eq "rise" ? $high_level : $low_level}]
                        set out "v(out${n}_$pin)"
                        lappend measures \
                            $pin delay "trig v(in$n) val=$delay_level $in_dir=1 td=$from targ $out val=$delay_level $out_dir=1 td=$from" \
                            $pin transition "trig $out val=$first_level $out_dir=1 td=$from targ $out val=$last_level $out_dir=1 td=$from" \
                            $pin settled "find $out at=$end"
                    }
                    foreach {pin quantity spec} $measures {
                        set vector [string map {- {}} ${quantity}_${n}_${edge}_$pin]
                        lappend lines "meas tran $vector $spec"
                        lappend lines "echo \"CHAR point $i $j $n $edge $quantity $pin \$&$vector\""
                    }
                }
                incr n
            }
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# The leakage deck of a corner: one instance per cell and input state, at
# the DC operating point. STATES gets a list of {cell when n}.
proc char::leakage_deck {corner names pex_dir statesVar} {
    upvar $statesVar states
    set supply [dict get [template::get corner_$corner] supply]
    set lines [list "* imsac leakage deck, corner $corner (written by char/characterize.tcl)"]
    lappend lines {*}[preamble $corner $names $pex_dir]
    lappend lines ".param supply=$supply"
    set states {}
    set n 0
    foreach name $names {
        set cell [cells::read $name]
        foreach state [logic::assignments [dict get $cell inputs]] {
            incr n
            lappend lines "* leakage $n: imsac__$name [logic::when $state]"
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
            lappend states [list $name [logic::when $state] $n]
        }
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach state $states {
        set n [lindex $state 2]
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

# Queue a run (LABEL names it in messages); char::start_runs starts them.
proc char::queue_run {label deck log} {
    variable queue
    lappend queue [list $label $deck $log]
}

# Start queued runs while fewer than JOBS go; each run's output is copied to
# its log as it comes. ngspice runs in its deck's folder, where BSIM4 writes
# its parameter-check file (bsim4v5.out).
proc char::start_runs {jobs} {
    variable queue
    variable running
    variable ngspice_timeout
    while {$running < $jobs && [llength $queue] > 0} {
        lassign [lindex $queue 0] label deck log
        set queue [lrange $queue 1 end]
        set ::char::started($label) [clock milliseconds]
        set command [list sh -c {cd "$1" && exec timeout "$2" ngspice -b "$3"} sh \
            [file dirname [file normalize $deck]] $ngspice_timeout [file normalize $deck]]
        set channel [open "|$command 2>@1" r]
        set out [open $log w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list char::copy $label $channel $out $jobs]
        incr running
    }
}

proc char::copy {label channel out jobs} {
    variable running
    puts -nonewline $out [read $channel]
    if {![eof $channel]} return
    close $out
    set ::char::seconds($label) [expr {([clock milliseconds] - $::char::started($label)) / 1000.0}]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set result $message
    } else {
        set result 0
    }
    incr running -1
    start_runs $jobs
    set char::finished($label) $result
}

# The first ten lines of an ngspice log that tell of a problem
# (flow/check/ngspice_log.tcl says which).
proc char::problems {log} {
    set f [open $log]
    set text [read $f]
    close $f
    return [lrange [ngspice_log::problems $text] 0 9]
}

# The values an ngspice log reports: dict of "CHAR ..." keys to numbers.
# Any error, warning or failed measurement fails the corner.
proc char::read_log {corner log} {
    set problems [problems $log]
    if {[llength $problems] > 0} {
        fail "$corner: ngspice reported (log $log):\n[join $problems \n]"
    }
    set f [open $log]
    set text [read $f]
    close $f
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

# Liberty data of one corner from the measured values: a dict per cell
# (see write_liberty.tcl). INSTANCES: a list of dicts cell, n and the
# fields of logic::states; STATES: the leakage states {cell when n}.
proc char::results {corner instances states values} {
    set supply [dict get [template::get corner_$corner] supply]
    set settle_limit [expr {[template::get char_settled_fraction] * $supply}]
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    set middle [middle]
    set data [dict create]
    foreach state $states {
        lassign $state name when n
        # W to nW
        dict set data $name leakage $when [expr {[value $corner $values [list leakage $n]] * 1e9}]
    }
    # Per instance: its tables by {output table}, and the input capacitance.
    set measured [dict create]
    foreach instance $instances {
        set n [dict get $instance n]
        set name [dict get $instance cell]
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

    foreach name [lsort -unique [lmap instance $instances {dict get $instance cell}]] {
        set mine [lmap instance $instances {
            expr {[dict get $instance cell] eq $name ? $instance : [continue]}
        }]
        set cell [cells::read $name]
        # Timing: the worst side state of each group, table by table.
        set timing {}
        foreach group [logic::groups $cell] {
            set related [dict get $group related_pin]
            set pin [dict get $group pin]
            set state_tables [lmap instance $mine {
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
        dict set data $name timing $timing
        # Internal power: the mean over every side state that switches the
        # output; input capacitance: the largest over the side states, rise
        # and fall each, with the state that gives it.
        foreach related [dict get $cell inputs] {
            set switching [lmap instance $mine {
                expr {[dict get $instance related_pin] eq $related ? $instance : [continue]}
            }]
            if {[llength $switching] == 0} continue
            foreach {pin function} [dict get $cell outputs] {
                set state_tables [lmap instance $switching {
                    expr {[dict exists $instance outputs $pin] ? [dict get $measured [dict get $instance n] tables] : [continue]}
                }]
                if {[llength $state_tables] == 0} continue
                foreach table {rise_power fall_power} {
                    dict set data $name power $pin $related $table \
                        [mean_over_states [lmap t $state_tables {dict get $t [list $pin $table]}]]
                }
            }
            foreach key {rise_capacitance fall_capacitance} {
                set caps [lmap instance $switching {
                    dict get $measured [dict get $instance n] $key
                }]
                set cap [lindex [worst_over_states [lmap c $caps {list $c}]] 0]
                set state [lindex $switching [lsearch -exact -real $caps $cap]]
                dict set data $name pins $related $key $cap
                dict set data $name pins $related ${key}_when [logic::when [dict get $state side]]
            }
        }
    }
    return $data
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
    set liberty_writer::partial_index 1
}

proc char::main {argv} {
    set usage "usage: tclsh char/characterize.tcl ?-cells CELLS? ?-transitions NS? ?-loads PF? PEX_DIR WORK_DIR LIB_DIR"
    set options [dict create]
    while {[string match -* [lindex $argv 0]]} {
        set option [lindex $argv 0]
        if {$option ni {-cells -transitions -loads} || [llength $argv] < 2} {
            puts stderr $usage
            exit 2
        }
        dict set options $option [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr $usage
        exit 2
    }
    lassign $argv pex_dir work_dir lib_dir
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
        fail "PDK_ROOT and PDK must be set"
    }
    set problems [index::problems]
    if {[llength $problems] > 0} {
        fail [join $problems "\n"]
    }
    if {[dict exists $options -transitions]} {
        sub_index char_input_transitions [dict get $options -transitions] -transitions
    }
    if {[dict exists $options -loads]} {
        sub_index char_output_loads [dict get $options -loads] -loads
    }
    # One run per core; nproc is asked before OMP_NUM_THREADS is set, since
    # nproc prints that variable's value when it is set.
    set jobs [exec nproc]
    set ::env(OMP_NUM_THREADS) 1
    if {[dict exists $options -cells]} {
        set written [dict get $options -cells]
        foreach name $written {
            if {[catch {cells::read $name} message]} {
                fail $message
            }
        }
    } else {
        set written [cells::library]
    }
    set names [lmap name $written {expr {$name in [cells::logic] ? $name : [continue]}}]
    if {[llength $names] == 0} {
        fail "no logic cell to characterize"
    }
    # Runs: the transient ones, most instances first, then the leakage ones.
    set transient {}
    set setup [dict create]
    foreach corner [template::get corners] {
        set dir [file join $work_dir $corner]
        file mkdir $dir
        set n 1
        set instances {}
        set runs {}
        foreach name $names {
            set cell [cells::read $name]
            set states [logic::states $cell]
            foreach related [dict get $cell inputs] {
                set mine [lmap state $states {
                    expr {[dict get $state related_pin] eq $related ? $state : [continue]}
                }]
                if {[llength $mine] == 0} continue
                set deck [file join $dir ${name}_$related.sp]
                set f [open $deck w]
                puts -nonewline $f [deck $corner $name $related $mine $n $pex_dir]
                close $f
                foreach state $mine {
                    lappend instances [dict merge $state [dict create cell $name n $n]]
                    incr n
                }
                set log [file join $dir ${name}_$related.log]
                lappend transient [list [llength $mine] "$corner imsac__$name $related" $deck $log]
                lappend runs $log
            }
        }
        set deck [file join $dir leakage.sp]
        set f [open $deck w]
        puts -nonewline $f [leakage_deck $corner $names $pex_dir states]
        close $f
        set log [file join $dir leakage.log]
        lappend leakage [list "$corner leakage" $deck $log]
        lappend runs $log
        dict set setup $corner [dict create instances $instances states $states logs $runs]
    }
    foreach run [lsort -integer -decreasing -index 0 $transient] {
        queue_run {*}[lrange $run 1 end]
    }
    foreach run $leakage {
        queue_run {*}$run
    }
    set labels [lmap run [concat $transient $leakage] {
        lindex $run end-2
    }]
    start_runs $jobs
    foreach label $labels {
        while {![info exists char::finished($label)]} {
            vwait char::finished
        }
    }
    foreach run [concat [lsort -integer -decreasing -index 0 $transient] $leakage] {
        lassign [lrange $run end-2 end] label deck log
        if {$char::finished($label) ne "0"} {
            fail "[lindex $label 0]: ngspice ended with an error or was stopped by the crash guard (run $label: $char::finished($label); log $log):\n[join [problems $log] \n]"
        }
        puts [format "char: %s: ngspice ran %.1f s (wall)" $label $::char::seconds($label)]
    }
    file mkdir $lib_dir
    dict for {corner run} $setup {
        set values [dict create]
        foreach log [dict get $run logs] {
            set values [dict merge $values [read_log $corner $log]]
        }
        set data [results $corner [dict get $run instances] [dict get $run states] $values]
        set path [file join $lib_dir imsac__$corner.lib]
        liberty_writer::write $path $corner $data $written
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
