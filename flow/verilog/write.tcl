# Write the library's Verilog models: one module a library cell (variants
# have none: a variant is judged against its base's module), ports in the order
# of the cell's subcircuit line, the logic from the cell definition, and a
# specify block with the Liberty's delays at every corner of the template.
#
# Which delay each specify path takes: the Liberty's cell_rise and cell_fall
# at the template's index point, of the timing group of its input and output.
# An output that follows an input with one sense (a unate arc: inv_1's Y,
# an adder's COUT) has one group for that input, and one path without a
# condition. An output whose sense depends on the other inputs (an adder's
# SUM) has two groups for that input, positive_unate and negative_unate,
# each the worst over the states of the other inputs that give its sense,
# as the kit's sky130_fd_sc_hd__fa_1 writes them. Its paths are written as
# the kit's Verilog writes that cell's: one state-dependent path for each
# state of the other inputs in which the output follows the input, `if
# (state) (input +=> output)` or `-=>`, each with the delays of the group of
# the sense the cell's function has in that state. Icarus applies the path
# whose condition holds, so a toggle of the input is delayed by the group
# of the sense it shows. Two paths without conditions between the same input
# and output would leave the simulator one of two delays to choose.
# usage: tclsh flow/verilog/write.tcl LIBERTY_DIR OUT
#   LIBERTY_DIR holds imsac__<corner>.lib for every corner of the template.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
package require fileutil
source [file join $here .. cells.tcl]
source [file join $here .. liberty.tcl]
source [file join $here function.tcl]
source [file join $here ports.tcl]

namespace eval verilog {}

# The library group of imsac__<corner>.lib, with the units this writer
# relies on checked: delays in ns (the `timescale unit), loads in pF (the
# unit of the template's verilog_delay_load).
proc verilog::library {dir corner} {
    set path [file join $dir imsac__$corner.lib]
    set library [liberty::read $path]
    if {[lindex [dict get $library args] 0] ne "imsac__$corner"} {
        error "$path: the library is not named imsac__$corner"
    }
    set time_unit [liberty::attribute $library time_unit]
    if {$time_unit ne "1ns"} {
        error "$path: time_unit is '$time_unit', the writer needs 1ns"
    }
    lassign [liberty::complex $library capacitive_load_unit] scale unit
    if {$scale != 1 || [string tolower $unit] ne "pf"} {
        error "$path: capacitive_load_unit is '$scale $unit', the writer needs 1 pf"
    }
    return $library
}

# The delay arcs of one cell in one library: a list of
#   {input output sense rise fall}
# rise and fall are cell_rise and cell_fall at the template's index point,
# as written in the Liberty file.
proc verilog::arcs {library cell_name outputs point} {
    set cell [liberty::group $library cell $cell_name]
    set arcs {}
    foreach {output function} $outputs {
        set pin [liberty::group $cell pin $output]
        foreach timing [liberty::groups $pin timing] {
            set input [liberty::attribute $timing related_pin]
            set context "$cell_name $input -> $output"
            if {[liberty::attribute $timing when ""] ne ""} {
                error "$context: conditional arcs (when) are not written by this writer"
            }
            set type [liberty::attribute $timing timing_type combinational]
            if {$type ne "combinational"} {
                error "$context: timing_type $type is not written by this writer"
            }
            set sense [liberty::attribute $timing timing_sense]
            if {$sense ni {positive_unate negative_unate non_unate}} {
                error "$context: unknown timing_sense '$sense'"
            }
            if {[catch {
                set rise [liberty::entry $library [liberty::group $timing cell_rise *] $point]
                set fall [liberty::entry $library [liberty::group $timing cell_fall *] $point]
            } message]} {
                error "$context: $message"
            }
            lappend arcs [list $input $output $sense $rise $fall]
        }
    }
    return $arcs
}

# The specify paths of one cell, from its arcs at one corner: a list of
#   {condition input output sense rise fall}
# condition is "" or a Verilog expression over the other inputs; sense is
# positive_unate, negative_unate or non_unate. The Liberty's senses are
# checked against the cell's function, state by state.
proc verilog::paths {cell arcs} {
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set groups [dict create]
    foreach arc $arcs {
        dict lappend groups [lrange $arc 0 1] $arc
    }
    set paths {}
    dict for {pair found} $groups {
        lassign $pair input output
        set states [function::senses [dict get $cell outputs $output] $inputs $input]
        set shown [lsort -unique [lmap {state sense} $states {expr {$sense eq "none" ? [continue] : "${sense}_unate"}}]]
        set senses [lsort [lmap arc $found {lindex $arc 2}]]
        set context "$name $input -> $output: Liberty senses {$senses}, the function's {$shown}"
        if {[llength $found] == 1} {
            set sense [lindex $senses 0]
            if {($sense eq "non_unate" && [llength $shown] != 2) || ($sense ne "non_unate" && $shown ne $sense)} {
                error $context
            }
            lassign [lindex $found 0] - - - rise fall
            lappend paths [list "" $input $output $sense $rise $fall]
            continue
        }
        if {$senses ne {negative_unate positive_unate} || $shown ne $senses} {
            error $context
        }
        foreach {state sense} $states {
            if {$sense eq "none"} continue
            set arc [lsearch -inline -index 2 $found ${sense}_unate]
            set terms [lmap {other bit} $state {expr {$bit ? $other : "!$other"}}]
            lappend paths [list [join $terms " & "] $input $output ${sense}_unate {*}[lrange $arc 3 4]]
        }
    }
    return $paths
}

