# Judge the functional simulation of the extracted cells.
# usage: tclsh flow/sim/check.tcl EXPECTED REFERENCES CORNER=LOG ...
# EXPECTED: lines "CELL VECTOR OUTPUT 0|1" from flow/sim/expect.tcl (the
# Verilog model run in Icarus). One LOG, ngspice's output (flow/sim/run.tcl),
# for every corner of the template; REFERENCES/CORNER.txt, the corner's
# reference run (flow/sim/reference.tcl).
#
# First, that each log is a run at its corner. The log names its corner
# once ("imsac_corner CORNER") and holds what ngspice read back of the run
# ("imsac_run QUANTITY VALUE", flow/sim/probe.tcl): its temperature and
# supply must equal those of the corner's name as the kit names corners
# (char/corner_name.tcl: tt_025C_1v80 is the tt section, 25 C, 1.80 V), and
# the probe nfet's and pfet's currents must be within sim_probe_rel of the
# reference run's, which ngspice made at the name's model section,
# temperature and supply (its own temperature and supply read back and held
# to the name too); a current off by more says that the run was not at the
# corner's model section. A log that was not run at its corner
# fails every cell there.
#
# Then, at each corner, every expected line needs one level "imsac_level
# CELL VECTOR OUTPUT VOLTS" in the log: a 1 passes at sim_high_fraction x
# supply or above, a 0 at sim_low_fraction x supply or below. Each log ends
# with "imsac: done"; an unread level or run line, a level for nothing
# expected, or an ngspice error line fails. One verdict line a cell and
# corner, then one for the gate; the exit status is non-zero on any miss.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. .. char corner_name.tcl]
source [file join $here probe.tcl]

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

# One ngspice output at CORNER: a simulation's log (HEADER imsac_corner) or
# a reference run's (imsac_reference), named by one line "HEADER CORNER
# ..." and ending with "imsac: done". Returns dict levels ({cell vector
# output} -> volts) and run (quantity -> value).
proc read_output {path corner header} {
    if {![file exists $path]} {
        error "no ngspice output $path"
    }
    set levels [dict create]
    set run [dict create]
    set named 0
    set done 0
    foreach line [read_lines $path] {
        if {[regexp {^Error} $line]} {
            error "ngspice: $line"
        } elseif {[string match "$header*" $line]} {
            if {![regexp "^$header (\\S+)( \[^ \]+)*\$" $line -> name] || $name ne $corner} {
                error "$path is not the run at $corner: '$line'"
            }
            incr named
        } elseif {[string match "imsac_run *" $line]} {
            read_quantity $path $line run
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
    foreach quantity [probe::quantities] {
        if {![dict exists $run $quantity]} {
            error "$path: ngspice read back no $quantity"
        }
    }
    return [dict create levels $levels run $run]
}

# A line "imsac_run QUANTITY VALUE" into the dict in runVar.
proc read_quantity {path line runVar} {
    upvar $runVar run
    if {![regexp {^imsac_run (\S+) (\S+)$} $line -> quantity value]
            || $quantity ni [probe::quantities] || ![string is double -strict $value]} {
        error "$path: run line not read: '$line'"
    }
    if {[dict exists $run $quantity]} {
        error "$path: $quantity read back twice"
    }
    dict set run $quantity $value
}

# What says that a run was not at its corner: a list of messages.
proc off_corner {corner run reference} {
    set conditions [corner_name::parse $corner]
    set misses {}
    # Equal: ngspice prints 6 significant digits, the name's values have at
    # most 3. The reference run is held to the name as well.
    foreach {which values} [list "the run" $run "the reference run" $reference] {
        if {[dict get $values temperature] != [dict get $conditions temperature]} {
            lappend misses "$which was at [dict get $values temperature] C, not the corner's [dict get $conditions temperature] C"
        }
        if {[dict get $values supply] != [dict get $conditions supply]} {
            lappend misses "$which's supply was [dict get $values supply] V, not the corner's [dict get $conditions supply] V"
        }
    }
    set rel [template::get sim_probe_rel]
    set currents {}
    foreach quantity {nfet_current pfet_current} {
        set held [dict get $run $quantity]
        set wanted [dict get $reference $quantity]
        if {abs($held - $wanted) > $rel * abs($wanted)} {
            lappend currents [format "%s %.6g A, the reference's %.6g A" [string map {_ " "} $quantity] $held $wanted]
        }
    }
    set reference_run "limit $rel of the reference's, run at [dict get $conditions process], [dict get $conditions temperature] C, [dict get $conditions supply] V"
    if {[llength $currents] > 0 && [llength $misses] > 0} {
        lappend misses "the probe currents are not the reference's: [join $currents {; }] ($reference_run)"
    } elseif {[llength $currents] > 0} {
        # At the corner's temperature and supply, only the models are left.
        lappend misses "the run was not at the corner's model section [dict get $conditions process]: [join $currents {; }] ($reference_run)"
    }
    return $misses
}

proc volts {value} {
    if {$value eq ""} {
        return none
    }
    return [format "%.4f V" $value]
}

proc judge {expected_path references logs} {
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
        # message: why the log is not a run at this corner, or empty.
        if {![dict exists $logs $corner]} {
            set message "no ngspice output given for this corner"
        } else {
            catch {
                set result [read_output [dict get $logs $corner] $corner imsac_corner]
                set reference [dict get [read_output [file join $references $corner.txt] $corner imsac_reference] run]
                join [off_corner $corner [dict get $result run] $reference] "; "
            } message
        }
        if {$message ne ""} {
            puts "FAIL sim $corner: $message"
            incr checks [llength $cells]
            incr failures [llength $cells]
            continue
        }
        dict with result run {
            puts "PASS sim $corner: ngspice ran at $temperature C and $supply V, the probe nfet at $nfet_current A and pfet at $pfet_current A (the reference run's within [template::get sim_probe_rel])"
        }
        set levels [dict get $result levels]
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
    foreach argument [lrange $argv 2 end] {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            puts stderr "usage: tclsh flow/sim/check.tcl EXPECTED REFERENCES CORNER=LOG ..."
            exit 2
        }
        if {$corner ni [template::get corners]} {
            puts "FAIL sim: $corner is not a corner of the template"
            exit 1
        }
        dict set logs $corner $path
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh flow/sim/check.tcl EXPECTED REFERENCES CORNER=LOG ..."
        exit 2
    }
    exit [expr {[judge [lindex $argv 0] [lindex $argv 1] $logs] ? 0 : 1}]
}
