# Write the library's Verilog models: one module a library cell (variants
# have none: a variant is judged against its base's module), ports in the order
# of the cell's subcircuit line, the logic from the cell definition, and a
# specify block with the Liberty's delays at every corner of the template.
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

# `ifdef USE_POWER_PINS` selects the full port list; without it the supply
# and well pins are supply nets inside the module.
proc verilog::module {cell arcs_by_corner corners} {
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
    if {[llength [lindex $arcs_by_corner 0]] > 0} {
        set arrow {positive_unate +=> negative_unate -=> non_unate =>}
        lappend lines "    specify"
        lappend lines "        // (input => output) = (cell_rise, cell_fall) of the corner"
        foreach corner $corners arcs $arcs_by_corner {
            if {$corner eq [lindex $corners 0]} {
                continue
            }
            set keyword [expr {$corner eq [lindex $corners 1] ? "`ifdef" : "`elsif"}]
            lappend lines "$keyword IMSAC_CORNER_$corner"
            foreach arc $arcs {
                lassign $arc input output sense rise fall
                lappend lines "        ($input [dict get $arrow $sense] $output) = ($rise, $fall);"
            }
        }
        if {[llength $corners] > 1} {
            lappend lines "`else  // [lindex $corners 0]"
        }
        foreach arc [lindex $arcs_by_corner 0] {
            lassign $arc input output sense rise fall
            lappend lines "        ($input [dict get $arrow $sense] $output) = ($rise, $fall);"
        }
        if {[llength $corners] > 1} {
            lappend lines "`endif"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines "\n"]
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
    lappend text "// Icarus applies them with -gspecify."
    lappend text ""
    lappend text "`timescale 1ns / 1ps"
    lappend text "`default_nettype none"
    foreach name [cells::library] {
        set cell [cells::read $name]
        set outputs [dict get $cell outputs]
        set arcs_by_corner {}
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
            if {[lsort $related] ne [lsort -unique $needed]} {
                error "imsac__$name at $corner: Liberty arcs {[lsort $related]}, the function needs {[lsort -unique $needed]}"
            }
            lappend arcs_by_corner $arcs
        }
        set shape [lmap arc [lindex $arcs_by_corner 0] {lrange $arc 0 2}]
        foreach corner $corners arcs $arcs_by_corner {
            if {[lmap arc $arcs {lrange $arc 0 2}] ne $shape} {
                error "imsac__$name: the arcs at $corner differ from those at [lindex $corners 0]"
            }
        }
        lappend text ""
        lappend text [module $cell $arcs_by_corner $corners]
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
