# Check a Verilog view against the Liberty files it was written from.
# usage: tclsh flow/verilog/check.tcl VERILOG LIBERTY_DIR WORK
#
# At every corner of the template:
#  1. Icarus compiles the view with and without USE_POWER_PINS.
#  2. OpenSTA reads imsac__<corner>.lib and reports (report_dcalc) each arc's
#     delay at the template's verilog_delay_transition and verilog_delay_load:
#     the Liberty's value, read by a tool that shares no code with the writer.
#  3. The specify lines Icarus's preprocessor keeps for the corner
#     (iverilog -E) must hold the same arcs, with (rise, fall) equal to
#     OpenSTA's output-rise and output-fall delays (to OpenSTA's float
#     precision, 1e-6 relative). An arc is an input edge and an output edge:
#     a path +=> gives the output's rise after the input's, -=> after its
#     fall, => after either; state-dependent paths (`if`) of one arc must
#     agree.
#  4. Icarus simulates the view with -gspecify, toggling each input over every
#     value of the other inputs; each output edge it sees must come after
#     OpenSTA's delay for that arc, to half the `timescale precision
#     (Icarus rounds delays to it) and OpenSTA's float precision, and every
#     arc OpenSTA reports must be seen.
# One verdict line a corner, "PASS verilog CORNER: ..." or "FAIL verilog
# CORNER: ..."; the exit status is non-zero when any corner fails.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]

namespace eval check {
    variable failures 0
}

proc check::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    return [list $status $output]
}

proc check::fail {corner message} {
    variable failures
    incr failures
    puts "FAIL verilog $corner: $message"
}

proc check::write_file {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

proc check::logic_cells {} {
    set result {}
    foreach name [cells::library_logic] {
        lappend result [cells::read $name]
    }
    return $result
}

# A top module with one instance of every logic cell, signal pins only.
proc check::netlist {cells} {
    set ports {}
    set body {}
    foreach cell $cells {
        set name [dict get $cell name]
        set connections {}
        foreach pin [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]] {
            lappend ports ${name}_$pin
            lappend connections ".$pin\(${name}_$pin\)"
        }
        lappend body "  $name u_$name ([join $connections {, }]);"
    }
    set lines [list "module top ([join $ports {, }]);"]
    foreach cell $cells {
        set name [dict get $cell name]
        foreach pin [dict get $cell inputs] {
            lappend lines "  input ${name}_$pin;"
        }
        foreach pin [dict keys [dict get $cell outputs]] {
            lappend lines "  output ${name}_$pin;"
        }
    }
    return [join [concat $lines $body [list endmodule]] "\n"]
}

# OpenSTA's delays: dict {cell input input_edge output output_edge} -> delay
# (ns); each edge rise or fall.
proc check::sta_delays {corner liberty netlist work cells} {
    set script [file join $work sta_$corner.tcl]
    set lines [list \
        "read_liberty [list [file normalize $liberty]]" \
        "read_verilog [list [file normalize $netlist]]" \
        "link_design top" \
        "set_input_transition [template::get verilog_delay_transition] \[all_inputs\]" \
        "set_load [template::get verilog_delay_load] \[all_outputs\]"]
    foreach cell $cells {
        set name [dict get $cell name]
        foreach input [dict get $cell inputs] {
            foreach output [dict keys [dict get $cell outputs]] {
                lappend lines "puts \"imsac_arc $name $input $output\""
                lappend lines "report_dcalc -from u_$name/$input -to u_$name/$output -digits 10"
            }
        }
    }
    lappend lines "puts \"imsac: done\""
    write_file $script [join $lines "\n"]
    lassign [run timeout 300 sta -no_init -no_splash -exit $script] status output
    write_file [file join $work sta_$corner.log] $output
    if {$status || ![regexp -line {^imsac: done$} $output]} {
        error "OpenSTA did not finish (log [file join $work sta_$corner.log])"
    }
    if {[regexp -line {^(Error|Warning).*$} $output line]} {
        error "OpenSTA: $line"
    }
    set delays [dict create]
    set key {}
    set edge {}
    foreach line [split $output "\n"] {
        if {[regexp {^imsac_arc (\S+) (\S+) (\S+)$} $line -> cell input output]} {
            set key [list $cell $input $output]
        } elseif {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from from_edge to to_edge]} {
            if {[list $from $to] ne [lrange $key 1 2]} {
                error "OpenSTA reported $line under [lrange $key 1 2]"
            }
            set edge [list [edge $from_edge] [edge $to_edge]]
        } elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
            if {$edge eq ""} {
                error "OpenSTA: a delay without an arc line"
            }
            lassign $key cell input output
            set arc [list $cell $input [lindex $edge 0] $output [lindex $edge 1]]
            if {[dict exists $delays $arc] && ![same [dict get $delays $arc] $delay]} {
                error "OpenSTA: two delays for [arc_text $arc]: [dict get $delays $arc] and $delay"
            }
            dict set delays $arc $delay
            set edge {}
        }
    }
    return $delays
}

