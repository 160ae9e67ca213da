# Deliberate test inputs: copies of the block's real timing read-back with
# one value changed, fed to the block's checkers (compare.tcl,
# timing_check.tcl), which must then fail on that value.
# usage: tclsh plant.tcl KIND SRC DST ARGS...
#   sdc ITEM DELTA       used.sdc with ITEM's value (its first line only) set
#                        to the template's value + DELTA, written with 6 decimals
#                        as timing.tcl's write_sdc does; ITEM is a template
#                        key: clock_period io_delay_in io_delay_out
#                        input_transition output_load derate_early
#                        derate_late max_transition max_capacitance
#   clock_name NAME      used.sdc with the clock named NAME
#   drop_line REGEXP     the file without its first line matching REGEXP
#   set_line REGEXP TEXT the file with its first line matching REGEXP
#                        replaced by TEXT
#   add_line TEXT        the file with one more line
#   caps CORNER FROM     used.txt with CORNER's wire capacitances replaced by
#                        those of corner FROM
#   cap_shift CORNER NET DELTA   used.txt with one net's wire capacitance shifted
#   slack CORNER KIND VALUE      used.txt with one worst slack set
#   limits CORNER VIOLATED       used.txt with that many limit checks violated
source [file join [file dirname [info script]] .. .. .. tech template.tcl]

lassign $argv kind src dst
set args [lrange $argv 3 end]
set f [open $src]
set lines [split [string trimright [read $f] \n] \n]
close $f

proc value6 {value} { return [format %.6f $value] }

set number {-?[0-9]+(?:\.[0-9]+)?}
set out {}
switch $kind {
    sdc {
        lassign $args item delta
        set patterns [dict create \
            clock_period     [list {^(create_clock .* -period )(\S+)(.*)$} clock_period] \
            io_delay_in      [list {^(set_input_delay )(\S+)( .*)$} io_delay] \
            io_delay_out     [list {^(set_output_delay )(\S+)( .*)$} io_delay] \
            input_transition [list {^(set_input_transition )(\S+)( .*)$} input_transition] \
            output_load      [list {^(set_load -pin_load )(\S+)( .*)$} output_load] \
            derate_early     [list {^(set_timing_derate -early )(\S+)()$} derate_early] \
            derate_late      [list {^(set_timing_derate -late )(\S+)()$} derate_late] \
            max_transition   [list {^(set_max_transition )(\S+)( .*)$} max_transition] \
            max_capacitance  [list {^(set_max_capacitance )(\S+)( .*)$} max_capacitance]]
        lassign [dict get $patterns $item] pattern key
        set changed 0
        foreach line $lines {
            if {!$changed && [regexp $pattern $line -> head value tail]} {
                set line "$head[value6 [expr {[template::get $key] + $delta}]]$tail"
                incr changed
            }
            lappend out $line
        }
        if {$changed == 0} { error "plant.tcl: no line of $item in $src" }
    }
    clock_name {
        set name [lindex $args 0]
        set clock [template::get clock_name]
        foreach line $lines {
            lappend out [string map [list "-name $clock " "-name $name " "{$clock}" "{$name}"] $line]
        }
    }
    drop_line {
        set dropped 0
        foreach line $lines {
            if {!$dropped && [regexp [lindex $args 0] $line]} {
                set dropped 1
                continue
            }
            lappend out $line
        }
        if {!$dropped} { error "plant.tcl: no line matches [lindex $args 0] in $src" }
    }
    set_line {
        lassign $args pattern text
        set replaced 0
        foreach line $lines {
            if {!$replaced && [regexp $pattern $line]} {
                set line $text
                set replaced 1
            }
            lappend out $line
        }
        if {!$replaced} { error "plant.tcl: no line matches $pattern in $src" }
    }
    add_line {
        set out [concat $lines [list [lindex $args 0]]]
    }
    caps {
        lassign $args corner from
        set caps [dict create]
        foreach line $lines {
            if {[regexp {^wire_cap (\S+) (\S+) (\S+ \S+)$} $line -> c net value] && $c eq $from} {
                dict set caps $net $value
            }
        }
        foreach line $lines {
            if {[regexp {^wire_cap (\S+) (\S+) (\S+ \S+)$} $line -> c net value] && $c eq $corner} {
                set line "wire_cap $corner $net [dict get $caps $net]"
            }
            lappend out $line
        }
    }
    cap_shift {
        lassign $args corner net delta
        foreach line $lines {
            if {[regexp "^wire_cap $corner $net (\\S+) (\\S+)\$" $line -> low high]} {
                set line "wire_cap $corner $net [value6 [expr {$low + $delta}]] [value6 [expr {$high + $delta}]]"
            }
            lappend out $line
        }
    }
    slack {
        lassign $args corner which value
        foreach line $lines {
            if {[regexp "^slack $corner $which " $line]} {
                set line "slack $corner $which $value"
            }
            lappend out $line
        }
    }
    limits {
        lassign $args corner violated
        foreach line $lines {
            if {[regexp "^limits $corner met (\\d+) violated" $line -> met]} {
                set line "limits $corner met [expr {max(0, $met - $violated)}] violated $violated"
            }
            lappend out $line
        }
    }
    default { error "plant.tcl: unknown kind $kind" }
}
file mkdir [file dirname $dst]
set f [open $dst w]
puts $f [join $out \n]
close $f
