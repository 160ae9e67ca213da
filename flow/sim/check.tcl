# Judge the functional simulation of the extracted cells.
# usage: tclsh flow/sim/check.tcl EXPECTED CORNER=LOG ...
# EXPECTED: lines "CELL VECTOR OUTPUT 0|1" from flow/sim/expect.tcl (the
# Verilog model run in Icarus). One LOG, ngspice's output (flow/sim/run.tcl),
# for every corner of the template.
#
# At each corner, every expected line needs one level "imsac_level CELL
# VECTOR OUTPUT VOLTS" in the log: a 1 passes at sim_high_fraction x supply
# or above, a 0 at sim_low_fraction x supply or below. The log must name its
# corner and that corner's supply, and end with "imsac: done"; an unread
# level line, a level for nothing expected, or an ngspice error line fails.
# One verdict line a cell and corner, then one for the gate; the exit status
# is non-zero on any miss.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]

proc read_lines {path} {
    set f [open $path]
    set text [read -nonewline $f]
    close $f
    return [split $text "\n"]
}

# dict {cell vector output} -> 0|1, in file order.
proc read_expected {path} {
    if {![file exists $path]} {
        error "no expected outputs $path"
    }
    set expected [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^(\S+) (\S+) (\S+) ([01])$} $line -> cell vector output value]} {
            error "$path: line not read: '$line'"
        }
        set key [list $cell $vector $output]
        if {[dict exists $expected $key]} {
            error "$path: [join $key { }] twice"
        }
        dict set expected $key $value
    }
    if {[dict size $expected] == 0} {
        error "$path holds no expected output"
    }
    return $expected
}

# dict {cell vector output} -> volts, from one corner's ngspice log.
proc read_levels {path corner supply} {
    if {![file exists $path]} {
        error "no ngspice output $path"
    }
    set levels [dict create]
    set named 0
    set done 0
    foreach line [read_lines $path] {
        if {[regexp {^Error} $line]} {
            error "ngspice: $line"
        } elseif {[string match "imsac_corner *" $line]} {
            if {![regexp {^imsac_corner (\S+) supply (\S+)$} $line -> name volts]
                    || $name ne $corner || ![string is double -strict $volts] || $volts != $supply} {
                error "$path is not the run at $corner, supply $supply: '$line'"
            }
            incr named
        } elseif {[string match "imsac_level*" $line]} {
            if {![regexp {^imsac_level (\S+) (\S+) (\S+) (\S+)$} $line -> cell vector output volts]
                    || ![string is double -strict $volts]} {
                error "$path: level line not read: '$line'"
            }
            set key [list $cell $vector $output]
            if {[dict exists $levels $key]} {
                error "$path: two levels for [join $key { }]"
            }
            dict set levels $key $volts
        } elseif {$line eq "imsac: done"} {
            set done 1
        }
    }
    if {$named != 1} {
        error "$path does not name its corner once"
    }
    if {!$done} {
        error "$path: ngspice did not reach the end of its deck"
    }
    return $levels
}

proc volts {value} {
    if {$value eq ""} {
        return none
    }
    return [format "%.4f V" $value]
}

proc judge {expected_path logs} {
    set high_fraction [template::get sim_high_fraction]
    set low_fraction [template::get sim_low_fraction]
    if {[catch {read_expected $expected_path} expected]} {
        puts "FAIL sim: $expected"
        return 0
    }
    set cells [lsort -unique [lmap key [dict keys $expected] {lindex $key 0}]]
    set checks 0
    set failures 0
    foreach corner [template::get corners] {
        set supply [dict get [template::get corner_$corner] supply]
        set high_limit [expr {$high_fraction * $supply}]
        set low_limit [expr {$low_fraction * $supply}]
        if {![dict exists $logs $corner]} {
            set levels "no ngspice output given for this corner"
        }
        if {![dict exists $logs $corner] || [catch {read_levels [dict get $logs $corner] $corner $supply} levels]} {
            puts "FAIL sim $corner: $levels"
            incr checks [llength $cells]
            incr failures [llength $cells]
            continue
        }
        foreach key [dict keys $levels] {
            if {![dict exists $expected $key]} {
                puts "FAIL sim $corner: a level for [join $key { }], which nothing expects"
                incr failures
            }
        }
        foreach cell $cells {
            incr checks
            set misses {}
            set lowest_high {}
            set highest_low {}
            set vectors 0
            dict for {key value} $expected {
                lassign $key key_cell vector output
                if {$key_cell ne $cell} {
                    continue
                }
                incr vectors
                if {![dict exists $levels $key]} {
                    lappend misses "no level for vector $vector $output"
                    continue
                }
                set volts [dict get $levels $key]
                if {$value} {
                    if {$lowest_high eq "" || $volts < $lowest_high} {
                        set lowest_high $volts
                    }
                    if {$volts < $high_limit} {
                        lappend misses [format "vector %s %s = %.4f V, expected high (>= %.4f V)" $vector $output $volts $high_limit]
                    }
                } else {
                    if {$highest_low eq "" || $volts > $highest_low} {
                        set highest_low $volts
                    }
                    if {$volts > $low_limit} {
                        lappend misses [format "vector %s %s = %.4f V, expected low (<= %.4f V)" $vector $output $volts $low_limit]
                    }
                }
            }
            set figures "lowest high [volts $lowest_high], highest low [volts $highest_low]"
            if {[llength $misses] > 0} {
                incr failures
                puts "FAIL sim $cell $corner: [join $misses {; }] ($figures)"
            } else {
                puts [format "PASS sim %s %s: %d output levels as the Verilog model, %s (limits %.4f, %.4f V)" \
                    $cell $corner $vectors $figures $high_limit $low_limit]
            }
        }
    }
    if {$failures > 0} {
        puts "FAIL sim: $failures of $checks cell-corner checks missed"
        return 0
    }
    puts "PASS sim: logic cells [join $cells {, }] match the Verilog model at full swing at [join [template::get corners] {, }]"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set logs [dict create]
    foreach argument [lrange $argv 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            puts stderr "usage: tclsh flow/sim/check.tcl EXPECTED CORNER=LOG ..."
            exit 2
        }
        if {$corner ni [template::get corners]} {
            puts "FAIL sim: $corner is not a corner of the template"
            exit 1
        }
        dict set logs $corner $path
    }
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh flow/sim/check.tcl EXPECTED CORNER=LOG ..."
        exit 2
    }
    exit [expr {[judge [lindex $argv 0] $logs] ? 0 : 1}]
}
