# The kit's counterparts of imsac's cells, for `make compare`: the one place
# that names them. A cell added later needs one row in `counterparts` (its
# base cell -> the hd and hs cell of the same function) and a D_cell bench
# cells/<base>/dcell.sp; everything else follows from here.
# Libraries are read where they lie: the kit's sky130_fd_sc_hd views under
# $PDK_ROOT/$PDK, the sky130hs platform's under $FLOW_HOME.
#
# usage (for make): tclsh flow/compare/kit.tcl bases | kit_cells | imsac_cells
#                   | gds CELL | lef CELL | bench CELL | base CELL

namespace eval compare_kit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # imsac base cell -> library -> the library's cell of the same function
    # and drive strength. Both full adders have the fa_1 cells: a kit cell
    # may be the counterpart of several bases of its function.
    variable counterparts {
        inv_1       {hd sky130_fd_sc_hd__inv_1 hs sky130_fd_sc_hs__inv_1}
        ha_1        {hd sky130_fd_sc_hd__ha_1  hs sky130_fd_sc_hs__ha_1}
        fa_mirror_1 {hd sky130_fd_sc_hd__fa_1  hs sky130_fd_sc_hs__fa_1}
        fa_tg_1     {hd sky130_fd_sc_hd__fa_1  hs sky130_fd_sc_hs__fa_1}
    }
    # The libraries' order in each table; every ratio is to the last one.
    variable libraries {hd hs}
}
source [file join $compare_kit::root flow cells.tcl]

proc compare_kit::env {name} {
    if {![info exists ::env($name)]} {
        error "compare: $name is not set"
    }
    return $::env($name)
}

# Library of a kit cell (hd or hs), from its name.
proc compare_kit::library {cell} {
    if {![regexp {^sky130_fd_sc_(hd|hs)__} $cell -> library]} {
        error "compare: $cell is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hs"
    }
    return $library
}

proc compare_kit::gds {cell} {
    switch [library $cell] {
        hd { return [file join [env PDK_ROOT] [env PDK] libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] }
        hs { return [file join [env FLOW_HOME] platforms sky130hs gds sky130_fd_sc_hs.gds] }
    }
}

proc compare_kit::lef {cell} {
    switch [library $cell] {
        hd { return [file join [env PDK_ROOT] [env PDK] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] }
        hs { return [file join [env FLOW_HOME] platforms sky130hs lef sky130_fd_sc_hs_merged.lef] }
    }
}

proc compare_kit::bases {} {
    variable counterparts
    return [dict keys $counterparts]
}

# imsac's cells compared with a base's counterparts: every variant of the
# base, or the base itself when it has none (a library cell with variants
# is drawn as one of them, so its layout is already a row).
proc compare_kit::imsac_cells {base} {
    set variants [lmap name [cells::names] {
        set definition [cells::definition $name]
        expr {[dict exists $definition variant_of] && [dict get $definition variant_of] eq $base ? $name : [continue]}
    }]
    return [expr {[llength $variants] > 0 ? $variants : [list $base]}]
}

# Every row of a base's table, imsac's first, as full cell names.
proc compare_kit::rows {base} {
    variable counterparts
    variable libraries
    if {![dict exists $counterparts $base]} {
        error "compare: $base has no kit counterparts in flow/compare/kit.tcl"
    }
    set rows [lmap name [imsac_cells $base] {string cat imsac__ $name}]
    foreach library $libraries {
        lappend rows [dict get $counterparts $base $library]
    }
    return $rows
}

# The imsac base cell whose bench and ports a row takes. A kit cell that is
# the counterpart of several bases takes the first one's: such bases share
# ports, logic and D_cell bench (fa_tg_1 names fa_mirror_1's bench).
proc compare_kit::base {cell} {
    variable counterparts
    if {[regexp {^imsac__(.*)$} $cell -> name]} {
        return [dict get [cells::read $name] schematic]
    }
    dict for {base members} $counterparts {
        if {$cell in [dict values $members]} {
            return $base
        }
    }
    error "compare: $cell is no counterpart in flow/compare/kit.tcl"
}

proc compare_kit::bench {cell} {
    variable root
    return [file join $root cells [dict get [cells::read [base $cell]] dcell] dcell.sp]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    switch -- $command {
        bases { puts [compare_kit::bases] }
        kit_cells {
            set count [llength $compare_kit::libraries]
            # Each kit cell once, in the order of first mention.
            set cells {}
            foreach base [compare_kit::bases] {
                foreach cell [lrange [compare_kit::rows $base] end-[expr {$count - 1}] end] {
                    if {$cell ni $cells} { lappend cells $cell }
                }
            }
            puts [join $cells]
        }
        imsac_cells {
            puts [join [lmap base [compare_kit::bases] {compare_kit::imsac_cells $base}]]
        }
        gds - lef - bench - base { puts [compare_kit::$command [lindex $argv 1]] }
        map {
            # CELL=VALUE for each cell named, in one call (make reads it once).
            set key [lindex $argv 1]
            if {$key ni {gds lef bench base}} {
                puts stderr "kit.tcl map: no key '$key'"
                exit 2
            }
            puts [join [lmap cell [lrange $argv 2 end] {string cat $cell = [compare_kit::$key $cell]}]]
        }
        default {
            puts stderr "usage: tclsh flow/compare/kit.tcl bases|kit_cells|imsac_cells|gds CELL|lef CELL|bench CELL|base CELL|map gds|lef|bench|base CELL..."
            exit 2
        }
    }
}
