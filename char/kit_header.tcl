# Header gate: the library attributes of each Liberty file against those of
# the kit's sky130_fd_sc_hd Liberty at tt ($PDK_ROOT/$PDK/libs.ref/
# sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, read up to its
# first cell), by statement name. Each of the kit's must be written in the
# file or be on the writer's list of attributes left out
# (liberty_writer::left_out in char/write_liberty.tcl, which the header
# comment prints with its reasons); each name on that list must be in the
# kit's header and not in the file.
# usage: tclsh char/kit_header.tcl LIBERTY ?LIBERTY ...?
# Prints one verdict line per file; exits 1 if any fails.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow liberty.tcl]
source [file join $root char write_liberty.tcl]

namespace eval kit_header {}

# Names of the statements directly in a library group, each once.
proc kit_header::names {library} {
    return [lsort -unique [lmap item [dict get $library items] {dict get $item name}]]
}

# The kit's library group up to its first cell, closed after it.
proc kit_header::kit_library {} {
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
        error "PDK_ROOT and PDK must be set"
    }
    set path [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file exists $path]} {
        error "no kit Liberty $path"
    }
    set f [open $path]
    set text ""
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            close $f
            return [liberty::parse $path "$text\}\n"]
        }
        append text $line \n
    }
    close $f
    error "$path holds no cell group"
}

proc kit_header::check {path kit_names} {
    set left_out {}
    foreach {names reason} $liberty_writer::left_out {
        lappend left_out {*}$names
    }
    set names [names [liberty::read $path]]
    set problems {}
    foreach name $kit_names {
        if {$name ni $names && $name ni $left_out} {
            lappend problems "the kit's library attribute $name is neither written nor listed as left out"
        }
    }
    foreach name $left_out {
        if {$name in $names} {
            lappend problems "$name is listed as left out but written"
        }
        if {$name ni $kit_names} {
            lappend problems "$name is listed as left out but is not in the kit's header"
        }
    }
    set written [llength [lmap name $kit_names {if {$name in $names} {set name} else continue}]]
    return [list $problems $written [llength $left_out]]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh char/kit_header.tcl LIBERTY ?LIBERTY ...?"
    exit 2
}
if {[catch {kit_header::names [kit_header::kit_library]} kit_names]} {
    puts "FAIL kit-header: cannot read the kit's Liberty header: $kit_names"
    exit 1
}
set failed 0
foreach path $argv {
    if {[catch {kit_header::check $path $kit_names} result]} {
        puts "FAIL kit-header $path: $result"
        set failed 1
        continue
    }
    lassign $result problems written left
    if {[llength $problems] > 0} {
        foreach problem $problems {
            puts "FAIL kit-header $path: $problem"
        }
        set failed 1
    } else {
        puts "PASS kit-header $path: of the kit's [llength $kit_names] library attribute names, $written written here and $left left out with a reason"
    }
}
exit $failed
