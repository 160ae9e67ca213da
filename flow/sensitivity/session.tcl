# The sensitivity flow of one cell (the specification, Requirements, item 5;
# the coupling-sensitivity paper, section 3.2), in one ngspice session that
# this script drives through a pipe (ngspice -p): the kit's models are read
# once for each of its two decks (every arc, then the critical arcs), and
# each perturbation changes the cut capacitors in the session's circuit
# with `alter`, runs, and sets them back.
#
# - The netlist is the cell's extraction with coupling kept (make pex), a
#   copy of it in OUT; the extraction itself is never changed.
# - A coupling capacitor is a capacitor between two nets of the cell,
#   neither of them the substrate (the cell's pwell port, which Magic names
#   the substrate node after; a capacitor to it is a net's ground
#   capacitance). The rails and the nwell are nets like any other.
# - D_cell is the worst (largest) delay of any output edge that any input
#   edge causes (char/logic.tcl's switching states, each input edge in an
#   instance of its own from the DC operating point), at the template's
#   sensitivity_corner, sensitivity_input_transition and
#   sensitivity_output_load, with a time step of at most
#   sensitivity_time_step.
# - The first run holds every arc. The runs after it hold only the
#   instances with an arc within sensitivity_arc_margin (a fraction of
#   D_base) of D_base, the critical ones; they begin with a base run of
#   their own, which every S is taken from. A run in which any arc moves by
#   half the margin or more fails: then an arc left out could have become
#   the worst.
# - Single-net screen: for each net n, every coupling capacitor that touches
#   n cut by sensitivity_eta; S(n) = D_base - D(n). The screened subset is
#   the sensitivity_screen_nets nets of largest S(n), of those with
#   S(n) > 0 (ties in the order of the net names).
# - Pairs: every two nets of the screened subset that have a coupling
#   capacitor between them; those capacitors cut by sensitivity_eta;
#   S(n,m) = D_base - D(n,m). (Two nets with no capacitor between them have
#   nothing to cut; they are not run.)
# - OUT/scores.txt: one line per run (base, net, pair) with D, the arc that
#   set it and S; flow/sensitivity/weights.tcl turns it into the W table.
#
# usage: tclsh flow/sensitivity/session.tcl ?-definition FILE? CELL NETLIST OUT
#   CELL        a cell of cells/ (its definition, cells/<CELL>/cell.tcl), or
#               with -definition the cell whose definition FILE holds (a
#               hand-written case: a Tcl file that sets `cell`, as
#               cells/<name>/cell.tcl does, with its own `name`)
#   NETLIST     the extracted (or hand-written) netlist, .subckt imsac__CELL
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root char deck.tcl]
source [file join $root flow check ngspice_log.tcl]
source [file join $root flow sensitivity weights.tcl]

namespace eval session {
    variable ng
    variable log
    variable sync 0
}

proc session::fail {message} {
    puts "FAIL sensitivity: $message"
    exit 1
}

# The cell's definition: cells::read of a library cell, or a hand-written
# one read as cells::definition reads its files.
proc session::cell {name definition} {
    if {$definition eq ""} {
        if {[catch {cells::read $name} cell]} { fail $cell }
        return $cell
    }
    set reader [interp create -safe]
    if {[catch {$reader invokehidden source $definition; $reader eval {set cell}} cell]} {
        fail "$definition: $cell"
    }
    interp delete $reader
    foreach key {name ports inputs outputs} {
        if {![dict exists $cell $key]} { fail "$definition has no '$key'" }
    }
    dict set cell supplies {VGND ground VNB pwell VPB nwell VPWR power}
    return $cell
}

# Send commands to the session and return its lines up to the end of them.
proc session::send {commands} {
    variable ng
    variable log
    variable sync
    set marker "IMSAC-SYNC-[incr sync]"
    foreach command $commands {
        puts $ng $command
    }
    puts $ng "echo $marker"
    flush $ng
    set lines {}
    while {true} {
        if {[gets $ng line] < 0} {
            fail "ngspice ended before answering [lindex $commands 0] (log $log)"
        }
        puts $::logfile $line
        if {$line eq $marker} break
        lappend lines $line
    }
    set problems [ngspice_log::problems [join $lines \n]]
    if {[llength $problems] > 0} {
        fail "ngspice: [join [lrange $problems 0 4] "; "] (log $log)"
    }
    return $lines
}

# The instances of the bench: a list of {n state falling}, one per
# switching state and input edge, numbered from 1.
proc session::instances {cell} {
    set instances {}
    set n 0
    foreach state [logic::states $cell] {
        foreach falling {0 1} {
            lappend instances [list [incr n] $state $falling]
        }
    }
    return $instances
}