# `ifdef USE_POWER_PINS` selects the full port list; without it the supply
# and well pins are supply nets inside the module.
proc verilog::module {cell paths_by_corner corners} {
    set name [dict get $cell name]
    set supplies [dict get $cell supplies]
    set lines [list "`celldefine" {*}[ports::module_head $cell]]
    lappend lines "`else"
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            set net [expr {[dict get $supplies $port] in {power nwell} ? "supply1" : "supply0"}]
            lappend lines "    $net $port;"
        }
    }
    lappend lines "`endif"
    foreach {output function} [dict get $cell outputs] {
        lappend lines "    assign $output = [function::verilog $function [dict get $cell inputs]];"
    }
    if {[llength [lindex $paths_by_corner 0]] > 0} {
        lappend lines "    specify"
        lappend lines "        // (input => output) = (cell_rise, cell_fall) of the corner"
        foreach corner $corners paths $paths_by_corner {
            if {$corner eq [lindex $corners 0]} {
                continue
            }
            set keyword [expr {$corner eq [lindex $corners 1] ? "`ifdef" : "`elsif"}]
            lappend lines "$keyword IMSAC_CORNER_$corner"
            lappend lines {*}[specify_lines $paths]
        }
        if {[llength $corners] > 1} {
            lappend lines "`else  // [lindex $corners 0]"
        }
        lappend lines {*}[specify_lines [lindex $paths_by_corner 0]]
        if {[llength $corners] > 1} {
            lappend lines "`endif"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines "\n"]
}

proc verilog::specify_lines {paths} {
    set arrow {positive_unate +=> negative_unate -=> non_unate =>}
    set lines {}
    foreach path $paths {
        lassign $path condition input output sense rise fall
        set line "($input [dict get $arrow $sense] $output) = ($rise, $fall);"
        lappend lines "        [expr {$condition eq "" ? "" : "if ($condition) "}]$line"
    }
    return $lines
}

proc verilog::write {liberty_dir out} {
    set corners [template::get corners]
    set transition [template::get verilog_delay_transition]
    set load [template::get verilog_delay_load]
    set point [dict create input_net_transition $transition total_output_net_capacitance $load]
    set libraries {}
    foreach corner $corners {
        lappend libraries [library $liberty_dir $corner]
    }
    set text {}
    lappend text "// imsac: Verilog models of the imsac cells."
    lappend text "// Written by flow/verilog/write.tcl from the cell definitions and the"
    lappend text "// Liberty files [join [lmap c $corners {string cat imsac__$c.lib}] {, }]."
    lappend text "// Ports follow each cell's subcircuit line. The supply and well pins are"
    lappend text "// ports only when USE_POWER_PINS is defined, supply nets otherwise; the"
    lappend text "// logic does not depend on them."
    lappend text "// Specify delays: (input => output) = (rise, fall), the Liberty's"
    lappend text "// cell_rise and cell_fall at input transition $transition ns and output"
    lappend text "// load $load pF, at one corner: [lindex $corners 0] unless one of"
    lappend text "// [join [lmap c [lrange $corners 1 end] {string cat IMSAC_CORNER_$c}] {, }] is defined."
    lappend text "// An output whose sense depends on the other inputs has one path for"
    lappend text "// each state of them in which it follows the input, `if (state)`, with"
    lappend text "// the delays of the Liberty's timing group of the sense it has there."
    lappend text "// Icarus applies them with -gspecify."
    lappend text ""
    lappend text "`timescale 1ns / 1ps"
    lappend text "`default_nettype none"
    foreach name [cells::library] {
        set cell [cells::read $name]
        set outputs [dict get $cell outputs]
        set paths_by_corner {}
        foreach corner $corners library $libraries {
            if {[catch {arcs $library [dict get $cell name] $outputs $point} arcs]} {
                error "imsac__$corner.lib: $arcs"
            }
            set related {}
            foreach arc $arcs {
                lappend related [lindex $arc 0]->[lindex $arc 1]
            }
            set needed {}
            foreach {output function} $outputs {
                foreach input [function::inputs $function [dict get $cell inputs]] {
                    lappend needed $input->$output
                }
            }
            if {[lsort -unique $related] ne [lsort -unique $needed]} {
                error "imsac__$name at $corner: Liberty arcs {[lsort -unique $related]}, the function needs {[lsort -unique $needed]}"
            }
            if {[catch {paths $cell $arcs} paths]} {
                error "imsac__$corner.lib: $paths"
            }
            lappend paths_by_corner $paths
        }
        set shape [lmap path [lindex $paths_by_corner 0] {lrange $path 0 3}]
        foreach corner $corners paths $paths_by_corner {
            if {[lmap path $paths {lrange $path 0 3}] ne $shape} {
                error "imsac__$name: the arcs at $corner differ from those at [lindex $corners 0]"
            }
        }
        lappend text ""
        lappend text [module $cell $paths_by_corner $corners]
    }
    lappend text ""
    lappend text "`default_nettype wire"
    file mkdir [file dirname $out]
    fileutil::writeFile -translation lf $out "[join $text \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/verilog/write.tcl LIBERTY_DIR OUT"
        exit 2
    }
    if {[catch {verilog::write {*}$argv} message]} {
        puts stderr "FAIL verilog: $message"
        exit 1
    }
    puts "PASS verilog: wrote [lindex $argv 1]"
}