proc check::edge {mark} {
    return [expr {$mark eq "^" ? "rise" : "fall"}]
}

# An arc as the messages name it: "imsac__inv_1 A fall -> Y rise".
proc check::arc_text {arc} {
    lassign $arc cell input input_edge output output_edge
    return "$cell $input $input_edge -> $output $output_edge"
}

proc check::same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b)) + 1e-12}]
}

# Specify lines of the view as Icarus's preprocessor leaves them for DEFINES:
# dict {cell input input_edge output output_edge} -> delay.
proc check::specify_delays {verilog defines work corner} {
    set out [file join $work preprocessed_$corner.v]
    lassign [run iverilog -E {*}$defines -o $out $verilog] status output
    if {$status} {
        error "iverilog -E: $output"
    }
    set f [open $out]
    set text [read $f]
    close $f
    set delays [dict create]
    set module {}
    set in_specify 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^module\s+(\S+)} $line -> module]} {
            continue
        }
        if {$line eq "specify"} {
            set in_specify 1
        } elseif {$line eq "endspecify"} {
            set in_specify 0
        } elseif {$in_specify && $line ne "" && ![string match //* $line]} {
            if {![regexp {^(?:if\s*\((.+)\)\s*)?\((\S+)\s+([+-]?)=>\s+(\S+)\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^,\s)]+)\s*\);$} $line -> condition input polarity output rise fall]} {
                error "$module: specify line not read: $line"
            }
            foreach value [list $rise $fall] {
                if {![string is double -strict $value]} {
                    error "$module: specify delay '$value' is not a number"
                }
            }
            # The input edges after which the output rises (falls).
            set after [dict get {+ {rise fall} - {fall rise} {} {{rise fall} {rise fall}}} $polarity]
            foreach output_edge {rise fall} value [list $rise $fall] input_edges $after {
                foreach input_edge $input_edges {
                    set arc [list $module $input $input_edge $output $output_edge]
                    if {[dict exists $delays $arc] && [dict get $delays $arc] != $value} {
                        error "specify gives [arc_text $arc] two delays, [dict get $delays $arc] and $value"
                    }
                    dict set delays $arc $value
                }
            }
        }
    }
    return $delays
}

# Icarus testbench: each input toggled up and down at every value of the
# other inputs; every output edge printed with its delay after the toggle.
proc check::testbench {cells} {
    set lines [list "`timescale 1ns / 1fs" "module imsac_delay_bench;"]
    set body {}
    foreach cell $cells {
        set name [dict get $cell name]
        set inputs [dict get $cell inputs]
        set outputs [dict keys [dict get $cell outputs]]
        set connections {}
        foreach pin $inputs {
            lappend lines "  reg ${name}_$pin;"
            lappend connections ".$pin\(${name}_$pin\)"
        }
        foreach pin $outputs {
            lappend lines "  wire ${name}_$pin;"
            lappend lines "  real ${name}_${pin}_time;"
            lappend lines "  always @(${name}_$pin) ${name}_${pin}_time = \$realtime;"
            lappend connections ".$pin\(${name}_$pin\)"
        }
        lappend lines "  $name u_$name ([join $connections {, }]);"
        set n [llength $inputs]
        foreach input $inputs {
            set others [lsearch -all -inline -not -exact $inputs $input]
            for {set value 0} {$value < (1 << ($n - 1))} {incr value} {
                set k 0
                foreach other $others {
                    set bit [expr {($value >> ([llength $others] - 1 - $k)) & 1}]
                    lappend body "    ${name}_$other = $bit;"
                    incr k
                }
                # settle with the input low, then raise and lower it
                lappend body "    ${name}_$input = 0; #10;"
                foreach level {1 0} edge {rise fall} {
                    lappend body "    ${name}_$input = $level; start = \$realtime; #10;"
                    foreach output $outputs {
                        lappend body "    if (${name}_${output}_time >= start) \$display(\"imsac_delay $name $input $edge $output %s %.6f\", ${name}_$output ? \"rise\" : \"fall\", ${name}_${output}_time - start);"
                    }
                }
            }
        }
    }
    lappend lines "  real start;"
    lappend lines "  initial begin"
    lappend lines {*}$body
    lappend lines "    \$display(\"imsac: done\");"
    lappend lines "    \$finish;"
    lappend lines "  end"
    lappend lines "endmodule"
    return [join $lines "\n"]
}

