# Re-simulation gate: the measurements of each cell's hand-written bench
# (cells/<cell>/resim.sp, run by ngspice at each corner on the gate's own
# extraction, char/resim_extract.tcl) against the committed Liberty's
# entries at the bench's index points, and the Liberty's header against the
# corner's name.
#
# usage: tclsh char/resim.tcl CORNER LIBERTY CELL BENCH LOG ?CORNER LIBERTY CELL BENCH LOG ...?
#
# The corner's process, temperature and supply come from its name, as the
# kit names corners (char/corner_name.tcl), never from the template. The
# header of each Liberty file is checked once per corner, against its name:
#   nom_process, and process in operating_conditions: 1. The kit's Liberty
#     files write process 1 for every corner (ss, tt and ff alike in
#     $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib), so process is no more
#     than a fixed 1 there; the model section is checked through the
#     re-simulated values only, which the bench gets from the section the
#     name gives.
#   nom_temperature, nom_voltage, and temperature and voltage in
#     operating_conditions: the name's temperature and supply;
#   operating_conditions: one group, named after the corner;
#   default_operating_conditions: the corner's name;
#   voltage_map: VPWR and VPB at the supply, VGND and VNB at 0.
# Each must be equal (as numbers, where it is one); a miss prints
# "FAIL resim CORNER header ENTRY".
# The deck reads back from ngspice the temperature and supply it ran at
# (deck_temperature, deck_supply; char/resim_deck.tcl): each must equal the
# name's, or "FAIL resim CORNER CELL deck ..." is printed.
#
# The bench names its arcs in comments "* arc K: RELATED -> PIN", followed,
# for a cell of more than one input, by ", side states S1, S2, ..." (each a
# Liberty `when` over the other inputs) and, optionally, by "; points N,
# M, ..." (the index points the arc runs; without it, every point the bench
# gives). A comment line "* arc K:" that does not read so is refused, and
# so is a point the bench does not give or a point no arc runs. The bench
# reports, in SI units, with .meas (ngspice prints the names in lower
# case):
#   pointN_transition, pointN_load for each index point N = 1, 2, ...
#   arcK_cell_rise_N, arcK_cell_fall_N, arcK_rise_transition_N,
#     arcK_fall_transition_N for each point N the arc runs: the largest over
#     the arc's side states (the rule of the Liberty's timing groups), so
#     that the bench compares with the table whichever state the table took
#   rise_power_RELATED_PIN_1, fall_power_RELATED_PIN_1 for each related
#     pin and output of its arcs: the internal energy at point 1 as the
#     Liberty header defines it (mean over the side states that switch PIN)
#   rise_capacitance_RELATED, fall_capacitance_RELATED: the largest over
#     the side states, at point 1
#   leakage_when_STATE for every input state (! -> not_, & -> _and_)
#   PIN_when_STATE: the level of every output in every input state.
# The sense of an arc comes from those levels: the side states the bench
# runs must be exactly those in which PIN follows RELATED with one sense
# (else the bench is refused), and the Liberty must hold a timing group of
# that sense for RELATED on PIN.
#
# Tolerances (template keys), each entry judged against its table value:
# - cell_rise, cell_fall, rise_transition, fall_transition:
#   max(resim_rel x |table|, resim_abs_time), the specification's 5 % or
#   2 ps, whichever is larger.
# - capacitance, rise_capacitance, fall_capacitance, rise_power, fall_power,
#   leakage_power per state, cell_leakage_power: resim_rel x |table|. The
#   bench integrates the same physical charge and energy as the
#   characterizer, so it agrees far inside 5 %; 5 % is tight enough to catch
#   a factor of 2, a rise/fall swap (the inverter's rise and fall delays
#   differ by about 40 %, its rise and fall energies in sign) and a leakage
#   state swap or min/max in place of the mean (the states differ by more
#   than a factor of 10).
# - timing_sense: a timing group of the sense the bench's static instances
#   show.
# - function of each output: at every input state, the level the bench's
#   static instances show (PIN_when_STATE), full swing as the functional
#   simulation judges it (sim_high_fraction, sim_low_fraction).
# Each entry prints one line; a miss prints "FAIL resim CORNER CELL ENTRY".
# Exits 1 if any entry misses or anything cannot be read.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow liberty.tcl]
source [file join $root char corner_name.tcl]
source [file join $root flow check ngspice_log.tcl]
source [file join $root flow verilog function.tcl]
source [file join $root flow sim vectors.tcl]

