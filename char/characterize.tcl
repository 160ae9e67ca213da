# imsac characterizer: one ngspice deck per corner of the template, each
# holding every logic cell's extracted netlist, run side by side (one thread
# per run), then one Liberty file per corner.
#
# usage: tclsh char/characterize.tcl PEX_DIR WORK_DIR LIB_DIR
#   PEX_DIR   holds imsac__<cell>.pex.spice (make pex)
#   WORK_DIR  gets <corner>/char.sp and <corner>/ngspice.log
#   LIB_DIR   gets imsac__<corner>.lib
#
# What is measured (the Liberty header repeats it):
# - One circuit per corner. Every arc of every logic cell has its own
#   instance, supply source, input source and load. The input is a linear
#   ramp whose 20-80% time (template char_slew_low/high) is the index's input
#   transition: it rises at the first edge time and falls at the second
#   (template char_edge_times), so each transient run gives both output
#   edges. The side inputs hold the first values that let the arc switch.
# - One transient run per index point (input transition x output load),
#   set with alterparam and reset in one ngspice session, since loading the
#   kit's models takes most of a run.
# - Delays at char_delay_threshold % of the supply, transitions between
#   char_slew_low and char_slew_high % (slew_derate_from_library 1.0).
# - Input capacitance: the charge drawn from the input source over a whole
#   input edge window (from rest to rest) over the supply, at the middle
#   index point; rise_capacitance for the rising input, fall_capacitance for
#   the falling one, capacitance their mean.
# - Internal energy per output edge: the energy drawn from the instance's
#   supply (VPWR and VPB) over the edge window minus half the load's C*V^2,
#   the share that STA counts as switching energy. The leakage energy in the
#   window (below 1e-6 pJ) is left in.
# - Leakage: power drawn from the supply at the DC operating point, one
#   instance per input state; cell_leakage_power is the mean over the states.
# Every output must settle within char_settled_fraction of the supply to its
# rail before each edge window ends, or the run fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow cells.tcl]
source [file join $root char logic.tcl]
source [file join $root char write_liberty.tcl]
source [file join $root char index.tcl]

namespace eval char {
    # Crash guard only: a run that has not ended by then has hung.
    variable ngspice_timeout 900
}

proc char::fail {message} {
    puts stderr "FAIL char: $message"
    exit 1
}

# SPICE number in SI units, to the digits Tcl keeps.
proc char::si {value} {
    return [format %.9g $value]
}

