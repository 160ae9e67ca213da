# Drive bench (make drive-sim-check): the body of an ngspice deck that
# measures, on the re-simulation's own extraction, the 50 % delay of every
# arc of a cell at the middle input transition and the two largest loads of
# the template's characterization index, so that flow/check/drive_sim.tcl
# takes the drive resistance of each arc from ngspice and not from the
# characterizer. It shares no code with char/: the arcs come from the
# cell's logic (cells/<cell>/cell.tcl), the port order from the netlist's
# own subcircuit line; char/resim_deck.tcl then prepends the corner's
# header (.lib, .temp, .param supply from the corner's name, .include of
# the netlist).
#
# Each arc (related pin, output, sense) runs in one state of the other
# inputs, the first in counting order in which the output follows the pin
# with that sense: the output stage alone sets the slope over the two
# largest loads: run once in every state at tt, the states' slopes of an
# arc lay within 1.3 % of one another (fa_mirror_1; ha_1's within 0.01 %),
# where the Liberty takes the worst state. One instance per related pin, such state, input edge
# and load, each starting from the DC operating point of its first state;
# the input ramps over tr/0.6 (a 20-80 % time) from 1 ns. Every output
# that the edge switches in that state has a measurement named
#   d_OUTPUT_PIN_SENSE_EDGE_STATE_lK   (lower case, as ngspice prints it)
# SENSE pos or neg (the output follows the pin or its complement), EDGE the
# output's (rise or fall), STATE the other inputs (e.g. b0_cin1, or "none"),
# K 1 or 2 (the smaller, the larger load). The bench also reports its own
# points: drive_transition, drive_load1, drive_load2 (SI units).
#
# usage: tclsh flow/drive/bench.tcl CELL NETLIST OUT

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow check drive.tcl]
source [file join $root flow verilog function.tcl]

proc refuse {message} {
    puts "FAIL drive-sim bench $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/drive/bench.tcl CELL NETLIST OUT"
    exit 2
}
lassign $argv name netlist out
set definition [file join $root cells $name cell.tcl]
foreach file [list $definition $netlist] {
    if {![file exists $file]} { refuse "$name: $file is missing" }
}
source $definition
set inputs [dict get $cell inputs]
set outputs [dict get $cell outputs]
set f [open $netlist]
set text [read $f]
close $f
if {![regexp -line "^\\.subckt\\s+imsac__$name\\s+(.*)\$" $text -> ports]} {
    refuse "$name: $netlist holds no subcircuit line of imsac__$name"
}
set ports [string toupper [string trim $ports]]
set known [concat $inputs [dict keys $outputs] VGND VNB VPB VPWR]
if {[lsort $ports] ne [lsort $known]} {
    refuse "$name: the netlist's ports {$ports} are not the cell's {[lsort $known]}"
}

# The drive check's points: the middle input transition, the two largest
# loads.
lassign [drive::points] tr cl1 cl2

set body "* Drive bench of imsac__$name, written by flow/drive/bench.tcl from\n"
append body "* [file join cells $name cell.tcl] and the subcircuit line of [file tail $netlist].\n"
append body ".param tr=${tr}n cl1=${cl1}p cl2=${cl2}p half='supply/2'\n"
append body "VDD vdd 0 {supply}\n"
set measures ""
set k 0
foreach pin $inputs {
    # Each output's sense in the pin at every state of the other inputs
    # (flow/verilog/function.tcl), the states in counting order.
    set senses [dict create]
    dict for {output expression} $outputs {
        dict set senses $output [function::senses $expression $inputs $pin]
    }
    set covered {}
    foreach {state _} [dict get $senses [lindex [dict keys $outputs] 0]] {
        # The arcs this state runs that no earlier state ran: output -> sense.
        set new [dict create]
        dict for {output pairs} $senses {
            set sense [dict get $pairs $state]
            if {$sense ne "none" && "$output $sense" ni $covered} {
                dict set new $output $sense
                lappend covered "$output $sense"
            }
        }
        if {[dict size $new] == 0} continue
        set words [lmap {other bit} $state {string cat [string tolower $other] $bit}]
        set state_name [expr {[llength $words] ? [join $words _] : "none"}]
        foreach {edge from} {rise 0 fall 1} {
            set wave [expr {$from ? "pwl(0 {supply} 1n {supply} {1n+tr/0.6} 0)" : "pwl(0 0 1n 0 {1n+tr/0.6} {supply})"}]
            foreach load {1 2} {
                incr k
                append body "* instance $k: $pin ${edge}s, $state_name, load cl$load\n"
                append body "V$k in$k 0 $wave\n"
                set nodes {}
                foreach port $ports {
                    if {$port eq $pin} {
                        lappend nodes in$k
                    } elseif {[dict exists $state $port]} {
                        lappend nodes [expr {[dict get $state $port] ? "vdd" : "0"}]
                    } elseif {$port in {VGND VNB}} {
                        lappend nodes 0
                    } elseif {$port in {VPWR VPB}} {
                        lappend nodes vdd
                    } else {
                        lappend nodes [string tolower $port]$k
                    }
                }
                append body "X$k $nodes imsac__$name\n"
                dict for {output expression} $outputs {
                    set node [string tolower $output]$k
                    append body "C${output}$k $node 0 {cl$load}\n"
                    if {![dict exists $new $output]} continue
                    set sense [dict get $new $output]
                    set out_edge [expr {($sense eq "positive") == ($edge eq "rise") ? "rise" : "fall"}]
                    set measure [string tolower "d_${output}_${pin}_[string range $sense 0 2]_${out_edge}_${state_name}_l$load"]
                    append measures ".meas tran $measure trig v(in$k) val=half $edge=1 targ v($node) val=half $out_edge=1\n"
                }
            }
        }
    }
}
if {$measures eq ""} {
    refuse "$name: no input edge switches an output"
}
append body ".tran 1p 4n 0 5p\n"
append body ".meas tran drive_transition param='tr'\n"
append body ".meas tran drive_load1 param='cl1'\n"
append body ".meas tran drive_load2 param='cl2'\n"
append body $measures
append body ".end\n"
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f $body
close $f
puts "drive-sim bench imsac__$name: $k instances, [regexp -all -line {^\.meas tran d_} $measures] delays, ports {$ports}"