namespace eval resim {
    variable failures 0
    # {corner, Liberty file} -> number of header entries that missed, for
    # the pairs already checked.
    variable headers [dict create]
    # Liberty file -> its parsed library, read once a run (each file is
    # judged once per cell; reading one takes about 2 s).
    variable libraries [dict create]
}

proc resim::library {liberty} {
    variable libraries
    set key [file normalize $liberty]
    if {![dict exists $libraries $key]} {
        dict set libraries $key [liberty::read $liberty]
    }
    return [dict get $libraries $key]
}

# Bench results from an ngspice log: dict name -> SI value. Any error,
# warning, failed measurement or aborted run is refused, but for the kit's
# one warning that flow/check/ngspice_log.tcl names.
proc resim::measurements {log} {
    if {![file exists $log]} {
        error "no ngspice log $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    set problems [ngspice_log::problems $text]
    if {[llength $problems] > 0} {
        error "ngspice reported in $log:\n[join [lrange $problems 0 9] \n]"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^([a-z_0-9]+)\s*=\s*(\S+)} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc resim::measured {values name} {
    if {![dict exists $values $name]} {
        error "the bench gave no $name"
    }
    return [dict get $values $name]
}

# Seconds, farads, joules and watts per Liberty unit, from the header.
proc resim::units {library} {
    set scale [dict create "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    foreach {name symbol} {time_unit s voltage_unit V leakage_power_unit W} {
        set text [liberty::attribute $library $name]
        if {![regexp "^(\[0-9.\]+)(\[munpf\]?)$symbol\$" $text -> number prefix]} {
            error "cannot read $name '$text'"
        }
        dict set units $name [expr {$number * [dict get $scale $prefix]}]
    }
    lassign [liberty::complex $library capacitive_load_unit] number suffix
    if {![regexp {^([munpf]?)f$} [string tolower $suffix] -> prefix]} {
        error "cannot read capacitive_load_unit '$number $suffix'"
    }
    dict set units capacitance [expr {$number * [dict get $scale $prefix]}]
    dict set units energy [expr {[dict get $units capacitance] * [dict get $units voltage_unit] ** 2}]
    return $units
}

proc resim::judge {corner cell entry table bench limit rule} {
    variable failures
    set difference [expr {abs($bench - $table)}]
    set text [format "%s: table %.6g, bench %.6g, difference %.3g, limit %.3g (%s)" \
        $entry $table $bench $difference $limit $rule]
    if {$difference <= $limit} {
        puts "  ok $text"
    } else {
        incr failures
        puts "FAIL resim $corner $cell $text"
    }
}

# Equal as numbers when both are numbers, else as text.
proc resim::same {held wanted} {
    if {[string is double -strict $held] && [string is double -strict $wanted]} {
        return [expr {$held == $wanted}]
    }
    return [expr {$held eq $wanted}]
}

# One header entry; SOURCE says where the wanted value comes from.
proc resim::header_entry {corner entry held wanted {source "the corner's name gives"}} {
    variable failures
    if {[same $held $wanted]} {
        puts "  ok header $entry: $held, $source $wanted"
        return 0
    }
    incr failures
    puts "FAIL resim $corner header $entry: the Liberty has $held, $source $wanted"
    return 1
}

# A simple attribute that must be a number.
proc resim::number {group name} {
    set value [liberty::attribute $group $name]
    if {![string is double -strict $value]} {
        error "[liberty::group_key $group] (line [dict get $group line]): $name '$value' is not a number"
    }
    return $value
}

# The Liberty's header entries against the corner's name; returns how many
# differ. Called once per Liberty file.
proc resim::header {corner conditions library} {
    set kit_process 1
    set kit "the kit's Liberty files write for every corner"
    set temperature [dict get $conditions temperature]
    set supply [dict get $conditions supply]
    set missed 0
    incr missed [header_entry $corner nom_process [number $library nom_process] $kit_process $kit]
    incr missed [header_entry $corner nom_temperature [number $library nom_temperature] $temperature]
    incr missed [header_entry $corner nom_voltage [number $library nom_voltage] $supply]
    set groups [liberty::groups $library operating_conditions]
    if {[llength $groups] != 1} {
        error "the Liberty has [llength $groups] operating_conditions groups, not one"
    }
    set conditions_group [lindex $groups 0]
    incr missed [header_entry $corner "operating_conditions name" [lindex [dict get $conditions_group args] 0] $corner]
    incr missed [header_entry $corner "operating_conditions process" [number $conditions_group process] $kit_process $kit]
    incr missed [header_entry $corner "operating_conditions temperature" [number $conditions_group temperature] $temperature]
    incr missed [header_entry $corner "operating_conditions voltage" [number $conditions_group voltage] $supply]
    incr missed [header_entry $corner default_operating_conditions [liberty::attribute $library default_operating_conditions] $corner]
    set maps [dict create]
    foreach item [dict get $library items] {
        if {[dict get $item kind] eq "complex" && [dict get $item name] eq "voltage_map"} {
            set words [liberty::words [dict get $item args]]
            if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                error "line [dict get $item line]: voltage_map '[join $words {, }]' is not a pin and a number"
            }
            dict set maps {*}$words
        }
    }
    foreach {pin wanted} [list VPWR $supply VPB $supply VGND 0 VNB 0] {
        if {![dict exists $maps $pin]} {
            error "the Liberty has no voltage_map for $pin"
        }
        incr missed [header_entry $corner "voltage_map $pin" [dict get $maps $pin] $wanted]
    }
    return $missed
}

# The temperature and supply ngspice ran the deck at.
proc resim::deck {corner name conditions values} {
    variable failures
    foreach {entry key} {temperature deck_temperature supply deck_supply} {
        set held [measured $values $key]
        set wanted [dict get $conditions $entry]
        # Equal: ngspice prints 7 significant digits, the name's values have
        # at most 3.
        if {$held == $wanted} {
            puts "  ok deck $entry: ngspice ran at [format %.7g $held], the corner's name gives $wanted"
        } else {
            incr failures
            puts "FAIL resim $corner $name deck $entry: ngspice ran at [format %.7g $held], the corner's name gives $wanted"
        }
    }
}

proc resim::check {corner liberty name bench log} {
    variable failures
    variable headers
    set rel [template::get resim_rel]
    set abs_time [template::get resim_abs_time]
    set conditions [corner_name::parse $corner]
    set supply [dict get $conditions supply]
    set library [library $liberty]
    set key [list $corner [file normalize $liberty]]
    if {![dict exists $headers $key]} {
        puts "resim $corner header of $liberty against the corner's name: [dict get $conditions process], [dict get $conditions temperature] C, [dict get $conditions supply] V"
        if {[catch {header $corner $conditions $library} missed]} {
            error "header of $liberty: $missed"
        }
        dict set headers $key $missed
    } elseif {[dict get $headers $key] > 0} {
        incr failures [dict get $headers $key]
        puts "  header of $liberty: [dict get $headers $key] entries missed, above"
    } else {
        puts "  header of $liberty: agrees with the corner's name, above"
    }
    set values [measurements $log]
    deck $corner $name $conditions $values
    set f [open $bench]
    set bench_text [read $f]
    close $f
    set arcs [bench_arcs $bench $bench_text]
    set units [units $library]
    set cells [liberty::groups $library cell $name]
    if {[llength $cells] != 1} {
        error "$liberty has no cell $name"
    }
    set cell [lindex $cells 0]
    set inputs [lmap group [liberty::groups $cell pin] {
        expr {[liberty::attribute $group direction ""] eq "input" ? [lindex [dict get $group args] 0] : [continue]}
    }]
    set time_unit [dict get $units time_unit]
    set cap_unit [dict get $units capacitance]

    set points [lsort -integer [regsub -all {point(\d+)_transition} \
        [lsearch -all -inline -regexp [dict keys $values] {^point\d+_transition$}] {\1}]]
    if {[lindex $points 0] != 1} {
        error "the bench gave no point1_transition"
    }
    # The points each arc runs: those it names, each one the bench gives,
    # or every point; each point the bench gives is run by some arc.
    set run {}
    foreach arc $arcs {
        lassign $arc k related pin sides arc_points
        foreach point $arc_points {
            if {$point ni $points} {
                error "the bench's arc $k ($related->$pin) names point $point, which the bench does not give (points [join $points {, }])"
            }
        }
        lappend run {*}[expr {[llength $arc_points] ? $arc_points : $points}]
    }
    foreach point $points {
        if {$point ni $run} {
            error "the bench gives point $point, which no arc runs"
        }
    }
    set energies {}
    foreach arc $arcs {
        lassign $arc k related pin sides arc_points
        foreach port [list $related $pin] {
            if {[llength [liberty::groups $cell pin $port]] != 1} {
                error "$liberty: $name has no pin $port"
            }
        }
        if {$related ni $inputs} {
            error "$liberty: pin $related of $name is not an input"
        }
        set arc_name "$related->$pin"
        set sense [arc_sense $values $supply $inputs $k $related $pin $sides]
        set out [liberty::group $cell pin $pin]
        set timing {}
        set table_senses {}
        foreach group [liberty::groups $out timing] {
            if {[liberty::attribute $group related_pin] ne $related} continue
            lappend table_senses [liberty::attribute $group timing_sense]
            if {[lindex $table_senses end] eq $sense} { set timing $group }
        }
        if {$timing eq ""} {
            incr failures
            puts "FAIL resim $corner $name timing_sense $arc_name: table [join $table_senses { and }], bench $sense"
            continue
        }
        puts "  ok timing_sense $arc_name: table [join $table_senses { and }], bench $sense"
        foreach point [expr {[llength $arc_points] ? $arc_points : $points}] {
            set transition [expr {[measured $values point${point}_transition] / $time_unit}]
            set load [expr {[measured $values point${point}_load] / $cap_unit}]
            set where [format "%s %s at (%.4g, %.4g)" $arc_name $sense $transition $load]
            foreach entry {cell_rise cell_fall rise_transition fall_transition} {
                set group [lindex [liberty::groups $timing $entry] 0]
                if {$group eq ""} {
                    error "$liberty: $name $arc_name $sense has no $entry"
                }
                set table [liberty::lookup [liberty::table $group] $transition $load]
                set bench_value [expr {[measured $values arc${k}_${entry}_$point] / $time_unit}]
                judge $corner $name "$entry $where" $table $bench_value \
                    [expr {max($rel * abs($table), $abs_time)}] "max($rel x |table|, $abs_time)"
            }
        }
        if {[list $related $pin] ni $energies} {
            lappend energies [list $related $pin]
        }
    }

    # Internal energy per related pin and output, at point 1.
    set transition [expr {[measured $values point1_transition] / $time_unit}]
    set load [expr {[measured $values point1_load] / $cap_unit}]
    foreach pair $energies {
        lassign $pair related pin
        set power {}
        foreach group [liberty::groups [liberty::group $cell pin $pin] internal_power] {
            if {[liberty::attribute $group related_pin] eq $related} { set power $group }
        }
        if {$power eq ""} {
            error "$liberty: $name pin $pin has no internal_power related to $related"
        }
        foreach entry {rise_power fall_power} {
            set group [lindex [liberty::groups $power $entry] 0]
            if {$group eq ""} {
                error "$liberty: $name $related->$pin has no $entry"
            }
            set table [liberty::lookup [liberty::table $group] $transition $load]
            set key [string tolower ${entry}_${related}_${pin}_1]
            set bench_value [expr {[measured $values $key] / [dict get $units energy]}]
            judge $corner $name [format "%s %s->%s at (%.4g, %.4g)" $entry $related $pin $transition $load] \
                $table $bench_value [expr {$rel * abs($table)}] "$rel x |table|"
        }
    }

    # Input capacitance of each related pin.
    foreach related [lsort -unique [lmap arc $arcs {lindex $arc 1}]] {
        set in [liberty::group $cell pin $related]
        set key [string tolower $related]
        set rise [expr {[measured $values rise_capacitance_$key] / $cap_unit}]
        set fall [expr {[measured $values fall_capacitance_$key] / $cap_unit}]
        foreach entry {rise_capacitance fall_capacitance capacitance} bench_value [list $rise $fall [expr {($rise + $fall) / 2}]] {
            set table [liberty::attribute $in $entry]
            judge $corner $name "$entry $related" $table $bench_value [expr {$rel * abs($table)}] "$rel x |table|"
        }
    }

    set power_unit [dict get $units leakage_power_unit]
    set sum 0.0
    set count 0
    foreach group [liberty::groups $cell leakage_power] {
        set when [liberty::attribute $group when]
        set key leakage_when_[string tolower [string map {! not_ & _and_} $when]]
        set bench_value [expr {[measured $values $key] / $power_unit}]
        set sum [expr {$sum + $bench_value}]
        incr count
        set table [liberty::attribute $group value]
        judge $corner $name "leakage_power when $when" $table $bench_value [expr {$rel * abs($table)}] "$rel x |table|"
    }
    set bench_states [llength [lsearch -all [dict keys $values] leakage_when_*]]
    if {$count == 0 || $count != $bench_states} {
        error "$liberty has $count leakage states for $name, the bench $bench_states"
    }
    set table [liberty::attribute $cell cell_leakage_power]
    judge $corner $name "cell_leakage_power (mean of the states)" $table [expr {$sum / $count}] \
        [expr {$rel * abs($table)}] "$rel x |table|"
    function_levels $corner $name $cell $inputs $values $supply
}

# Each output's Liberty function at every input state against the level the
# bench's static instances show there (PIN_when_STATE): 1 at or above
# sim_high_fraction of the supply, 0 at or below sim_low_fraction (the
# functional simulation's full swing), a level between them matches neither.
proc resim::function_levels {corner name cell inputs values supply} {
    variable failures
    set high [template::get sim_high_fraction]
    set low [template::get sim_low_fraction]
    foreach group [liberty::groups $cell pin] {
        if {[liberty::attribute $group direction ""] ne "output"} {
            continue
        }
        set pin [lindex [dict get $group args] 0]
        set function [liberty::attribute $group function ""]
        set misses {}
        set states [vectors::all [llength $inputs]]
        foreach bits $states {
            set state [dict create {*}[concat {*}[lmap input $inputs bit [split $bits ""] {list $input $bit}]]]
            set when [when $inputs $state]
            set volts [measured $values [string tolower "${pin}_when_[string map {! not_ & _and_} $when]"]]
            if {[catch {function::value $function $inputs $state} table]} {
                lappend misses "the function does not read: $table"
                break
            }
            if {$volts >= $high * $supply} {
                set bench 1
            } elseif {$volts <= $low * $supply} {
                set bench 0
            } else {
                set bench "neither"
            }
            if {$table ne $bench} {
                lappend misses "$table at $when, the bench [format %.6g $volts] V ($bench)"
            }
        }
        if {[llength $misses] > 0} {
            incr failures
            puts "FAIL resim $corner $name function $pin: table \"$function\" gives [join $misses {; }]"
        } else {
            puts "  ok function $pin: table \"$function\" gives the bench's level at each of [llength $states] input states"
        }
    }
}

# The arcs a bench names, in lines "* arc K: RELATED -> PIN" and, for a cell
# with more than one input, ", side states S1, S2, ..." (each a Liberty
# `when` over the other inputs, e.g. !B&CIN), then optionally "; points N,
# M, ...": a list of {K RELATED PIN SIDES POINTS}, SIDES a list of dicts
# input -> 0/1 (one empty dict for a one-input cell), POINTS the points
# named (empty: every point).
proc resim::bench_arcs {bench text} {
    set arcs {}
    foreach line [regexp -all -inline -line {^\*\s*arc\s+\d+:.*$} $text] {
        if {![regexp {^\*\s*arc\s+(\d+):\s*(\S+)\s*->\s*([^\s,;]+)\s*(?:,\s*side states\s+([^;]*?))?\s*(?:;\s*points\s+(\d+(?:\s*,\s*\d+)*))?\s*$} \
                $line -> k related pin sides points]} {
            error "$bench: cannot read the arc line '$line'"
        }
        set points [lmap point [split $points ,] {scan [string trim $point] %d}]
        set states {}
        if {$sides eq ""} {
            lappend states {}
        }
        foreach side [split $sides ,] {
            set state [dict create]
            foreach term [split [string trim $side] &] {
                if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> not input]} {
                    error "$bench: arc $k: cannot read side state '[string trim $side]'"
                }
                dict set state $input [expr {$not eq "!" ? 0 : 1}]
            }
            lappend states $state
        }
        lappend arcs [list $k $related $pin $states $points]
    }
    if {[llength $arcs] == 0} {
        error "$bench names no arc (* arc K: RELATED -> PIN, side states ...)"
    }
    return $arcs
}

