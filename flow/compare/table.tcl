# The comparison table (make compare): each imsac cell, every variant of it,
# beside its kit counterparts (flow/compare/kit.tcl), each figure also as a
# ratio to the sky130hs cell. Every figure but the area comes from one
# bench, the base cell's hand-written D_cell bench (cells/<base>/dcell.sp,
# made by flow/compare/deck.tcl), run by ngspice at each corner on the
# cell's extraction by char/resim_extract.tcl (Magic, coupling kept):
#   D_cell     the largest delay of any output edge that any input edge
#              causes, at the study's input transition and each of its two
#              loads (ns);
#   energy     the energy drawn from VPWR per output transition: all the
#              energy the bench's instances draw from the supply of VPWR
#              and VPB from 0.5 ns to 5 ns (every input edge, both loads,
#              each edge in an instance of its own from the DC operating
#              point, leakage and the loads' charge included; held-high
#              inputs hang on a source of their own) over the number of
#              output transitions in that time (fJ);
#   input cap  the largest charge into an input over its rising edge,
#              divided by the supply, over every input, side state and
#              load (fF);
#   area       imsac: sites x site width x row height (the template);
#              the kit: the LEF SIZE of the cell, in the library's LEF (um2);
#   models     the devices of each extracted netlist.
#
# usage: tclsh flow/compare/table.tcl BUILD OUT
#   reads BUILD/resim/extract/imsac__<c>.spice, BUILD/compare/extract/<kit
#   cell>.spice and BUILD/compare/<corner>/<cell>.log for every row.
# Prints the table and writes it to OUT; prints "FAIL compare: ..." and
# exits 1 if anything is missing or does not parse.

set here [file dirname [info script]]
source [file join $here kit.tcl]
source [file join $here .. .. tech template.tcl]
source [file join $here .. check ngspice_log.tcl]
source [file join $here .. .. char corner_name.tcl]
package require fileutil

namespace eval compare_table {}

proc compare_table::netlist {build cell} {
    if {[string match imsac__* $cell]} {
        return [file join $build resim extract $cell.spice]
    }
    return [file join $build compare extract $cell.spice]
}

proc compare_table::read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return [fileutil::cat $path]
}

# Device models of an extracted netlist, without the kit's prefix.
proc compare_table::models {path} {
    set names [lsort -unique [regexp -all -inline {sky130_fd_pr__[a-z0-9_]+} [read_file $path]]]
    if {$names eq ""} {
        error "$path holds no sky130_fd_pr device"
    }
    return [lmap name $names {regsub {^sky130_fd_pr__} $name ""}]
}

proc compare_table::area {cell} {
    if {[regexp {^imsac__(.*)$} $cell -> name]} {
        return [expr {[dict get [cells::read $name] sites] * [template::get site_width] * [template::get row_height]}]
    }
    set lef [compare_kit::lef $cell]
    set text [read_file $lef]
    if {![regexp "MACRO $cell\\s*\n(.*?)\nEND $cell" $text -> body]} {
        error "$lef has no MACRO $cell"
    }
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "$lef: MACRO $cell has no SIZE"
    }
    return [expr {$width * $height}]
}

# D_cell at each load, energy and input capacitance of one bench log, in
# ns, fJ and fF: dict dcell1 dcell2 energy cin.
proc compare_table::bench {log corner} {
    set text [read_file $log]
    set problems [ngspice_log::problems $text]
    if {[llength $problems] > 0} {
        error "$log: ngspice reported: [lindex $problems 0]"
    }
    set conditions [corner_name::parse $corner]
    foreach {name expected} [list deck_temperature [dict get $conditions temperature] deck_supply [dict get $conditions supply]] {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]
                || abs($value - $expected) > 1e-6 * max(1.0, abs($expected))} {
            error "$log: ngspice ran at $name [expr {[info exists value] ? $value : "(not read)"}], the corner's name gives $expected"
        }
    }
    set figures [dict create]
    foreach {key pattern scale} {
        dcell1 {^DCELL cl1 (\S+) of \d+ delays\s*$} 1e9
        dcell2 {^DCELL cl2 (\S+) of \d+ delays\s*$} 1e9
        energy {^ENERGY (\S+) per output transition over \d+\s*$} 1e15
        cin    {^CIN (\S+) of \d+ rising edges\s*$} 1e15
    } {
        if {[regexp -all -line $pattern $text] != 1 || ![regexp -line $pattern $text -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "$log: no single line '[string range $pattern 1 end-5]' with a positive value"
        }
        dict set figures $key [expr {$value * $scale}]
    }
    return $figures
}

