# The stated DC test of a cell without logic (tap, fill): which of its supply
# and well ports Magic's extraction joins. Such a cell has no devices, so
# its extracted SPICE netlist is empty and there is nothing for ngspice to
# simulate; what it does for the DC supply network is join nodes, which the
# .ext file states in its "equiv" lines.
# usage: tclsh flow/sim/physical.tcl CELL EXT
#   A well tap (class WELLTAP) must join VPB to VPWR and VNB to VGND, and
#   keep VPWR apart from VGND; any other cell without logic must keep every
#   port apart. Every port of the cell definition must be a port of the .ext.
set here [file dirname [info script]]
source [file join $here .. cells.tcl]

proc ext_nodes {path} {
    if {![file exists $path]} {
        error "no extraction $path"
    }
    set f [open $path]
    set lines [split [read $f] "\n"]
    close $f
    set ports {}
    set parent [dict create]
    foreach line $lines {
        switch -- [lindex $line 0] {
            use {
                error "$path places subcells; the check reads a flat extraction only"
            }
            port {
                lappend ports [lindex $line 1]
            }
            equiv {
                set a [root parent [lindex $line 1]]
                set b [root parent [lindex $line 2]]
                if {$a ne $b} {
                    dict set parent $a $b
                }
            }
        }
    }
    if {[llength $ports] == 0} {
        error "$path has no ports"
    }
    return [list $ports $parent]
}

proc root {parentVar name} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $name]} {
        set name [dict get $parent $name]
    }
    return $name
}

proc check {name ext} {
    set cell [cells::read $name]
    if {$name in [cells::logic]} {
        error "$name has logic: it is judged by flow/sim/check.tcl"
    }
    lassign [ext_nodes $ext] ports parent
    set supplies [dict get $cell supplies]
    foreach port [dict get $cell ports] {
        if {$port ni $ports} {
            error "port $port is not a port of the extraction"
        }
    }
    set tap [expr {"WELLTAP" in [dict get $cell class]}]
    set joined {}
    foreach a [dict get $cell ports] {
        foreach b [dict get $cell ports] {
            if {[string compare $a $b] >= 0} {
                continue
            }
            set kinds [lsort [list [dict get $supplies $a] [dict get $supplies $b]]]
            set expected [expr {$tap && $kinds in {{nwell power} {ground pwell}}}]
            set actual [expr {[root parent $a] eq [root parent $b]}]
            if {$actual != $expected} {
                error "$a and $b are [expr {$actual ? "joined" : "apart"}], expected [expr {$expected ? "joined" : "apart"}]"
            }
            if {$actual} {
                lappend joined "$a-$b"
            }
        }
    }
    return [expr {[llength $joined] ? "joins [join $joined {, }], every other port pair apart" : "every port pair apart"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/sim/physical.tcl CELL EXT"
        exit 2
    }
    lassign $argv name ext
    if {[catch {check $name $ext} message]} {
        puts "FAIL sim imsac__$name: $message"
        exit 1
    }
    puts "PASS sim imsac__$name: extracted DC connectivity $message"
}
