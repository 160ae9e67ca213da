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
# outputs (pin -> function in Liberty syntax), supplies, schematic (the
# folder whose CDL the layout is compared with), layout (the folder whose
# layout procedure draws it) and dcell (the folder of its D_cell bench).
# A variant (cells/<base>_v<n>/cell.tcl) holds `variant_of <base>` and its
# own `sites`; ports, logic and schematic are the base cell's. A library cell
# drawn as one of its variants names it in `layout`. A cell whose D_cell
# bench (dcell.sp) is another cell's, of the same ports and logic, names
# that cell's folder in `dcell`.
proc cells::read {name} {
    variable root
    set cell [definition $name]
    if {[dict exists $cell variant_of]} {
        set base [definition [dict get $cell variant_of]]
        foreach key {class ports inputs outputs} {
            dict set cell $key [dict get $base $key]
        }
        dict set cell schematic [dict get $cell variant_of]
        if {[dict exists $base dcell]} {
            dict set cell dcell [dict get $base dcell]
        }
    } else {
        dict set cell schematic $name
    }
    if {![dict exists $cell dcell]} {
        dict set cell dcell [dict get $cell schematic]
    }
    foreach key {sites class ports inputs outputs} {
        if {![dict exists $cell $key]} {
            error "cells: [file join $root cells $name cell.tcl] has no '$key'"
        }
    }
    if {![dict exists $cell layout]} {
        dict set cell layout $name
    }
    dict set cell name imsac__$name
    dict set cell supplies {VGND ground VNB pwell VPB nwell VPWR power}
    return $cell
}

# The dict that cells/<name>/cell.tcl sets, read in a safe interpreter.
proc cells::definition {name} {
    variable root
    set path [file join $root cells $name cell.tcl]
    if {![file exists $path]} {
        error "cells: no definition $path"
    }
    set reader [interp create -safe]
    $reader invokehidden source $path
    set cell [$reader eval {set cell}]
    interp delete $reader
    return $cell
}

# Cells with transistors (every cell but the physical ones: taps, fills).
proc cells::logic {} {
    return [lmap name [names] {
        expr {[llength [dict get [read $name] outputs]] > 0 ? $name : [continue]}
    }]
}

# Cells of the library's views (lib/): every cell but the variants.
proc cells::library {} {
    return [lmap name [names] {
        expr {[dict exists [definition $name] variant_of] ? [continue] : $name}
    }]
}

# Logic cells of the library's views.
proc cells::library_logic {} {
    return [lmap name [logic] {
        expr {$name in [library] ? $name : [continue]}
    }]
}

# Layout variants, each a complete cell under its own name.
proc cells::variants {} {
    return [lmap name [names] {
        expr {[dict exists [definition $name] variant_of] ? $name : [continue]}
    }]
}

# Each cell as CELL=VALUE, VALUE its definition's KEY (schematic: the
# folder of its schematic, a variant's base; layout; dcell), for make to
# read in one call.
proc cells::map {key} {
    return [lmap name [names] {
        string cat $name = [dict get [read $name] $key]
    }]
}

# Run from a shell: tclsh flow/cells.tcl names|logic|library|library_logic|variants|map schematic|layout|dcell|schematic CELL|layout CELL|dcell CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        names         { puts [cells::names] }
        logic         { puts [cells::logic] }
        library       { puts [cells::library] }
        library_logic { puts [cells::library_logic] }
        variants      { puts [cells::variants] }
        map           { puts [cells::map [lindex $argv 1]] }
        schematic     { puts [dict get [cells::read [lindex $argv 1]] schematic] }
        layout        { puts [dict get [cells::read [lindex $argv 1]] layout] }
        dcell         { puts [dict get [cells::read [lindex $argv 1]] dcell] }
        default {
            puts stderr "usage: tclsh cells.tcl names|logic|library|library_logic|variants|map schematic|layout|dcell|schematic CELL|layout CELL|dcell CELL"
            exit 2
        }
    }
}