# A comparison table as written here: dict cell -> column -> {value ratio}
# (models: its text). For readers of the table (the study table).
proc compare_table::read_table {path} {
    set columns {}
    set rows [dict create]
    foreach line [split [read_file $path] \n] {
        if {![string match "|*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "cell"} {
            set columns $cells
        } elseif {$columns ne "" && ![string match ---* [lindex $cells 0]]} {
            foreach cell [lrange $cells 1 end] column [lrange $columns 1 end] {
                if {$column eq "models"} {
                    dict set rows [lindex $cells 0] models $cell
                } elseif {[regexp {^(\S+) \((\S+)\)$} $cell -> value ratio] && [string is double -strict $value]} {
                    dict set rows [lindex $cells 0] $column [list $value $ratio]
                } else {
                    error "$path: '$cell' in column '$column' of [lindex $cells 0] is not 'VALUE (RATIO)'"
                }
            }
        }
    }
    return $rows
}

proc compare_table::cell_text {value reference format} {
    return [format "$format (%.3f)" $value [expr {$value / $reference}]]
}

proc compare_table::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/compare/table.tcl BUILD OUT"
        exit 2
    }
    lassign $argv build out
    set corners [template::get corners]
    set loads [template::get study_output_loads]
    set lines {}
    lappend lines "# Comparison with the kit's cells" ""
    lappend lines "Each figure, then in brackets its ratio to the sky130hs cell. Input transition [template::get study_input_transition] ns; loads $loads pF."
    lappend lines "D_cell: the largest delay of any output edge that any input edge causes (ns). Energy: the energy drawn from VPWR per output transition, all that the bench draws from the supply of VPWR and VPB from 0.5 ns to 5 ns (every input edge in every side state at both loads, each edge in an instance of its own from the DC operating point, at 1 ns; leakage and the loads' charge included; the held-high inputs on a source of their own, not counted) over the output transitions in that time (fJ). Input cap: the largest charge into an input over its rising edge over the supply, over every input, side state and load (fF). Area: imsac sites x site width x row height; the kit's cells their LEF SIZE (um2)."
    lappend lines "Devices: hd's cells use pfet_01v8_hvt, hs's cells nfet_01v8_lvt; imsac may use only nfet_01v8 and pfet_01v8. The models column lists each extracted netlist's devices."
    set header [list cell models "area um2"]
    foreach corner $corners {
        foreach load $loads {
            lappend header "D_cell $corner, $load pF (ns)"
        }
    }
    foreach corner $corners { lappend header "energy $corner (fJ)" }
    foreach corner $corners { lappend header "input cap $corner (fF)" }
    set rows 0
    foreach base [compare_kit::bases] {
        if {[catch {
            set cells [compare_kit::rows $base]
            set figures [dict create]
            foreach cell $cells {
                dict set figures $cell models [models [netlist $build $cell]]
                dict set figures $cell area [area $cell]
                foreach corner $corners {
                    dict set figures $cell $corner [bench [file join $build compare $corner $cell.log] $corner]
                }
            }
        } message]} {
            puts "FAIL compare $base: $message"
            exit 1
        }
        set reference [lindex $cells end]
        lappend lines "" "## $base" ""
        lappend lines "| [join $header { | }] |"
        lappend lines "| --- | --- |[string repeat { ---: |} [expr {[llength $header] - 2}]]"
        foreach cell $cells {
            set row [list $cell [join [dict get $figures $cell models] {, }]]
            lappend row [cell_text [dict get $figures $cell area] [dict get $figures $reference area] %.4f]
            foreach corner $corners {
                foreach key {dcell1 dcell2} {
                    lappend row [cell_text [dict get $figures $cell $corner $key] [dict get $figures $reference $corner $key] %.4f]
                }
            }
            foreach key {energy cin} {
                foreach corner $corners {
                    lappend row [cell_text [dict get $figures $cell $corner $key] [dict get $figures $reference $corner $key] %.3f]
                }
            }
            lappend lines "| [join $row { | }] |"
            incr rows
        }
    }
    set f [open $out w]
    puts $f [join $lines \n]
    close $f
    puts [join $lines \n]
    puts "PASS compare: $rows cells tabulated, each against the sky130hs cell"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    compare_table::main $argv
}
