# The head of a cell's Verilog module, shared by the behavioural models
# (write.tcl) and the blackbox modules (blackbox.tcl): the port list in the
# order of the cell's subcircuit line, the supply and well pins only under
# `ifdef USE_POWER_PINS`, and the declarations. The lines end inside an open
# `ifdef USE_POWER_PINS` that declares the supply and well pins as inputs;
# the caller closes it.
namespace eval ports {}

proc ports::module_head {cell} {
    set name [dict get $cell name]
    set supplies [dict get $cell supplies]
    set ports [dict get $cell ports]
    set signals {}
    foreach port $ports {
        if {![dict exists $supplies $port]} {
            lappend signals $port
        }
    }
    set lines [list "module $name (" "`ifdef USE_POWER_PINS" "    [join $ports {, }]" "`else"]
    if {[llength $signals] > 0} {
        lappend lines "    [join $signals {, }]"
    }
    lappend lines "`endif" ");"
    foreach port $signals {
        if {$port in [dict get $cell inputs]} {
            lappend lines "    input wire $port;"
        } elseif {[dict exists [dict get $cell outputs] $port]} {
            lappend lines "    output wire $port;"
        } else {
            error "$name: port $port is neither input, output nor supply"
        }
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend lines "    input wire $port;"
        }
    }
    return $lines
}