# The deck of one corner and what it measures: returns dict deck, arcs
# (list of dicts with cell, index n and the arc's fields), states (list of
# {cell when n}).
proc char::deck {corner cells pex_dir} {
    set conditions [template::get corner_$corner]
    set section [dict get $conditions section]
    set supply [dict get $conditions supply]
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
    # char_time_step (2^-40 s = 0.909 ps for 1 ps). ngspice sums its time
    # steps; a power of two adds to the time without a rounding error
    # (except once where the time passes a power of two), so a run of steps
    # reaches an edge or the stop time to a rounding unit. With 1e-12 s the
    # errors added up: the sum fell 3.4e-22 s short of 10 ns after the ramp
    # of some input transitions (0.2823 and 0.6507 ns), and ngspice, left to
    # step those 3.4e-22 s, stopped with "Timestep too small".
    set max_step [expr {2.0 ** floor(log($step * 1e-9) / log(2.0))}]
    # The last point read for settling, just inside each window.
    set end1 [si [expr {($edge2 - $step) * 1e-9}]]
    set end2 [si [expr {($stop - $step) * 1e-9}]]

    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set lines {}
    lappend lines "* imsac characterization deck, corner $corner (written by char/characterize.tcl)"
    lappend lines ".lib $models $section"
    foreach name $cells {
        set netlist [file normalize [file join $pex_dir imsac__$name.pex.spice]]
        if {![file exists $netlist]} {
            fail "no extracted netlist $netlist for imsac__$name (make pex)"
        }
        check_ports $name $netlist
        lappend lines ".include $netlist"
    }
    lappend lines ".temp [dict get $conditions temperature]"
    lappend lines ".param supply=$supply slew=[si [expr {[lindex $transitions 0] * 1e-9}]] load=[si [expr {[lindex $loads 0] * 1e-12}]]"

    set arcs {}
    set states {}
    set n 0
    foreach name $cells {
        set cell [cells::read $name]
        foreach arc [logic::arcs $cell] {
            incr n
            set in in$n
            set out out$n
            set vdd vdd$n
            lappend lines "* arc $n: imsac__$name [dict get $arc related_pin] -> [dict get $arc pin] [dict get $arc sense]"
            lappend lines "v$vdd $vdd 0 {supply}"
            lappend lines "vin$n $in 0 pwl(0 0 $t1 0 {$t1+slew/$ramp_fraction} {supply} $t2 {supply} {$t2+slew/$ramp_fraction} 0)"
            set nodes {}
            foreach port [dict get $cell ports] {
                if {$port eq [dict get $arc related_pin]} {
                    lappend nodes $in
                } elseif {$port eq [dict get $arc pin]} {
                    lappend nodes $out
                } elseif {[dict exists $arc side $port]} {
                    lappend nodes [expr {[dict get $arc side $port] ? $vdd : 0}]
                } elseif {[dict exists [dict get $cell outputs] $port]} {
                    lappend nodes ${out}_$port
                    lappend lines "cload${n}_$port ${out}_$port 0 {load}"
                } else {
                    lappend nodes [supply_node $cell $port $vdd]
                }
            }
            lappend lines "xarc$n $nodes imsac__$name"
            lappend lines "cload$n $out 0 {load}"
            lappend arcs [dict merge $arc [dict create cell $name n $n]]
        }
        foreach state [logic::assignments [dict get $cell inputs]] {
            incr n
            set vdd vdd$n
            lappend lines "* leakage $n: imsac__$name [logic::when $state]"
            lappend lines "v$vdd $vdd 0 {supply}"
            set nodes {}
            foreach port [dict get $cell ports] {
                if {[dict exists $state $port]} {
                    lappend nodes [expr {[dict get $state $port] ? $vdd : 0}]
                } elseif {[dict exists [dict get $cell outputs] $port]} {
                    lappend nodes leak${n}_$port
                } else {
                    lappend nodes [supply_node $cell $port $vdd]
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
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend lines "alterparam slew=[si [expr {[lindex $transitions $i] * 1e-9}]]"
            lappend lines "alterparam load=[si [expr {[lindex $loads $j] * 1e-12}]]"
            lappend lines "reset"
            lappend lines "tran [format %.17g $max_step] $tstop 0 [format %.17g $max_step]"
            foreach arc $arcs {
                set n [dict get $arc n]
                # Output direction at the first edge (input rising).
                set out1 [expr {[dict get $arc sense] eq "negative_unate" ? "fall" : "rise"}]
                set out2 [expr {$out1 eq "fall" ? "rise" : "fall"}]
                foreach edge {1 2} in_dir {rise fall} out_dir [list $out1 $out2] \
                        from [list $t1 $t2] to [list $t2 $tstop] end [list $end1 $end2] {
                    set first [expr {$out_dir eq "rise" ? $low_level : $high_level}]
                    set last [expr {$out_dir eq "rise" ? $high_level : $low_level}]
                    set measures [list \
                        delay "trig v(in$n) val=$delay_level $in_dir=1 td=$from targ v(out$n) val=$delay_level $out_dir=1 td=$from" \
                        transition "trig v(out$n) val=$first $out_dir=1 td=$from targ v(out$n) val=$last $out_dir=1 td=$from" \
                        supply_charge "integ i(vvdd$n) from=$from to=$to" \
                        input_charge "integ i(vin$n) from=$from to=$to" \
                        settled "find v(out$n) at=$end"]
                    foreach {quantity spec} $measures {
                        set vector ${quantity}_${n}_$edge
                        lappend lines "meas tran $vector $spec"
                        lappend lines "echo \"CHAR point $i $j $n $quantity $edge \$&$vector\""
                    }
                }
            }
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [dict create deck [join $lines \n]\n arcs $arcs states $states]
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

# Start ngspice on a deck, its output copied to the log as it comes; when
# it ends, char::finished holds its exit status (0 or an error message) and
# char::seconds its wall time.
proc char::start {corner deck log} {
    variable ngspice_timeout
    set ::char::started($corner) [clock milliseconds]
    set channel [open "|timeout $ngspice_timeout ngspice -b [list $deck] 2>@1" r]
    set out [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list char::copy $corner $channel $out]
}

proc char::copy {corner channel out} {
    puts -nonewline $out [read $channel]
    if {![eof $channel]} return
    close $out
    set ::char::seconds($corner) [expr {([clock milliseconds] - $::char::started($corner)) / 1000.0}]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set char::finished($corner) $message
    } else {
        set char::finished($corner) 0
    }
}

# The first ten lines of an ngspice log that tell of an error, a warning, a
# failed measurement or an aborted run ("Timestep too small", after which
# the measurements before the stop still print).
proc char::problems {log} {
    set f [open $log]
    set text [read $f]
    close $f
    return [lrange [regexp -all -inline -line {^.*(?:[Ee]rror|[Ww]arning|failed|[Tt]imestep too small|aborted).*$} $text] 0 9]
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
# (see write_liberty.tcl).
proc char::results {corner setup values} {
    set supply [dict get [template::get corner_$corner] supply]
    set settle_limit [expr {[template::get char_settled_fraction] * $supply}]
    set transitions [template::get char_input_transitions]
    set loads [template::get char_output_loads]
    set middle [list [expr {[llength $transitions] / 2}] [expr {[llength $loads] / 2}]]
    set data [dict create]
    foreach state [dict get $setup states] {
        lassign $state name when n
        # W to nW
        dict set data $name leakage $when [expr {[value $corner $values [list leakage $n]] * 1e9}]
    }
    foreach arc [dict get $setup arcs] {
        set n [dict get $arc n]
        set name [dict get $arc cell]
        set out1 [expr {[dict get $arc sense] eq "negative_unate" ? "fall" : "rise"}]
        set out2 [expr {$out1 eq "fall" ? "rise" : "fall"}]
        set tables [dict create]
        for {set i 0} {$i < [llength $transitions]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set load [expr {[lindex $loads $j] * 1e-12}]
                foreach edge {1 2} out_dir [list $out1 $out2] {
                    set get [list apply {{corner values prefix quantity edge} {
                        char::value $corner $values [list {*}$prefix $quantity $edge]
                    }} $corner $values [list point $i $j $n]]
                    set rail [expr {$out_dir eq "rise" ? $supply : 0.0}]
                    set settled [{*}$get settled $edge]
                    if {abs($settled - $rail) > $settle_limit} {
                        fail "$corner: imsac__$name arc $n output at $settled V, not settled to $rail V before the edge window ends (index $i $j)"
                    }
                    # s to ns, J to pJ
                    dict lappend tables cell_$out_dir [expr {[{*}$get delay $edge] * 1e9}]
                    dict lappend tables ${out_dir}_transition [expr {[{*}$get transition $edge] * 1e9}]
                    set energy [expr {-$supply * [{*}$get supply_charge $edge] - 0.5 * $load * $supply * $supply}]
                    dict lappend tables ${out_dir}_power [expr {$energy * 1e12}]
                    if {[list $i $j] eq $middle} {
                        # C to pF over V: charge into the pin, positive on both edges.
                        set charge [{*}$get input_charge $edge]
                        set cap [expr {($edge == 1 ? -$charge : $charge) / $supply * 1e12}]
                        if {$cap <= 0} {
                            fail "$corner: imsac__$name pin [dict get $arc related_pin]: input charge of the wrong sign ($charge C)"
                        }
                        set key [expr {$edge == 1 ? "rise_capacitance" : "fall_capacitance"}]
                        if {![dict exists $data $name pins [dict get $arc related_pin] $key]} {
                            dict set data $name pins [dict get $arc related_pin] $key $cap
                        }
                    }
                }
            }
        }
        dict set data $name arcs [dict get $arc pin] [dict get $arc related_pin] \
            [dict create sense [dict get $arc sense] tables $tables]
    }
    return $data
}

proc char::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/characterize.tcl PEX_DIR WORK_DIR LIB_DIR"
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
    set ::env(OMP_NUM_THREADS) 1
    set cells [cells::logic]
    if {[llength $cells] == 0} {
        fail "no logic cell to characterize"
    }
    set runs [dict create]
    foreach corner [template::get corners] {
        set dir [file join $work_dir $corner]
        file mkdir $dir
        set setup [deck $corner $cells $pex_dir]
        set deck [file join $dir char.sp]
        set f [open $deck w]
        puts -nonewline $f [dict get $setup deck]
        close $f
        set log [file join $dir ngspice.log]
        dict set runs $corner [dict create setup $setup log $log]
        start $corner $deck $log
    }
    foreach corner [dict keys $runs] {
        while {![info exists char::finished($corner)]} {
            vwait char::finished
        }
        if {$char::finished($corner) ne "0"} {
            set log [dict get $runs $corner log]
            fail "$corner: ngspice ended with an error or was stopped by the crash guard ($char::finished($corner); log $log):\n[join [problems $log] \n]"
        }
    }
    foreach corner [dict keys $runs] {
        puts [format "char: %s: ngspice ran %.1f s (wall) on %d index points of %s" \
            $corner $::char::seconds($corner) \
            [expr {[llength [template::get char_input_transitions]] * [llength [template::get char_output_loads]]}] \
            [join [lmap name $cells {string cat imsac__$name}] {, }]]
    }
    file mkdir $lib_dir
    dict for {corner run} $runs {
        set values [read_log $corner [dict get $run log]]
        set data [results $corner [dict get $run setup] $values]
        set path [file join $lib_dir imsac__$corner.lib]
        liberty_writer::write $path $corner $data
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
