# Write the library's blackbox Verilog: one empty module a library cell, marked
# (* blackbox *), with the cell's ports in the order of its subcircuit line
# (supply and well pins only under USE_POWER_PINS, as in lib/imsac.v), for
# tools that need the cells' interfaces only. Unlike the kit's blackbox
# file it declares no supply0/supply1 nets, which read_slang refuses.
# usage: tclsh flow/verilog/blackbox.tcl OUT
set here [file dirname [info script]]
package require fileutil
source [file join $here .. cells.tcl]
source [file join $here ports.tcl]

namespace eval blackbox {}

proc blackbox::module {cell} {
    return [join [list "(* blackbox *)" {*}[ports::module_head $cell] "`endif" "endmodule"] \n]
}

proc blackbox::write {out} {
    set text [list \
        "// imsac: blackbox modules of the imsac cells (ports only, no logic)." \
        "// Written by flow/verilog/blackbox.tcl from the cell definitions." \
        "// Ports follow each cell's subcircuit line; the supply and well pins" \
        "// are ports only when USE_POWER_PINS is defined. The behavioural" \
        "// models with specify delays are in imsac.v." \
        "" \
        "`default_nettype none"]
    foreach name [cells::library] {
        lappend text "" [module [cells::read $name]]
    }
    lappend text "" "`default_nettype wire"
    file mkdir [file dirname $out]
    fileutil::writeFile -translation lf $out "[join $text \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/verilog/blackbox.tcl OUT"
        exit 2
    }
    if {[catch {blackbox::write [lindex $argv 0]} message]} {
        puts stderr "FAIL blackbox: $message"
        exit 1
    }
    puts "PASS blackbox: wrote [lindex $argv 0]"
}