# The `when` of a state (dict input -> 0/1) with the inputs in pin order.
proc resim::when {inputs state} {
    return [join [lmap input $inputs {
        expr {![dict exists $state $input] ? [continue] : [dict get $state $input] ? $input : "!$input"}
    }] &]
}

# The sense of a bench's arc from its static instances: the output PIN's
# level (measurement PIN_when_STATE) with RELATED low and high in every side
# state. The side states that the bench runs must be all those, and only
# those, in which the output follows RELATED with one sense (the states the
# Liberty's timing group of that sense is the worst over).
proc resim::arc_sense {values supply inputs k related pin sides} {
    set others [lsearch -all -inline -exact -not $inputs $related]
    set by_sense [dict create positive_unate {} negative_unate {}]
    set n [llength $others]
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set side [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set side [lindex $others $i] [expr {($code >> ($n - 1 - $i)) & 1}]
        }
        set levels {}
        foreach level {0 1} {
            set state [dict merge $side [dict create $related $level]]
            set key [string tolower "${pin}_when_[string map {! not_ & _and_} [when $inputs $state]]"]
            lappend levels [measured $values $key]
        }
        lassign $levels low high
        if {$low < $supply / 2 && $high > $supply / 2} {
            dict lappend by_sense positive_unate [when $inputs $side]
        } elseif {$low > $supply / 2 && $high < $supply / 2} {
            dict lappend by_sense negative_unate [when $inputs $side]
        }
    }
    set ran [lsort [lmap side $sides {when $inputs $side}]]
    dict for {sense states} $by_sense {
        if {[lsort $states] eq $ran} {
            return $sense
        }
    }
    error "the bench's arc $k ($related->$pin) runs the side states {[join $ran {, }]}; its static instances show positive_unate in {[join [dict get $by_sense positive_unate] {, }]} and negative_unate in {[join [dict get $by_sense negative_unate] {, }]}"
}

proc resim::main {argv} {
    variable failures
    if {[llength $argv] == 0 || [llength $argv] % 5 != 0} {
        puts stderr "usage: tclsh char/resim.tcl CORNER LIBERTY CELL BENCH LOG ?...?"
        exit 2
    }
    set failed 0
    foreach {corner liberty cell bench log} $argv {
        set failures 0
        puts "resim $corner $cell: bench $bench against $liberty"
        if {[catch {check $corner $liberty $cell $bench $log} message]} {
            puts "FAIL resim $corner $cell: $message"
            set failed 1
        } elseif {$failures > 0} {
            puts "FAIL resim $corner $cell: $failures entries outside tolerance"
            set failed 1
        } else {
            puts "PASS resim $corner $cell: every entry within tolerance"
        }
    }
    exit $failed
}

resim::main $argv