proc check::corner {verilog liberty_dir work corner defines cells} {
    set liberty [file join $liberty_dir imsac__$corner.lib]
    if {![file exists $liberty]} {
        error "no Liberty file $liberty"
    }
    foreach power {{} -DUSE_POWER_PINS} {
        lassign [run iverilog -gspecify {*}$defines {*}$power -o [file join $work compile_$corner.vvp] $verilog] status output
        if {$status || $output ne ""} {
            error "iverilog [concat $defines $power] does not compile the view cleanly: $output"
        }
    }
    set netlist [file join $work top.v]
    write_file $netlist [netlist $cells]
    set sta [sta_delays $corner $liberty $netlist $work $cells]
    set specify [specify_delays $verilog $defines $work $corner]

    # Specify text against OpenSTA, both ways.
    set compared 0
    dict for {arc value} $specify {
        if {![dict exists $sta $arc]} {
            error "specify has [arc_text $arc], the Liberty has no such arc"
        }
        set expected [dict get $sta $arc]
        if {![same $value $expected]} {
            error "[arc_text $arc]: specify $value, Liberty $expected"
        }
        incr compared
    }
    foreach arc [dict keys $sta] {
        if {![dict exists $specify $arc]} {
            error "the Liberty has arc [arc_text $arc], the specify block has not"
        }
    }

    # Icarus's timing against OpenSTA.
    set bench [file join $work bench_$corner.v]
    write_file $bench [testbench $cells]
    set vvp [file join $work bench_$corner.vvp]
    lassign [run iverilog -gspecify {*}$defines -o $vvp $verilog $bench] status output
    if {$status || $output ne ""} {
        error "iverilog does not compile the delay bench: $output"
    }
    lassign [run timeout 300 vvp -n $vvp] status output
    write_file [file join $work bench_$corner.log] $output
    if {$status || ![regexp -line {^imsac: done$} $output]} {
        error "the delay bench did not finish (log [file join $work bench_$corner.log])"
    }
    if {![regexp {`timescale\s+\S+\s*/\s*(1|10|100)\s*(ns|ps|fs)} [read_text $verilog] -> step unit]} {
        error "the view has no `timescale"
    }
    # Half the precision, plus OpenSTA's float precision (a delay of 0.0435
    # ns reads back as 0.0434999987, and Icarus rounds it to 0.044).
    set half_step [expr {0.5 * $step * [dict get {ns 1 ps 1e-3 fs 1e-6} $unit]}]
    set seen [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^imsac_delay (\S+) (\S+) (rise|fall) (\S+) (rise|fall) (\S+)$} $line -> cell input input_edge output output_edge delay]} {
            continue
        }
        set arc [list $cell $input $input_edge $output $output_edge]
        if {![dict exists $sta $arc]} {
            error "Icarus shows [arc_text $arc], the Liberty has no such arc"
        }
        set expected [dict get $sta $arc]
        if {abs($delay - $expected) > $half_step + 1e-6 * abs($expected) + 1e-9} {
            error "[arc_text $arc]: Icarus delay $delay ns, Liberty [dict get $sta $arc] ns"
        }
        dict set seen $arc 1
    }
    foreach arc [dict keys $sta] {
        if {![dict exists $seen $arc]} {
            error "Icarus never shows [arc_text $arc]"
        }
    }
    return "$compared specify delays equal the Liberty's at [template::get verilog_delay_transition] ns, [template::get verilog_delay_load] pF; Icarus's delays equal them to half the `timescale precision"
}

proc check::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc check::main {verilog liberty_dir work} {
    variable failures
    file mkdir $work
    set corners [template::get corners]
    set cells [logic_cells]
    foreach corner $corners {
        if {![file exists $verilog]} {
            fail $corner "no view $verilog"
            continue
        }
        set defines {}
        if {$corner ne [lindex $corners 0]} {
            set defines [list -DIMSAC_CORNER_$corner]
        }
        if {[catch {corner $verilog $liberty_dir $work $corner $defines $cells} message]} {
            fail $corner $message
        } else {
            puts "PASS verilog $corner: $message"
        }
    }
    return [expr {$failures == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/verilog/check.tcl VERILOG LIBERTY_DIR WORK"
        exit 2
    }
    exit [expr {[check::main {*}$argv] ? 0 : 1}]
}
