# Drive check's independent simulation (make drive-sim-check): the drive
# resistance R of every arc in a Liberty file (the slope of its cell_rise
# or cell_fall over two loads at one input transition, kOhm) against the
# slope ngspice measured on the drive bench (flow/drive/bench.tcl) at the
# same corner, within drive_sim_rel_tolerance of the Liberty's R.
#
# The points are the bench's own, read back from its log (drive_transition,
# drive_load1, drive_load2), and must be the drive check's (the middle
# input transition, the two largest loads of the template's index) and
# points of each table's index. The temperature and supply ngspice ran at
# (deck_temperature, deck_supply; char/resim_deck.tcl) must be the
# corner's name's. Every arc of the cell in the Liberty must have one
# delay at each load in the log, and every arc in the log a table; each
# delay must read as a number, and the log must hold no error, warning,
# failed measurement or stopped run (flow/check/ngspice_log.tcl).
# The bench runs each arc in one state of the other inputs, where the
# Liberty's table is the worst over its states; run in every state at tt,
# an arc's slopes lay within 1.3 % of one another (flow/drive/bench.tcl).
#
# Prints one line per arc; a miss prints
#   FAIL drive-sim CORNER CELL OUTPUT RELATED SENSE EDGE: Liberty R ..., simulated ...
# anything that cannot be read "FAIL drive-sim CORNER CELL: ...", and a last
# line "PASS drive-sim: ..." or "FAIL drive-sim: ...". Exits 1 on any FAIL.
#
# usage: tclsh flow/check/drive_sim.tcl CORNER LIBERTY CELL LOG ?CORNER LIBERTY CELL LOG ...?

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow check drive.tcl]
source [file join $root char corner_name.tcl]
source [file join $root flow check ngspice_log.tcl]
package require fileutil

namespace eval drive_sim {
    variable failures 0
    variable arcs 0
    variable missed 0
}

proc drive_sim::fail {message} {
    variable failures
    incr failures
    puts "FAIL drive-sim $message"
}

proc drive_sim::same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# The log's measurements, name -> value; error on one that is not a number.
proc drive_sim::measurements {log} {
    if {![file exists $log]} {
        error "no ngspice log $log"
    }
    set text [fileutil::cat $log]
    set problems [ngspice_log::problems $text]
    if {[llength $problems]} {
        error "ngspice reported in $log:\n[join $problems \n]"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^((?:d_|drive_|deck_)\w+)\s*=\s*(\S*)} $text] {
        if {![string is double -strict $value]} {
            error "$log: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name {deck_temperature deck_supply drive_transition drive_load1 drive_load2} {
        if {![dict exists $values $name]} {
            error "$log holds no $name"
        }
    }
    return $values
}

proc drive_sim::judge {corner path cell log} {
    variable arcs
    variable missed
    set values [measurements $log]
    set conditions [corner_name::parse $corner]
    foreach {name key} {deck_temperature temperature deck_supply supply} {
        if {![same [dict get $values $name] [dict get $conditions $key]]} {
            error "$log: ngspice ran at $name [dict get $values $name], the corner's name gives [dict get $conditions $key]"
        }
    }
    # The bench's points (ns, pF) and the drive check's.
    set transition [expr {[dict get $values drive_transition] * 1e9}]
    set c1 [expr {[dict get $values drive_load1] * 1e12}]
    set c2 [expr {[dict get $values drive_load2] * 1e12}]
    set want [drive::points]
    foreach got [list $transition $c1 $c2] expected $want {
        if {![same $got $expected]} {
            error [format "%s: the bench ran at (%.6g ns; %.6g, %.6g pF), the drive check's points are (%s ns; %s pF)" \
                $log $transition $c1 $c2 [lindex $want 0] [join [lrange $want 1 2] {, }]]
        }
    }

    # Simulated R per arc "OUTPUT RELATED SENSE EDGE" (the bench runs each
    # arc in one state).
    set delays [dict create]
    dict for {name value} $values {
        if {![regexp {^d_([a-z0-9]+)_([a-z0-9]+)_(pos|neg)_(rise|fall)_\w+_l([12])$} $name -> output related sense edge load]} continue
        set key [list $output $related $sense $edge]
        if {[dict exists $delays $key $load]} {
            error "$log: arc {$key} has more than one delay at load $load"
        }
        dict set delays $key $load $value
    }
    set simulated [dict create]
    dict for {key byload} $delays {
        foreach load {1 2} {
            if {![dict exists $byload $load]} {
                error "$log: arc {$key} has no delay at load $load"
            }
        }
        dict set simulated $key [expr {([dict get $byload 2] - [dict get $byload 1]) / ($c2 - $c1) * 1e9}]
    }

    variable libraries
    if {![info exists libraries] || ![dict exists $libraries $path]} {
        dict set libraries $path [liberty::read $path]
    }
    set library [dict get $libraries $path]
    set group [liberty::group $library cell $cell]
    set tolerance [template::get drive_sim_rel_tolerance]
    foreach table [liberty::delay_tables $group] {
        dict with table {
            set key [list [string tolower $pin] [string tolower $related] \
                [dict get {positive_unate pos negative_unate neg} $sense] [string range $name 5 end]]
            set arc "$pin $related $sense [string range $name 5 end]"
            if {![dict exists $simulated $key]} {
                fail "$corner $cell $arc: no simulated delays in $log"
                continue
            }
            if {[catch {drive::resistance $library $group} r]} {
                fail "$corner $cell $arc: $r"
                continue
            }
            set sim [dict get $simulated $key]
            dict unset simulated $key
            incr arcs
            set difference [expr {($sim - $r) / $r}]
            set line [format "%s %s %s: Liberty R %.4f kOhm, simulated %.4f kOhm, difference %+.2f %%" \
                $corner $cell $arc $r $sim [expr {100 * $difference}]]
            if {abs($difference) > $tolerance} {
                incr missed
                fail "$line > [expr {100 * $tolerance}] %"
            } else {
                puts "drive-sim $line"
            }
        }
    }
    foreach key [dict keys $simulated] {
        fail "$corner $cell: the bench's arc {$key} has no cell_rise or cell_fall table in $path"
    }
}

proc drive_sim::main {argv} {
    variable failures
    variable arcs
    variable missed
    if {[llength $argv] == 0 || [llength $argv] % 4} {
        puts stderr "usage: tclsh flow/check/drive_sim.tcl CORNER LIBERTY CELL LOG ?CORNER LIBERTY CELL LOG ...?"
        exit 2
    }
    foreach {corner path cell log} $argv {
        if {[catch {judge $corner $path $cell $log} message]} {
            fail "$corner $cell: $message"
        }
    }
    if {$missed} {
        puts "FAIL drive-sim: $missed of $arcs arcs differ from the simulation by more than [template::get drive_sim_rel_tolerance] of the Liberty R"
    } elseif {$failures} {
        puts "FAIL drive-sim: problems above: $failures"
    } else {
        puts "PASS drive-sim: $arcs arcs within [template::get drive_sim_rel_tolerance] of the Liberty R"
    }
    exit [expr {$failures > 0}]
}

drive_sim::main $argv