# A deck of the given instances, each input low (rising) or high (falling)
# from the DC operating point until the edge. Returns {text measures}:
# measures a list of {n vector command arc}.
proc session::deck {cell instances netlist} {
    variable times
    variable conditions
    set corner [template::get sensitivity_corner]
    set supply [dict get $conditions supply]
    set transition [template::get sensitivity_input_transition]
    set load [expr {[template::get sensitivity_output_load] * 1e-12}]
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set lines [list "* imsac sensitivity bench, [dict get $cell name] at $corner, [llength $instances] instances (written by flow/sensitivity/session.tcl)" \
        ".lib $models [dict get $conditions section]" \
        ".temp [dict get $conditions temperature]" \
        ".param supply=$supply" \
        ".include $netlist" \
        "vvdd vdd 0 {supply}" \
        "bdeck_temperature deck_temperature 0 v=temper"]
    set half [expr {$supply / 2.0}]
    set td [format %.17g [dict get $times edge]]
    set measures {}
    foreach instance $instances {
        lassign $instance n state falling
        set related [dict get $state related_pin]
        set in_dir [lindex {rise fall} $falling]
        lappend lines "vin$n in$n 0 pwl([char::ramp $falling [dict get $times edge] $transition $supply])"
        set nodes {}
        foreach port [dict get $cell ports] {
            if {$port eq $related} {
                lappend nodes in$n
            } elseif {[dict exists [dict get $state side] $port]} {
                lappend nodes [expr {[dict get $state side $port] ? "vdd" : 0}]
            } elseif {[dict exists [dict get $cell outputs] $port]} {
                lappend nodes out${n}_$port
                lappend lines "cload${n}_$port out${n}_$port 0 [format %.17g $load]"
            } else {
                lappend nodes [char::supply_node $cell $port vdd]
            }
        }
        lappend lines "x$n $nodes [dict get $cell name]"
        dict for {pin sense} [dict get $state outputs] {
            set out_dir [lindex [char::directions $sense] $falling]
            set vector d${n}_[string tolower $pin]
            lappend measures [list $n $vector \
                "meas tran $vector trig v(in$n) val=$half $in_dir=1 td=$td targ v(out${n}_$pin) val=$half $out_dir=1 td=$td" \
                [string trim "$related $in_dir->$pin $out_dir [expr {[dict size [dict get $state side]] ? "when [logic::when [dict get $state side]]" : ""}]"]]
        }
    }
    lappend lines ".end"
    return [list [join $lines \n]\n $measures]
}

# Load a deck into the session (its own circuit) and read back its
# temperature and supply.
proc session::load {path} {
    variable conditions
    send [list "source $path" "op"]
    foreach {what node expected} [list temperature deck_temperature [dict get $conditions temperature] \
            supply vdd [dict get $conditions supply]] {
        set got ""
        foreach line [send [list "print v($node)"]] {
            regexp "^v\\($node\\) = (\\S+)\$" $line -> got
        }
        if {![regexp $weights::decimal $got] || abs($got - $expected) > 1e-6 * abs($expected)} {
            fail "$path: the session's $what is '$got', not $expected"
        }
    }
}

# One run of the loaded deck: the capacitors CUT (element names) scaled by
# 1 - eta in every instance, a transient, every delay measured, the
# capacitors set back. Returns a list of {delay arc vector}.
proc session::run {cut measures} {
    variable couplings
    variable times
    set eta [template::get sensitivity_eta]
    set numbers [lsort -unique -integer [lmap measure $measures {lindex $measure 0}]]
    set commands {}
    foreach element $cut {
        set value [lindex [dict get $couplings $element] 2]
        foreach n $numbers {
            lappend commands "alter c.x$n.[string tolower $element] = [format %.17g [expr {$value * (1.0 - $eta)}]]"
        }
    }
    set step [format %.17g [dict get $times step]]
    lappend commands "tran $step [format %.17g [dict get $times stop]] 0 $step"
    foreach measure $measures {
        lassign $measure n vector command
        lappend commands $command "print $vector"
    }
    foreach element $cut {
        set value [lindex [dict get $couplings $element] 2]
        foreach n $numbers {
            lappend commands "alter c.x$n.[string tolower $element] = [format %.17g $value]"
        }
    }
    set delays {}
    foreach line [send $commands] {
        if {[regexp {^(d[0-9]+_\S+) = (\S+)$} $line -> vector value]} {
            dict set delays $vector $value
        }
    }
    return [lmap measure $measures {
        lassign $measure n vector command arc
        if {![dict exists $delays $vector] || ![regexp $weights::decimal [dict get $delays $vector]]} {
            fail "no delay $vector ($arc) in the session's answer"
        }
        list [dict get $delays $vector] $arc $vector
    }]
}

