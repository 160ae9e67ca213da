# The comparison check (make compare-check): every figure of the
# comparison table (flow/compare/table.tcl) against sources that share none
# of its code:
#   D_cell, energy, input cap  the check's own bench of each cell
#       (flow/compare/check_bench.tcl, written from the cell's logic, one
#       instance and VPWR source per load, input and side state), run by
#       ngspice at each corner; this script takes the largest delay at each
#       load, the energy of all instances over their output transitions and
#       the largest input charge over the supply;
#   area  the cell's boundary in its GDS (flow/check/boundary.py,
#       KLayout, areaid.standardc), width x height;
#   models  the devices in the cell's extracted netlist;
#   ratios  each ratio the table prints against its own figure over the
#       sky130hs cell's.
# Limits (template keys): delays max(resim_rel x check, resim_abs_time);
# energy and input cap resim_rel x check; area area_abs (the table's
# rounding); ratios 0.002 (their rounding). Each miss prints
# "FAIL compare-check CELL FIGURE: ...".
#
# usage: tclsh flow/compare/check.tcl TABLE BUILD
#   reads BUILD/compare/check/CORNER/CELL.log, BUILD/compare/check/boundary/CELL.txt
#   and the netlists the table read.

set here [file dirname [info script]]
source [file join $here check_bench.tcl]
source [file join $here .. check ngspice_log.tcl]
source [file join $here .. check boundary.tcl]

namespace eval compare_check {
    variable failed 0
    variable checked 0
}

proc compare_check::fail {message} {
    variable failed
    puts "FAIL compare-check $message"
    set failed 1
}

# The table: dict base -> cell -> column -> {value ratio} (models: the
# text), each row under the base of the "## BASE" heading above it. A kit
# cell that is the counterpart of several bases (the fa_1 cells) has a row
# in each of their tables, and each of those rows is checked.
proc compare_check::table {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set columns {}
    set section ""
    set rows [dict create]
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^## (\S+)\s*$} $line -> section]} {
            set columns {}
            continue
        }
        if {![string match "|*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "cell"} {
            set columns $cells
            continue
        }
        if {$columns eq "" || [string match ---* [lindex $cells 0]]} {
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "$path: the row of [lindex $cells 0] has [llength $cells] columns, the header [llength $columns]"
        }
        if {[dict exists $rows $section [lindex $cells 0]]} {
            error "$path: [lindex $cells 0] has two rows under '## $section'"
        }
        foreach cell [lrange $cells 1 end] column [lrange $columns 1 end] {
            if {$column eq "models"} {
                dict set rows $section [lindex $cells 0] models $cell
            } elseif {[regexp {^(\S+) \((\S+)\)$} $cell -> value ratio] && [string is double -strict $value] && [string is double -strict $ratio]} {
                dict set rows $section [lindex $cells 0] $column [list $value $ratio]
            } else {
                error "$path: '$cell' in column '$column' of [lindex $cells 0] is not 'VALUE (RATIO)'"
            }
        }
    }
    if {[dict size $rows] == 0} {
        error "$path holds no row"
    }
    return $rows
}

proc compare_check::judge {cell figure table check limit unit} {
    variable checked
    set difference [expr {abs($table - $check)}]
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set text [format "%s %s: table %.4f%s, check %.4f%s, difference %.4f" $cell $figure $table $unit $check $unit $difference]
    if {$difference > $limit} {
        fail [format "%s > limit %.4f" $text $limit]
    } else {
        puts "ok   compare-check $text"
        incr checked
    }
}

proc compare_check::column {rows cell column} {
    if {![dict exists $rows $cell $column]} {
        error "the table has no '$column' of $cell"
    }
    return [dict get $rows $cell $column]
}

