# Test helper: the timing and internal_power groups of each named full
# adder cell (imsac__fa_mirror_1, imsac__fa_tg_1) in a Liberty file against
# those of the kit's sky130_fd_sc_hd__fa_1 (its tt Liberty in
# $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib), output by output: the same
# (related_pin, timing_sense) pairs, one timing group each, none with a
# `when`, and one internal_power group per related pin.
# usage: tclsh tests/cases/char/kit_fa_arcs.tcl LIBERTY CELL ?CELL ...?
# Prints, per cell, "PASS kit-fa-arcs LIBERTY CELL: ..." or
# "FAIL kit-fa-arcs LIBERTY CELL: ..."; exits 1 if any cell fails.

source flow/liberty.tcl

# The kit's fa_1 cell group, read from its first line to its closing brace.
proc kit_cell {} {
    set path [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file exists $path]} {
        error "no kit Liberty $path"
    }
    set f [open $path]
    set text ""
    set depth -1
    while {[gets $f line] >= 0} {
        if {$depth < 0 && [regexp {^\s*cell\s*\(\s*"sky130_fd_sc_hd__fa_1"\s*\)} $line]} {
            set depth 0
        }
        if {$depth < 0} continue
        append text $line \n
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth == 0} break
    }
    close $f
    if {$text eq ""} {
        error "$path holds no cell sky130_fd_sc_hd__fa_1"
    }
    return [liberty::group [liberty::parse $path "library (kit) \{\n$text\}\n"] cell sky130_fd_sc_hd__fa_1]
}

# Per output pin: its sorted timing groups as {related_pin timing_sense when}
# and its sorted internal_power related pins.
proc arcs {cell} {
    set result {}
    foreach pin [liberty::groups $cell pin] {
        if {[liberty::attribute $pin direction] ne "output"} continue
        set timing [lmap group [liberty::groups $pin timing] {
            list [liberty::attribute $group related_pin] [liberty::attribute $group timing_sense] \
                [liberty::attribute $group when ""]
        }]
        set power [lmap group [liberty::groups $pin internal_power] {
            liberty::attribute $group related_pin
        }]
        dict set result [lindex [dict get $pin args] 0] [list [lsort $timing] [lsort $power]]
    }
    return $result
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/cases/char/kit_fa_arcs.tcl LIBERTY CELL ?CELL ...?"
    exit 2
}
set path [lindex $argv 0]
if {[catch {
    set kit [arcs [kit_cell]]
    set library [liberty::read $path]
} message]} {
    puts "FAIL kit-fa-arcs $path: $message"
    exit 1
}
set failed 0
foreach name [lrange $argv 1 end] {
    if {[catch {
        set ours [arcs [liberty::group $library cell $name]]
    } message]} {
        puts "FAIL kit-fa-arcs $path $name: $message"
        set failed 1
        continue
    }
    set problems {}
    foreach pin [lsort -unique [concat [dict keys $kit] [dict keys $ours]]] {
        foreach role {kit ours} {
            if {![dict exists [set $role] $pin]} {
                lappend problems "output $pin is only in [expr {$role eq "kit" ? "the Liberty" : "the kit's fa_1"}]"
            }
        }
        if {![dict exists $kit $pin] || ![dict exists $ours $pin]} continue
        lassign [dict get $kit $pin] kit_timing kit_power
        lassign [dict get $ours $pin] timing power
        if {$timing ne $kit_timing} {
            lappend problems "$pin timing groups {$timing}, the kit's fa_1 {$kit_timing}"
        }
        if {$power ne $kit_power} {
            lappend problems "$pin internal_power related pins {$power}, the kit's fa_1 {$kit_power}"
        }
    }
    if {[llength $problems] > 0} {
        puts "FAIL kit-fa-arcs $path $name: [join $problems {; }]"
        set failed 1
    } else {
        puts "PASS kit-fa-arcs $path $name: the timing and internal_power groups of every output are the kit's fa_1's"
    }
}
exit $failed
