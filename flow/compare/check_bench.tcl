# The comparison check's own bench (make compare-check), written from the
# cell's logic (cells/<base>/cell.tcl) and its extracted subcircuit line; it
# shares no code with the table's bench (cells/<base>/dcell.sp,
# flow/compare/deck.tcl) or its header (char/resim_deck.tcl). One instance
# for each load, switching input and state of the other inputs, each with
# its own VPWR source, so that each instance's energy is measured apart;
# held-high inputs hang on a source of their own. Ports are connected by
# name. The input transition and loads are the template's study points.
#
# usage: tclsh flow/compare/check_bench.tcl CORNER CELL NETLIST OUT

set here [file dirname [info script]]
source [file join $here kit.tcl]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. char corner_name.tcl]
package require fileutil

namespace eval check_bench {}

# Value of a Liberty function (&, |, ^, !, brackets) for input values.
proc check_bench::evaluate {function values} {
    set expression [regsub -all {\m([A-Za-z_]\w*)\M} $function {[dict get $values \1]}]
    return [expr [subst $expression]]
}

# The instances: a list of dicts index, load (1 or 2), pin, held (pin ->
# 0/1 of every other input), switching (output -> rise or fall, its edge
# when pin rises; outputs that do not switch are left out).
proc check_bench::instances {base} {
    set cell [cells::read $base]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set instances {}
    set index 0
    foreach load {1 2} {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            for {set state 0} {$state < (1 << [llength $others])} {incr state} {
                set held [dict create]
                foreach other $others bit [lrange [split [format %032b $state] ""] end-[expr {[llength $others] - 1}] end] {
                    if {$other ne ""} { dict set held $other $bit }
                }
                set switching [dict create]
                dict for {output function} $outputs {
                    set low [evaluate $function [dict merge $held [dict create $pin 0]]]
                    set high [evaluate $function [dict merge $held [dict create $pin 1]]]
                    if {$low != $high} {
                        dict set switching $output [expr {$high ? "rise" : "fall"}]
                    }
                }
                lappend instances [dict create index [incr index] load $load pin $pin held $held switching $switching]
            }
        }
    }
    return $instances
}

proc check_bench::ports {cell netlist} {
    set text [fileutil::cat $netlist]
    if {![regexp -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $text -> ports]} {
        error "$netlist holds no subcircuit line of $cell"
    }
    return [string toupper [string trim $ports]]
}

proc check_bench::write {corner cell netlist out} {
    set base [compare_kit::base $cell]
    set definition [cells::read $base]
    set conditions [corner_name::parse $corner]
    set ports [ports $cell $netlist]
    if {[lsort $ports] ne [lsort [dict get $definition ports]]} {
        error "the ports {$ports} of $netlist are not those of $base"
    }
    set transition [template::get study_input_transition]
    lassign [template::get study_output_loads] load1 load2
    set lines [list "* compare-check bench of $cell at $corner (flow/compare/check_bench.tcl)"]
    lappend lines ".lib [corner_name::models] [dict get $conditions process]"
    lappend lines ".temp [dict get $conditions temperature]" ".param supply=[dict get $conditions supply]"
    lappend lines ".include [file normalize $netlist]" ".option num_threads=1"
    lappend lines ".param ramp=[expr {$transition / 0.6}]n load1=${load1}p load2=${load2}p half='supply/2'"
    lappend lines "Vhold hold 0 {supply}" "Btemperature temperature 0 V=temper"
    lappend lines ".meas tran check_temperature max v(temperature)" ".meas tran check_supply max v(hold)"
    foreach instance [instances $base] {
        dict with instance {
            lappend lines "* $index: $pin switches, held [expr {$held eq {} ? {none} : $held}], load $load"
            lappend lines "VP$index vp$index 0 {supply}"
            lappend lines "VIN$index in$index 0 pwl(0 0 2n 0 {2n+ramp} {supply} 12n {supply} {12n+ramp} 0)"
            set nodes [lmap port $ports {
                if {$port eq $pin} {
                    string cat in$index
                } elseif {[dict exists $held $port]} {
                    expr {[dict get $held $port] ? "hold" : "0"}
                } elseif {$port in {VGND VNB}} {
                    string cat 0
                } elseif {$port in {VPWR VPB}} {
                    string cat vp$index
                } else {
                    string cat [string tolower $port]$index
                }
            }]
            lappend lines "X$index $nodes $cell"
            foreach output [dict keys [dict get $definition outputs]] {
                lappend lines "C${index}[string tolower $output] [string tolower $output]$index 0 {load$load}"
            }
            dict for {output edge} $switching {
                set node [string tolower $output]$index
                set other [expr {$edge eq "rise" ? "fall" : "rise"}]
                lappend lines ".meas tran d${index}_[string tolower $output]_r trig v(in$index) val=half rise=1 targ v($node) val=half $edge=1"
                lappend lines ".meas tran d${index}_[string tolower $output]_f trig v(in$index) val=half fall=1 targ v($node) val=half $other=1"
            }
            lappend lines ".meas tran e$index integ i(VP$index) from=1.5n to=24n"
            lappend lines ".meas tran q$index integ i(VIN$index) from=1.5n to=11.5n"
        }
    }
    lappend lines ".tran 1p 24n 0 2p" ".end"
    set f [open $out w]
    puts $f [join $lines \n]
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh flow/compare/check_bench.tcl CORNER CELL NETLIST OUT"
        exit 2
    }
    if {[catch {check_bench::write {*}$argv} message]} {
        puts "FAIL compare-check bench [lindex $argv 1] [lindex $argv 0]: $message"
        exit 1
    }
}
