# Write the library CDL: every library cell's hand-written schematic
# (cells/<name>/imsac__<name>.cdl) in one file, in cell-name order, each
# subcircuit line followed by a *.PININFO line of pin directions from
# cells/<name>/cell.tcl, as the kit's merged CDL has one. The file begins
# with a comment line: netgen's lvs command, which guesses a file's format,
# refuses a .cdl file whose first line is `.subckt`.
# usage: tclsh write.tcl OUT
package require fileutil
source [file join [file dirname [info script]] .. cells.tcl]

lassign $argv out

# Pin directions as the kit's merged CDL writes them: I for inputs and for
# the supplies and wells, O for outputs.
proc pininfo {cell ports} {
    set pins {}
    foreach port $ports {
        if {[dict exists [dict get $cell outputs] $port]} {
            lappend pins $port:O
        } else {
            lappend pins $port:I
        }
    }
    return "*.PININFO [join $pins]"
}

set text "* imsac: the hand-written schematic of every library cell, cells/<name>/imsac__<name>.cdl,\n"
append text "* one after another, written by flow/cdl/write.tcl; none is extracted from layout.\n"
append text "* *.PININFO gives each pin's direction: I input (supplies and wells too), O output.\n"
foreach folder [cells::library] {
    set cell [cells::read $folder]
    set name [dict get $cell name]
    set path [file join $cells::root cells $folder $name.cdl]
    if {![file exists $path]} {
        error "cdl: schematic $path missing"
    }
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set subckts [lsearch -all -regexp $lines {^\.subckt\s}]
    if {[llength $subckts] != 1} {
        error "cdl: $path holds [llength $subckts] .subckt lines, not one"
    }
    set at [lindex $subckts 0]
    set ports [lassign [regexp -all -inline {\S+} [lindex $lines $at]] keyword subckt]
    if {$subckt ne $name} {
        error "cdl: $path defines $subckt, not $name"
    }
    if {[lsort $ports] ne [lsort [dict get $cell ports]]} {
        error "cdl: $path has ports {$ports}, cells/$folder/cell.tcl has {[dict get $cell ports]}"
    }
    set lines [linsert $lines [expr {$at + 1}] [pininfo $cell $ports]]
    append text "\n[join $lines \n]\n"
}

file mkdir [file dirname $out]
fileutil::writeFile -translation lf $out $text