# D_cell at each load (ns), energy (fJ) and input cap (fF) from the check's
# bench log of a cell at a corner.
proc compare_check::bench {log cell corner} {
    if {![file exists $log]} {
        error "ngspice log $log is missing"
    }
    set text [fileutil::cat $log]
    set problems [ngspice_log::problems $text]
    if {[llength $problems] > 0} {
        error "ngspice reported: [lindex $problems 0]"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^([a-z_0-9]+)\s*=\s*(\S+)} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    set conditions [corner_name::parse $corner]
    foreach {name key} {check_temperature temperature check_supply supply} {
        set expected [dict get $conditions $key]
        if {![dict exists $values $name] || abs([dict get $values $name] - $expected) > 1e-6 * max(1.0, abs($expected))} {
            error "ngspice ran at $key [expr {[dict exists $values $name] ? [dict get $values $name] : "(not read)"}], the corner's name gives $expected"
        }
    }
    set supply [dict get $conditions supply]
    set delays {1 {} 2 {}}
    set energy 0.0
    set transitions 0
    set capacitances {}
    foreach instance [check_bench::instances [compare_kit::base $cell]] {
        dict with instance {
            dict for {output edge} $switching {
                foreach edge {r f} {
                    set name d${index}_[string tolower $output]_$edge
                    if {![dict exists $values $name]} {
                        error "the bench gave no $name"
                    }
                    dict lappend delays $load [dict get $values $name]
                    incr transitions
                }
            }
            foreach name [list e$index q$index] {
                if {![dict exists $values $name]} {
                    error "the bench gave no $name"
                }
            }
            set energy [expr {$energy - $supply * [dict get $values e$index]}]
            lappend capacitances [expr {-[dict get $values q$index] / $supply}]
        }
    }
    if {$transitions == 0} {
        error "no output of $cell switches in the bench"
    }
    return [dict create \
        dcell1 [expr {[tcl::mathfunc::max {*}[dict get $delays 1]] * 1e9}] \
        dcell2 [expr {[tcl::mathfunc::max {*}[dict get $delays 2]] * 1e9}] \
        energy [expr {$energy / $transitions * 1e15}] \
        cin [expr {[tcl::mathfunc::max {*}$capacitances] * 1e15}]]
}

proc compare_check::main {argv} {
    variable failed
    variable checked
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/compare/check.tcl TABLE BUILD"
        exit 2
    }
    lassign $argv table_path build
    if {[catch {table $table_path} tables]} {
        fail "table: $tables"
        exit 1
    }
    set corners [template::get corners]
    set loads [template::get study_output_loads]
    foreach base [compare_kit::bases] {
        if {![dict exists $tables $base]} {
            fail "table: $table_path has no table '## $base'"
            continue
        }
        set rows [dict get $tables $base]
        set cells [compare_kit::rows $base]
        set reference [lindex $cells end]
        foreach cell $cells {
            # A kit cell's row in a later base's table is named with it.
            set name $cell
            if {[info exists seen($cell)]} {
                set name "$cell in table $base"
            }
            set seen($cell) 1
            if {[catch {
                set netlist [expr {[string match imsac__* $cell] ? [file join $build resim extract $cell.spice] : [file join $build compare extract $cell.spice]}]
                if {![file exists $netlist]} {
                    error "netlist $netlist is missing"
                }
                set models [lsort -unique [regexp -all -inline {sky130_fd_pr__[a-z0-9_]+} [fileutil::cat $netlist]]]
                set models [join [lmap model $models {regsub {^sky130_fd_pr__} $model ""}] {, }]
                if {[column $rows $cell models] ne $models} {
                    fail "$name models: table '[column $rows $cell models]', netlist $netlist '$models'"
                }
                set figures [dict create "area um2" [list [tcl::mathop::* {*}[boundary::size [file join $build compare check boundary $cell.txt] $cell]] [template::get area_abs] um2]]
                foreach corner $corners {
                    set bench [bench [file join $build compare check $corner $cell.log] $cell $corner]
                    foreach key {dcell1 dcell2} load $loads {
                        set value [dict get $bench $key]
                        dict set figures "D_cell $corner, $load pF (ns)" [list $value [expr {max([template::get resim_rel] * $value, [template::get resim_abs_time])}] ns]
                    }
                    dict set figures "energy $corner (fJ)" [list [dict get $bench energy] [expr {[template::get resim_rel] * [dict get $bench energy]}] fJ]
                    dict set figures "input cap $corner (fF)" [list [dict get $bench cin] [expr {[template::get resim_rel] * [dict get $bench cin]}] fF]
                }
                dict for {figure expected} $figures {
                    lassign $expected value limit unit
                    lassign [column $rows $cell $figure] table_value ratio
                    judge $name $figure $table_value $value $limit $unit
                    set reference_value [lindex [column $rows $reference $figure] 0]
                    judge $name "$figure ratio to $reference" $ratio [expr {$table_value / $reference_value}] 0.002 ""
                }
            } message]} {
                fail "$name: $message"
            }
        }
    }
    if {$failed} {
        exit 1
    }
    puts "PASS compare-check: $checked figures and ratios of the table within their limits"
}

compare_check::main $argv
