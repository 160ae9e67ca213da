# The library's cells, read from cells/<name>/cell.tcl. Pure Tcl: sourced by
# tclsh, Magic, Netgen and OpenROAD scripts alike.

namespace eval cells {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Every cell folder, by name.
proc cells::names {} {
    variable root
    set names {}
    foreach dir [lsort [glob -nocomplain -type d [file join $root cells *]]] {
        if {[file exists [file join $dir cell.tcl]]} {
            lappend names [file tail $dir]
        }
    }
    return $names
}

# The definition of one cell as a dict: name, sites, class, ports, inputs,
# outputs (pin -> function in Liberty syntax), supplies.
proc cells::read {name} {
    variable root
    set path [file join $root cells $name cell.tcl]
    if {![file exists $path]} {
        error "cells: no definition $path"
    }
    set reader [interp create -safe]
    $reader invokehidden source $path
    set cell [$reader eval {set cell}]
    interp delete $reader
    foreach key {sites class ports inputs outputs} {
        if {![dict exists $cell $key]} {
            error "cells: $path has no '$key'"
        }
    }
    dict set cell name imsac__$name
    dict set cell supplies {VGND ground VNB pwell VPB nwell VPWR power}
    return $cell
}

# Cells with transistors (every cell but the physical ones: taps, fills).
proc cells::logic {} {
    set names {}
    foreach name [names] {
        if {[llength [dict get [read $name] outputs]] > 0} {
            lappend names $name
        }
    }
    return $names
}

# Run from a shell: tclsh flow/cells.tcl names|logic
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        names { puts [cells::names] }
        logic { puts [cells::logic] }
        default { puts stderr "usage: tclsh cells.tcl names|logic"; exit 2 }
    }
}
