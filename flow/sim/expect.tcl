# Expected outputs of every logic cell at every input vector, from Icarus
# running the Verilog model (not from the cell definition's function).
# usage: tclsh flow/sim/expect.tcl VERILOG OUT WORK
# OUT gets one line a cell, vector and output: "CELL VECTOR OUTPUT 0|1".
# The model is compiled with USE_POWER_PINS, supplies tied to 1 and 0; an
# output of x or z, a missing line or a failed run is an error. A variant
# (imsac__<base>_v<n>) has no module of its own: it is judged against its
# base's, the module of its schematic.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]
source [file join $here vectors.tcl]

proc bench {cells} {
    set lines [list "`timescale 1ns / 1ps" "module imsac_expect_bench;"]
    set body {}
    foreach cell $cells {
        set name [dict get $cell name]
        set module imsac__[dict get $cell schematic]
        set inputs [dict get $cell inputs]
        set outputs [dict keys [dict get $cell outputs]]
        set supplies [dict get $cell supplies]
        set connections {}
        foreach port [dict get $cell ports] {
            if {[dict exists $supplies $port]} {
                set level [expr {[dict get $supplies $port] in {power nwell} ? "1'b1" : "1'b0"}]
                lappend connections ".$port\($level\)"
            } elseif {$port in $inputs} {
                lappend lines "  reg ${name}_$port;"
                lappend connections ".$port\(${name}_$port\)"
            } else {
                lappend lines "  wire ${name}_$port;"
                lappend connections ".$port\(${name}_$port\)"
            }
        }
        lappend lines "  $module u_$name ([join $connections {, }]);"
        foreach bits [vectors::all [llength $inputs]] {
            foreach input $inputs bit [split $bits ""] {
                lappend body "    ${name}_$input = 1'b$bit;"
            }
            lappend body "    #10;"
            foreach output $outputs {
                lappend body "    \$display(\"imsac_expect $name [vectors::name $bits] $output %b\", ${name}_$output);"
            }
        }
    }
    lappend lines "  initial begin" {*}$body "    \$display(\"imsac: done\");" "    \$finish;" "  end" "endmodule"
    return [join $lines "\n"]
}

proc expect {verilog out work} {
    if {![file exists $verilog]} {
        error "no Verilog model $verilog"
    }
    file mkdir $work
    set cells [lmap name [cells::logic] {cells::read $name}]
    set bench [file join $work expect_bench.v]
    set f [open $bench w]
    puts $f [bench $cells]
    close $f
    set vvp [file join $work expect_bench.vvp]
    if {[catch {exec iverilog -DUSE_POWER_PINS -o $vvp $verilog $bench 2>@1} output] || $output ne ""} {
        error "iverilog does not compile $verilog with the bench: $output"
    }
    if {[catch {exec timeout 300 vvp -n $vvp 2>@1} output]} {
        error "vvp failed: $output"
    }
    if {![regexp -line {^imsac: done$} $output]} {
        error "the bench did not finish"
    }
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^imsac_expect (\S+) (\S+) (\S+) (\S+)$} $line -> cell vector pin value]} {
            if {$value ni {0 1}} {
                error "the model gives $cell $pin = $value at vector $vector"
            }
            dict set found [list $cell $vector $pin] $value
        }
    }
    set lines {}
    foreach cell $cells {
        foreach bits [vectors::all [llength [dict get $cell inputs]]] {
            foreach output [dict keys [dict get $cell outputs]] {
                set key [list [dict get $cell name] [vectors::name $bits] $output]
                if {![dict exists $found $key]} {
                    error "no model output for [join $key { }]"
                }
                lappend lines "[join $key { }] [dict get $found $key]"
            }
        }
    }
    file mkdir [file dirname $out]
    set f [open $out w]
    puts $f [join $lines "\n"]
    close $f
    return [llength $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/sim/expect.tcl VERILOG OUT WORK"
        exit 2
    }
    if {[catch {expect {*}$argv} result]} {
        puts "FAIL sim expected outputs: $result"
        exit 1
    }
    puts "PASS sim expected outputs: $result from Icarus on [lindex $argv 0]"
}