# A run of the critical deck, checked against its base run: {D arc}.
proc session::perturbed {cut} {
    variable critical
    variable reference
    set margin [expr {[template::get sensitivity_arc_margin] * [lindex [weights::dcell $reference] 0]}]
    set arcs [run $cut $critical]
    foreach arc $arcs base $reference {
        if {abs([lindex $arc 0] - [lindex $base 0]) >= $margin / 2.0} {
            fail "cutting {$cut} moved the arc [lindex $arc 1] by [expr {[lindex $arc 0] - [lindex $base 0]}] s, half the arc margin or more: an arc left out of the runs could have become the worst"
        }
    }
    return [lrange [weights::dcell $arcs] 0 1]
}

proc session::main {argv} {
    variable ng
    variable log
    variable couplings
    variable times
    variable conditions
    variable critical
    variable reference
    set definition ""
    if {[lindex $argv 0] eq "-definition"} {
        set definition [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/sensitivity/session.tcl ?-definition FILE? CELL NETLIST OUT"
        exit 2
    }
    lassign $argv name netlist out
    set cell [session::cell $name $definition]
    if {![file exists $netlist]} { fail "[dict get $cell name]: no netlist $netlist" }
    file mkdir $out
    set copy [file normalize [file join $out netlist.spice]]
    file copy -force $netlist $copy
    if {[catch {weights::couplings $copy $cell} couplings]} { fail "[dict get $cell name]: $couplings" }

    set corner [template::get sensitivity_corner]
    set conditions [template::get corner_$corner]
    set ::char::step_limit [template::get sensitivity_time_step]
    set times [char::point_times [template::get sensitivity_input_transition] [template::get sensitivity_output_load]]
    set instances [instances $cell]

    set log [file join $out session.log]
    set ::logfile [open $log w]
    set ::env(OMP_NUM_THREADS) 1
    # A crash guard only (a session takes under two minutes): a hung
    # ngspice ends, and the script fails on the closed pipe.
    set ng [open [list |sh -c {cd "$1" && exec timeout 1800 ngspice -p} sh $out 2>@1] r+]
    fconfigure $ng -buffering line
    send [list "set num_threads=1" "set numdgt=10"]
    set started [clock milliseconds]

    # Every arc, once; then the critical instances.
    lassign [deck $cell $instances $copy] text measures
    write $out/every_arc.sp $text
    load [file normalize $out/every_arc.sp]
    set every [run {} $measures]
    lassign [weights::dcell $every] worst worst_arc
    set margin [expr {[template::get sensitivity_arc_margin] * $worst}]
    set kept [lsort -unique -integer [lmap arc $every {
        expr {[lindex $arc 0] > $worst - $margin ? [string range [lindex [split [lindex $arc 2] _] 0] 1 end] : [continue]}
    }]]
    lassign [deck $cell [lmap instance $instances {expr {[lindex $instance 0] in $kept ? $instance : [continue]}}] $copy] text critical
    write $out/critical.sp $text
    load [file normalize $out/critical.sp]
    set reference [run {} $critical]
    lassign [weights::dcell $reference] base arc

    set scores [open [file join $out scores.txt] w]
    puts $scores "# [dict get $cell name] at $corner, input transition [template::get sensitivity_input_transition] ns, load [template::get sensitivity_output_load] pF, eta [template::get sensitivity_eta]; [llength $measures] arcs in the first run, [llength $critical] critical arcs (instances [join $kept ,]) in the others"
    puts $scores [list every D $worst arc $worst_arc]
    puts $scores [list base D $base arc $arc]
    set nets [weights::nets $couplings]
    set screen {}
    foreach n $nets {
        set cut [weights::touching $couplings $n]
        lassign [perturbed $cut] d arc
        set s [expr {$base - $d}]
        puts $scores [list net $n caps [llength $cut] C [weights::total $couplings $cut] D $d arc $arc S $s]
        flush $scores
        lappend screen [list $n $s]
    }
    set screened [weights::screen $screen [template::get sensitivity_screen_nets]]
    puts $scores [list screened $screened]
    set runs [expr {[llength $nets] + 2}]
    foreach n $screened {
        foreach m $screened {
            if {[string compare $n $m] >= 0} continue
            set cut [weights::between $couplings $n $m]
            if {[llength $cut] == 0} continue
            lassign [perturbed $cut] d arc
            puts $scores [list pair $n $m caps [llength $cut] C [weights::total $couplings $cut] D $d arc $arc S [expr {$base - $d}]]
            flush $scores
            incr runs
        }
    }
    puts $scores [list runs $runs seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    close $scores
    puts $ng quit
    flush $ng
    while {[gets $ng line] >= 0} { puts $::logfile $line }
    catch {close $ng}
    close $::logfile
    puts "sensitivity [dict get $cell name]: D_base [format %.6f [expr {$base * 1e9}]] ns ($arc), [llength $nets] nets, screened {$screened}, $runs runs"
}

proc session::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

session::main $argv
