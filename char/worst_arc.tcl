# The worst arc of each Liberty file: the largest cell_rise or cell_fall
# value at the largest index point (the last input transition and the last
# output load, the index being ascending) over every timing group of every
# cell, both groups (senses) of a non-unate output included. Prints one
# line per file:
#   worst arc LIBRARY: CELL RELATED->PIN SENSE TABLE VALUE ns at input transition T ns, load C pF
# usage: tclsh char/worst_arc.tcl LIBERTY ?LIBERTY ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow liberty.tcl]

proc worst_arc {path} {
    set library [liberty::read $path]
    set worst {}
    foreach cell [liberty::groups $library cell] {
        foreach delay [liberty::delay_tables $cell] {
            dict with delay {
                foreach index {index_1 index_2} {
                    set values [dict get $table $index]
                    if {$values ne [lsort -real -increasing -unique $values]} {
                        error "$path line [dict get $group line]: $index is not ascending"
                    }
                }
                set value [lindex [dict get $table values] end]
                if {$worst eq "" || $value > [dict get $worst value]} {
                    set worst [dict create value $value \
                        cell [lindex [dict get $cell args] 0] \
                        arc "$related->$pin" sense $sense table $name \
                        transition [lindex [dict get $table index_1] end] \
                        load [lindex [dict get $table index_2] end]]
                }
            }
        }
    }
    if {$worst eq ""} {
        error "$path has no cell_rise or cell_fall table"
    }
    dict with worst {
        return "worst arc [lindex [dict get $library args] 0]: $cell $arc $sense $table $value ns at input transition $transition ns, load $load pF"
    }
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh char/worst_arc.tcl LIBERTY ?LIBERTY ...?"
    exit 2
}
foreach path $argv {
    if {[catch {worst_arc $path} line]} {
        puts "FAIL worst-arc: $line"
        exit 1
    }
    puts $line
}
